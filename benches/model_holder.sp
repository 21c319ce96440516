* model_holder: the baseline holder's correction after single pulses, and its gain into out
.param sup0={vdd} ramp=1u iref0=10u iref_on=0 tcal=1 cal_step=0 cdet=5p
.include benches/fixture.spice
.include benches/core.spice
idet1 in vssq_w pulse(0 {0.5f/4n} 1u 0.2n 0.2n 3.8n 1)
idet2 in vssq_w pulse(0 {2.64f/4n} 26u 0.2n 0.2n 3.8n 1)
idet3 in vssq_w pulse(0 {10f/4n} 51u 0.2n 0.2n 3.8n 1)
idet4 in vssq_w pulse(0 {40f/4n} 76u 0.2n 0.2n 3.8n 1)

* every loop closed, the holder's through a source that the AC run drives
vpre prefb pre 0
vrep repbase repnet 0
vint1 int1fb int1 0
vint2 int2fb int2 0
vout outfb out 0
vbase basefb basebuf 0
vicorr corrfb corr dc 0 ac 1

.save v(out) v(baseline) v(corrfb) v(xcore.vref)
.control
set wr_singlescale
set wr_vecnames

* out per volt at the holder's output
ac dec 20 1k 1g
let beta = v(out) / v(corrfb)
wrdata model_holder_gain.txt beta

* single pulses, 25 us apart
tran 0.5n 100u 0 2n
let vref = v(xcore.vref)
let corr = v(corrfb)
wrdata model_holder.txt v(out) v(baseline) corr vref
.endc
.end
