* preamp: the preamplifier alone, 10 fC into 5 pF with 1 nA
.param tq=2u q=10f

* bias, the pole-zero network and the first integrator as load
.include cells/nagrin_bias.spice
.include cells/nagrin_pzc.spice
.include cells/nagrin_ota.spice
.include cells/nagrin_integrator1.spice

* supply and bond wires
vsup vdd_b 0 {vdd}
lvdd vdd_b vdd_w 1n
rvdd vdd_w vdd 0.1
lvss vss vss_w 1n
rvss vss_w 0 0.1
lvssq vssq vssq_w 1n
rvssq vssq_w 0 0.1

* reference current, PTAT: 10 uA at 27 C, with 10 MEG and 1 pF of source impedance
biref 0 iref i = 10u * (temper + 273.15) / 300.15
riref iref 0 10meg
ciref iref 0 1p

* test input held at rest through 50 ohm
vcal cal_s 0 1
rcal cal_s cal 50

* detector, returned on the vssq side
cdet in vssq_w 5p
ileak in vssq_w 1n
.include benches/detector.spice

* device under test
xbias iref vdd vss vssq vsrc vbp vsink vcasc vclf vlim ib1 ib2 ib3 vref rep rep nagrin_bias
xpre in cal pre pre vdd vss vssq vsrc vbp vsink vcasc vclf vlim nagrin_preamp
xpzc pre x sum1 vss nagrin_pzc
xint1 sum1 int1 int1 vref ib1 vdd vss nagrin_integrator1

* unused bias outputs, each into a diode-connected NMOS as the next amplifier's tail mirror
xmt2 ib2 ib2 vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmt3 ib3 ib3 vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

.save v(pre) v(vref)
.control
tran 0.2n 2.6u 0 2n
set wr_singlescale
set wr_vecnames
let vref = v(vref)
wrdata preamp.txt v(pre) vref
.endc
.end
