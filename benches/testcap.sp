* testcap: 20 fC from the detector, then a 1 V step on Ct
.param sup0={vdd} ramp=1u iref0=10u iref_on=0 tcal=4u cal_step=1 cdet=5p
.param q=20f tq=1u
.include benches/fixture.spice
.include benches/channel.spice
.include benches/detector.spice

* Ct as drawn, measured at this corner: a second preamplifier on the same supplies and bias lines,
* driven at cal with its input held, because the drawn wiring couples cal to in beside the 20 fF
vctcal ctcal 0 dc 0 ac 1
vct ctin 0 dc 0
.subckt ctcopy in cal out vdd vss vssq vsrc vbp vsink vcasc vclf vlim
xpre in cal out out vdd vss vssq vsrc vbp vsink vcasc vclf vlim nagrin_preamp
.ends ctcopy
xctcopy ctin ctcal ctout vdd vss vssq xch.xcore.vsrc xch.xcore.vbp xch.xcore.vsink xch.xcore.vcasc
+ xch.xcore.vclf xch.xcore.vlim ctcopy

* Hold the copy's npn thermal node at ambient, as the channel's.
* The copy sits in a wrapper so that the node keeps its hierarchical name.
vctq1t xctcopy.xpre.xq1.t 0 0

.save v(out) v(xch.xcore.vref) v(cal) i(vct)
.control
set wr_singlescale
set wr_vecnames
alter @idet[acmag]=0
ac lin 1 1meg 1meg
let ct_f = abs(i(vct)) / (2 * pi * 1e6)
wrdata testcap_ct.txt ct_f
tran 0.5n 5u 0 2n
let vref = v(xch.xcore.vref)
wrdata testcap.txt v(out) vref v(cal)
.endc
.end
