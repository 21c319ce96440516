* enc: .noise at out with 2 pF, and 10 fC for the peak
.param sup0={vdd} ramp=1u iref0=10u iref_on=0 tcal=1 cal_step=0 cdet=5p
.param q=10f tq=1u
.include benches/fixture.spice
.include benches/channel.spice
.include benches/detector.spice
.include benches/leakage.spice

.control
set wr_singlescale
set wr_vecnames
noise v(out) idet dec 20 10 2g
setplot noise1
wrdata enc_noise.txt onoise_spectrum
tran 0.2n 1.6u 0 2n
let vref = v(xch.xcore.vref)
wrdata enc_pulse.txt v(out) vref
.endc
.end
