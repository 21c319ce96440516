* rate: 16 pulses at 200k per second, the first one isolated
.param sup0={vdd} ramp=1u iref0=10u iref_on=0 tcal=1 cal_step=0 cdet=5p
.param q=2.64f period=5u
.include benches/fixture.spice
.include benches/channel.spice
idet in vssq_w pulse(0 {q/4n} 1u 0.2n 0.2n 3.8n {period})

.save v(out) v(baseline) v(xch.xcore.vref) v(xch.corr)
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 81u 0 2n
let vref = v(xch.xcore.vref)
let corr = v(xch.corr)
wrdata rate.txt v(out) v(baseline) vref corr
.endc
.end
