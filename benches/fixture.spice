* bench fixture: supply, reference, test step and detector

* supply and bond wires
vsup vdd_b 0 pwl(0 {sup0} {ramp} {vdd})
lvdd vdd_b vdd_w 1n
rvdd vdd_w vdd 0.1
lvss vss vss_w 1n
rvss vss_w 0 0.1
lvssq vssq vssq_w 1n
rvssq vssq_w 0 0.1

* reference current, PTAT: 10 uA at 27 C, with 10 MEG and 1 pF of source impedance
vion ion 0 pwl(0 {iref0/10u} {iref_on} {iref0/10u} {iref_on+100n} 1)
biref 0 iref i = 10u * (temper + 273.15) / 300.15 * v(ion)
riref iref 0 10meg
ciref iref 0 1p

* test step, 50 ohm and 2 ns edges
vcal cal_s 0 pwl(0 1 {tcal} 1 {tcal+2n} {1-cal_step})
rcal cal_s cal 50

* detector, returned on the vssq side
cdet in vssq_w {cdet}
ileak in vssq_w 1n
