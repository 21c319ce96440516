* nagrin_core
.subckt nagrin_core in cal out baseline iref vdd vss vssq pre prefb repnet repbase int1 int1fb int2 int2fb outfb
+ basebuf basefb corr corrfb

* bias and vref
xbias iref vdd vss vssq vsrc vbp vsink vcasc vclf vlim ib1 ib2 ib3 ib4 ib5 vref repnet repbase nagrin_bias

* preamplifier
xpre in cal pre prefb vdd vss vssq vsrc vbp vsink vcasc vclf vlim nagrin_preamp

* pole-zero network and differentiator
xpzc pre x sum1 vss nagrin_pzc

* shaper integrators
xint1 sum1 int1 int1fb vref ib1 vdd vss nagrin_integrator1
xint2 int1 int2 int2fb vref ib2 vdd vss nagrin_integrator2

* output buffer
xbuf int2 out outfb ib3 vdd vss nagrin_buffer

* baseline port and its holder
xbase vref basebuf basefb ib4 vdd vss nagrin_buffer
xrbase basebuf baseline vss rppd w=2u l=15.5u
* 2k to the port: its zero with the converter's 2 pF lifts the 2.5 uA buffer's phase margin at fast_hot
* from 55 degrees; the loop closes before it and no DC flows, so the level is the buffer's
xholder out baseline corr corrfb sum1 ib5 vdd vss nagrin_holder

* estimated wire loads of the blocks not drawn yet; the preamplifier's come from its extraction
cw_x x vss 20f
cw_sum1 sum1 vss 15f
cw_int1 int1 vss 30f
cw_int2 int2 vss 30f
cw_out out vss 50f
cw_baseline baseline vss 50f
cw_basebuf basebuf vss 10f
cw_corr corr vss 20f
cw_vref vref vss 40f
cw_rep repbase vss 10f
cw_vsrc vsrc vss 20f
cw_vbp vbp vss 20f
cw_vsink vsink vss 20f
cw_vcasc vcasc vss 20f
cw_vclf vclf vss 20f
cw_vlim vlim vss 20f
* bias lines into the drawn preamplifier: about 150 um of Metal2 each from the bias block
.ends nagrin_core
