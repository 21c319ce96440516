* preamp_pm: preamplifier loop gain, broken at AC only between out and Cf/Rf
.param sup0={vdd} ramp=1u iref0=10u iref_on=0 tcal=1 cal_step=0
.include benches/fixture.spice
.include benches/core.spice
idet in vssq_w 0

* Tian injection at prefb
vipre prefb pre dc 0 ac 1
iipre 0 prefb dc 0 ac 0

* other loops closed
vrep repbase repnet 0
vint1 int1fb int1 0
vint2 int2fb int2 0
vout outfb out 0
vbase basefb basebuf 0
vcorr corrfb corr 0

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1k 10g
wrdata preamp_pm_v.txt v(prefb) i(vipre)
alter @vipre[acmag]=0
alter @iipre[acmag]=1
ac dec 40 1k 10g
wrdata preamp_pm_i.txt v(prefb) i(vipre)

* drift from the operating point
tran 2n 1u 0 10n
let vref = v(xcore.vref)
wrdata preamp_pm_drift.txt v(out) vref
.endc
.end
