* replica_pm: vref replica loop gain, broken at AC only at the npn base, with its filter connected
.param sup0={vdd} ramp=1u iref0=10u iref_on=0 tcal=1 cal_step=0 cdet=5p
.include benches/fixture.spice
.include benches/core.spice
idet in vssq_w 0

* Tian injection at the replica npn base
virep repbase repnet dc 0 ac 1
iirep 0 repbase dc 0 ac 0

* other loops closed
vpre prefb pre 0
vint1 int1fb int1 0
vint2 int2fb int2 0
vout outfb out 0
vbase basefb basebuf 0
vcorr corrfb corr 0

.control
set wr_singlescale
set wr_vecnames
ac dec 40 10 10g
wrdata replica_pm_v.txt v(repbase) i(virep)
alter @virep[acmag]=0
alter @iirep[acmag]=1
ac dec 40 10 10g
wrdata replica_pm_i.txt v(repbase) i(virep)

* drift from the operating point
tran 2n 1u 0 10n
let vref = v(xcore.vref)
wrdata replica_pm_drift.txt v(out) vref
.endc
.end
