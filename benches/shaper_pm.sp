* shaper_pm: integrator, buffer and baseline buffer loop gains, each with its real load
.param sup0={vdd} ramp=1u iref0=10u iref_on=0 tcal=1 cal_step=0 cdet=5p
.include benches/fixture.spice
.include benches/core.spice
idet in vssq_w 0

* preamplifier and replica loops closed
vpre prefb pre 0
vrep repbase repnet 0

* Tian injection in each loop, idle at ac 0
viint1 int1fb int1 dc 0 ac 0
iiint1 0 int1fb dc 0 ac 0
viint2 int2fb int2 dc 0 ac 0
iiint2 0 int2fb dc 0 ac 0
viout outfb out dc 0 ac 0
iiout 0 outfb dc 0 ac 0
vibase basefb basebuf dc 0 ac 0
iibase 0 basefb dc 0 ac 0

* holder closed at DC only (an RC of 1e9 s): it would hold int1, int2 and out at low frequency, and holder_pm measures it
rcorr corrfb corr 1g
ccorr corrfb 0 1

.control
set wr_singlescale
set wr_vecnames

alter @viint1[acmag]=1
ac dec 40 1k 10g
wrdata integrator1_pm_v.txt v(int1fb) i(viint1)
alter @viint1[acmag]=0
alter @iiint1[acmag]=1
ac dec 40 1k 10g
wrdata integrator1_pm_i.txt v(int1fb) i(viint1)
alter @iiint1[acmag]=0
alter @viint2[acmag]=1
ac dec 40 1k 10g
wrdata integrator2_pm_v.txt v(int2fb) i(viint2)
alter @viint2[acmag]=0
alter @iiint2[acmag]=1
ac dec 40 1k 10g
wrdata integrator2_pm_i.txt v(int2fb) i(viint2)
alter @iiint2[acmag]=0
alter @viout[acmag]=1
ac dec 40 1k 10g
wrdata buffer_pm_v.txt v(outfb) i(viout)
alter @viout[acmag]=0
alter @iiout[acmag]=1
ac dec 40 1k 10g
wrdata buffer_pm_i.txt v(outfb) i(viout)
alter @iiout[acmag]=0
alter @vibase[acmag]=1
ac dec 40 1k 10g
wrdata baseline_buffer_pm_v.txt v(basefb) i(vibase)
alter @vibase[acmag]=0
alter @iibase[acmag]=1
ac dec 40 1k 10g
wrdata baseline_buffer_pm_i.txt v(basefb) i(vibase)

* drift from the operating point
tran 2n 1u 0 10n
let vref = v(xcore.vref)
wrdata shaper_pm_drift.txt v(out) vref
.endc
.end
