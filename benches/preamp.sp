* preamp: the preamplifier alone, 10 fC into 5 pF with 1 nA
.param sup0={vdd} ramp=1u iref0=10u iref_on=0 tcal=1 cal_step=0 cdet=5p
.param tq=2u q=10f

* bias, the pole-zero network and the first integrator as load
.include cells/nagrin_bias.spice
.include cells/nagrin_pzc.spice
.include cells/nagrin_ota.spice
.include cells/nagrin_integrator1.spice

* supply, reference, test step at rest and detector
.include benches/fixture.spice
.include benches/detector.spice

* device under test
xbias iref vdd vss vssq vsrc vbp vsink vcasc vclf vlim ib1 ib2 ib3 ib4 ib5 vref rep rep nagrin_bias
.subckt dut in cal pre vdd vss vssq vsrc vbp vsink vcasc vclf vlim
xpre in cal pre pre vdd vss vssq vsrc vbp vsink vcasc vclf vlim nagrin_preamp
.ends dut
xdut in cal pre vdd vss vssq vsrc vbp vsink vcasc vclf vlim dut
xpzc pre x sum1 vss nagrin_pzc
xint1 sum1 int1 int1 vref ib1 vdd vss nagrin_integrator1

* unused bias outputs, each into a diode-connected NMOS as the next amplifier's tail mirror
xmt2 ib2 ib2 vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmt3 ib3 ib3 vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmt4 ib4 ib4 vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmt5 ib5 ib5 vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Hold the npn's thermal node at ambient, as the channel's.
* The preamplifier sits in a wrapper so that the node keeps its hierarchical name.
vq1t xdut.xpre.xq1.t 0 0

.save v(pre) v(vref)
.control
tran 0.2n 2.6u 0 2n
set wr_singlescale
set wr_vecnames
let vref = v(vref)
wrdata preamp.txt v(pre) vref
.endc
.end
