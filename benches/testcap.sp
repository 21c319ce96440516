* testcap: 20 fC from the detector, then a 1 V step on Ct
.param sup0={vdd} ramp=1u iref0=10u iref_on=0 tcal=4u cal_step=1 cdet=5p
.param q=20f tq=1u
.include benches/fixture.spice
.include benches/channel.spice
.include benches/detector.spice

* a copy of Ct, measured at this corner
vct ct 0 dc 0 ac 1
xctcopy ct 0 cap_cmim w=3.6u l=3.6u

.save v(out) v(cal) i(vct)
.control
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
let ct_f = abs(i(vct)) / (2 * pi * 1e6)
wrdata testcap_ct.txt ct_f
tran 0.5n 5u 0 2n
wrdata testcap.txt v(out) v(cal)
.endc
.end
