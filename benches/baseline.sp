* baseline: quiescent out against the baseline port
.param sup0={vdd} ramp=1u iref0=10u iref_on=0 tcal=1 cal_step=0 cdet=5p
.include benches/fixture.spice
.include benches/channel.spice
idet in vssq_w 0

.save v(out) v(baseline) v(xch.xcore.vref) v(xch.corr)
.control
set wr_singlescale
set wr_vecnames
tran 2n 1u 0 10n
let vref = v(xch.xcore.vref)
let corr = v(xch.corr)
wrdata baseline.txt v(out) v(baseline) vref corr
.endc
.end
