* nagrin_bias
.subckt nagrin_bias iref vdd vss vssq vsrc vbp vsink vcasc vclf vlim ib1 ib2 ib3 ib4 ib5 vref repnet repbase

* reference diode, 10 uA from iref
xmn0c iref iref n0 vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
xmn0 n0 n0 vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
* stacked diodes give the NMOS cascode gate; L=2u for mirror accuracy

* NMOS outputs, 10 uA each
xmn1 n1 n0 vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
xmn1c pd0 iref n1 vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
xmn2 n2 n0 vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
xmn2c vsrcd iref n2 vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u

* PMOS diodes, 10 uA
xmp0 pd0 pd0 vbp vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmp0c vbp vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* pd0 is the PMOS cascode gate, vbp the mirror gate

* PMOS outputs to the amplifiers: 10 uA, 20 uA for the second integrator, 15 uA for the buffer
xmp1 pc1 vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmp1c ib1 pd0 pc1 vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmp2 pc2 vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=33.4u pd=33.4u
xmp2c ib2 pd0 pc2 vdd sg13_hv_pmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=33.4u pd=33.4u
* twice the current: the second integrator makes the whole 1 V swing, and at 10 uA its slew bent the gain by 4% at 40 fC
xmp3 pc3 vbp vdd vdd sg13_hv_pmos w=12u l=2u ng=3 as=4.08p ad=4.08p ps=25.05u pd=25.05u
xmp3c ib3 pd0 pc3 vdd sg13_hv_pmos w=12u l=2u ng=3 as=4.08p ad=4.08p ps=25.05u pd=25.05u
* 15 uA for the buffer: at 10 uA its pull-up slewed on 40 fC at the cold fast-passive crossing (INL 2.6 %),
* and at 20 uA its phase margin fell to 50 degrees
xmp8 pc8 vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmp8c ib4 pd0 pc8 vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
* 2.5 uA for the baseline buffer, which drives a DC level only
xmp9 pc9 vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmp9c ib5 pd0 pc9 vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
* 2.5 uA for the baseline holder

* degenerated source reference, 10 uA
xmsref vsrcd vsrcd sref vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
xrsref vdd sref vss rppd w=2u l=616u
* 80k: 0.8 V, the same drop as the preamplifier's fold source and follower source

* sink reference, 10 uA
xmp4 pc4 vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmp4c vsinkd pd0 pc4 vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmkref vsinkd vsinkd skref vss sg13_hv_nmos w=32u l=2u ng=8 as=10.9p ad=10.9p ps=64.7u pd=64.7u
xrkref skref vss vss rppd w=2u l=76u
* 1/2.5 of the preamplifier's sink at 10 uA: 10k, 0.1 V

* gate filters, about 200 kHz
xrfsrc vsrcd vsrc vss rhigh w=0.5u l=61.6u
xcfsrc vsrc vdd cap_cmim w=51.6u l=51.6u
* 200k and 4 pF to vdd: the 12.5x mirror would copy the reference's noise into the fold source
xrfsnk vsinkd vsink vss rhigh w=0.5u l=61.6u
xcfsnk vsink vss cap_cmim w=51.6u l=51.6u
* the same for the sink's 2.5x mirror

* fold cascode and fold clamp gates, 10 uA
xmp5 pc5 vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmp5c vclf pd0 pc5 vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xrclf vclf vcasc vss rppd w=2u l=153u
* 20k: the clamp gate 0.2 V above the cascode gate, so the clamp carries 1.1 to 2.6 uA in operation, not 2 to 8 uA
xcclf vclf vcasc cap_cmim w=81.6u l=81.6u
* 10 pF across it: the resistor's noise would reach the fold node through the clamp

* cascode gate, a fixed VGS under slim
xmcf1 vdd vlim cf1 vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
* a copy of the limiter's reference diode at its current: cf1 sits at slim on the filtered gate line
xmcf2 cf1 cf1 vcasc vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
* about 1 V at 10 uA: the fold node rests 0.14 to 0.18 V above pre's rest level, and follows it when a slow
* npn lifts pre (a fixed gate left the cascode 0.06 V at the 40 fC top at ff with wcs passives and hbt, 85 C)
xmcsk vcasc n0 vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* 20 uA: the clamp gate's 10 uA and 10 uA for the two above; uncascoded for the 0.27 V of vcasc at slow_cold

* out limiter gate, 10 uA into the replica's collector
xmp6 pc6 vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmp6c vlimd pd0 pc6 vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmlref vlimd vlimd slim vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
* the limiter's current density, so out stops at slim
xrlim slim crep vss rppd w=2u l=326u
* 42k: slim 0.42 V (27 C) above crep, pre's rest level with the base current in Rf, on any npn current gain
* A level of its own (an absolute 1.3 V, then 1.6 VBE) was reached by the 40 fC top at some corners.
xrlf vlimd vlim vss rhigh w=0.5u l=123u
xclf vlim vss cap_cmim w=57.7u l=57.7u
* 400k and 5 pF, 2 us: crep sits at its clamp's level for about a microsecond while the replica's base
* charges through Rrep, and the limit must not follow it up

* vref replica, 20 uA at the preamplifier's current density: 10 uA here and the limiter's 10 uA
xmp7 pc7 vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmp7c crep pd0 pc7 vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xqrep crep repbase vssq vss npn13G2 Nx=2 selft=0
* a fifth of the input device at a fifth of its current; no self-heating, as the input device
xcrep repnet crep cap_cmim w=5.1u l=5.1u
* Cf/5 across Rrep for the replica loop's phase
xmrcl vss vclf crep crep sg13_hv_pmos w=16u l=0.5u ng=4 as=5.44p ad=5.44p ps=33.4u pd=33.4u
* replica clamp, a fifth of the fold clamp and on its gate: while the replica npn is off at power-up it takes
* the 20 uA, which would otherwise lift crep to 1.9 V and leave the collector node no DC path but the junction
xrrep1 crep r1 vss rhigh w=0.5u l=308u
xrrep2 r1 r2 vss rhigh w=0.5u l=308u
xrrep3 r2 r3 vss rhigh w=0.5u l=308u
xrrep4 r3 r4 vss rhigh w=0.5u l=308u
xrrep5 r4 repnet vss rhigh w=0.5u l=308u
* Rrep 5 x Rf, so vref = VBE + IB Rf, in five 10-unit lengths: a chain of 50 short resistors made the
* operating point singular at 25 nA; repnet joined to repbase at the level above

* vref filter, about 50 kHz
xrflt crep vref vss rppd w=1u l=1515u
* 400k
xcflt vref vss cap_cmim w=73u l=73u
* 8 pF

.ends nagrin_bias
