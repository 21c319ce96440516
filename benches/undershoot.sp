* undershoot: 40 fC, out 1 us after the charge
.param sup0={vdd} ramp=1u iref0=10u iref_on=0 tcal=1 cal_step=0 cdet=5p
.param q=40f tq=1u
.include benches/fixture.spice
.include benches/channel.spice
.include benches/detector.spice

.save v(out) v(xch.xcore.vref)
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 2.2u 0 2n
let vref = v(xch.xcore.vref)
wrdata undershoot.txt v(out) vref
.endc
.end
