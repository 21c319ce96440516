* model_noise: input-referred noise and block transfers of the channel at one detector capacitance
.param sup0={vdd} ramp=1u iref0=10u iref_on=0 tcal=1 cal_step=0 cdet=5p
.param q=10f tq=1u
.include benches/fixture.spice
.include benches/channel.spice
.include benches/detector.spice
.include benches/leakage.spice

.control
set wr_singlescale
set wr_vecnames
noise v(out) idet dec 40 1 2g
setplot noise1
wrdata model_noise.txt onoise_spectrum inoise_spectrum
setplot const
ac dec 40 1 2g
let pre = v(xch.pre)
wrdata model_ac.txt v(out) pre
.endc
.end
