* settle: out onto baseline after the supply ramp, iref 2 us later
.param sup0=0 ramp=1u iref0=0 iref_on=3u tcal=1 cal_step=0 cdet=5p
.include benches/fixture.spice
.include benches/channel.spice
idet in vssq_w 0

.save v(out) v(baseline) v(xch.xcore.vref) v(xch.corr)
.control

* Start from every node at 0 V, which is the state before the ramp, without an operating point search.
tran 2n 150u 0 20n uic
set wr_singlescale
set wr_vecnames
let vref = v(xch.xcore.vref)
let corr = v(xch.corr)
wrdata settle.txt v(out) v(baseline) vref corr
.endc
.end
