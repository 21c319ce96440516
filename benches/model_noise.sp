* model_noise: input-referred noise and block transfers at one detector capacitance, holder open above DC
.param sup0={vdd} ramp=1u iref0=10u iref_on=0 tcal=1 cal_step=0 cdet=5p
.param q=10f tq=1u
.include benches/fixture.spice
.include benches/core.spice
.include benches/detector.spice
.include benches/leakage.spice

* loops closed; the holder only at DC, because the model plays its large-signal response on its own.
* An RC of 1e9 s holds the loop gain under 1e-4 from 1 Hz up; an LC closure rang near 100 Hz in the holder's loop.
vpre prefb pre 0
vrep repbase repnet 0
vint1 int1fb int1 0
vint2 int2fb int2 0
vout outfb out 0
vbase basefb basebuf 0
rcorr corrfb corr 1g
ccorr corrfb 0 1

.control
set wr_singlescale
set wr_vecnames
noise v(out) idet dec 40 1 2g
setplot noise1
wrdata model_noise.txt onoise_spectrum inoise_spectrum
setplot const
ac dec 40 1 2g
let pre = v(pre)
wrdata model_ac.txt v(out) pre
.endc
.end
