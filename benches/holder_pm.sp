* holder_pm: baseline holder loop gain at its integrator's output, through Ci and through the shaper
.param sup0={vdd} ramp=1u iref0=10u iref_on=0 tcal=1 cal_step=0 cdet=5p
.include benches/fixture.spice
.include benches/core.spice
idet in vssq_w 0

* Tian injection at the holder output
vicorr corrfb corr dc 0 ac 1
iicorr 0 corrfb dc 0 ac 0

* other loops closed
vpre prefb pre 0
vrep repbase repnet 0
vint1 int1fb int1 0
vint2 int2fb int2 0
vout outfb out 0
vbase basefb basebuf 0

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1 10g
wrdata holder_pm_v.txt v(corrfb) i(vicorr)
alter @vicorr[acmag]=0
alter @iicorr[acmag]=1
ac dec 40 1 10g
wrdata holder_pm_i.txt v(corrfb) i(vicorr)

* drift from the operating point
tran 2n 1u 0 10n
let vref = v(xcore.vref)
wrdata holder_pm_drift.txt v(out) vref
.endc
.end
