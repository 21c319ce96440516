* nagrin_preamp
.subckt nagrin_preamp in cal out fb vdd vss vssq vsrc vbp vsink vcasc vclf vlim

* input device
xq1 fold in vssq vss npn13G2 Nx=10 selft=0
* Nx=10 at 100 uA: the ENC optimum of the npn table, rbb' 21 ohm
* selft=0: 0.1 mW heats it by about 0.14 K, and the kit's thermal node stalls the operating point

* fold source, 125 uA
xmsrc fold vsrc ssrc vdd sg13_hv_pmos w=50u l=1u ng=10 as=17p ad=17p ps=120.7u pd=120.7u
* 12.5 x the bias reference (4u/1u at 10 uA)
xrsrc vdd ssrc vss rppd w=2u l=49.6u
* 6.4k: 0.8 V of degeneration keeps the source's noise under 10% of the collector's

* fold cascode, 25 uA
xmcas hz vcasc fold fold sg13_hv_pmos w=40u l=0.5u ng=8 as=13.6p ad=13.6p ps=80.7u pd=80.7u
* own n-well, weak inversion: the fold node sits one small VSG above vcasc

* fold clamp, off in operation
xmfc vss vclf fold fold sg13_hv_pmos w=80u l=0.5u ng=16 as=27.2p ad=27.2p ps=161.4u pd=161.4u
* gate about 0.2 V above vcasc: takes the fold source's current while the npn is off, so VCE stays under 1.4 V

* sink, 25 uA
xmsink hz vsink ssink vss sg13_hv_nmos w=80u l=2u ng=16 as=27.2p ad=27.2p ps=161.4u pd=161.4u
* wide and long: low Vdsat for a 0.28 V compliance, high ro for the loop gain
xrsink ssink vss vss rppd w=2u l=30.4u
* 4k: 0.1 V of degeneration only

* follower, 150 uA
xmfol fd hz out out sg13_lv_pmos w=96u l=0.2u ng=24 as=32.6p ad=32.6p ps=192.7u pd=192.7u
* lv in its own n-well, wide: VSG near 0.4 V keeps the high-impedance node above the sink's compliance
xrfd fd vss vss rppd w=2u l=15.5u
* 2k in the drain: 0.23 to 0.36 V off the lv follower's VDS, which otherwise carries pre's whole level
xmfs fs vbp vdd vdd sg13_hv_pmos w=120u l=2u ng=24 as=40.8p ad=40.8p ps=241u pd=241u
* 15 x the bias mirror (8u/2u)
xmlim fs vlim out vss sg13_hv_nmos w=30u l=0.5u ng=6 as=10.2p ad=10.2p ps=60.7u pd=60.7u
* out limiter: cuts the follower's source off above slim (the vref replica's collector plus 0.42 V), so the lv
* follower stays under 1.5 V at power-up while the npn is off

* compensation
xcc hz vss cap_cmim w=23u l=23u
* 0.8 pF: loop pole near 12 ns at 5 pF; a cmim so the crossover tracks Cf

* feedback pair, fb joined to out at the level above
xcf in fb cap_cmim w=11.5u l=11.5u
* Cf 200 fF: 5 mV/fC
xrf1 fb rf1 vss rhigh w=0.5u l=30.8u
xrf2 rf1 rf2 vss rhigh w=0.5u l=30.8u
xrf3 rf2 rf3 vss rhigh w=0.5u l=30.8u
xrf4 rf3 rf4 vss rhigh w=0.5u l=30.8u
xrf5 rf4 rf5 vss rhigh w=0.5u l=30.8u
xrf6 rf5 rf6 vss rhigh w=0.5u l=30.8u
xrf7 rf6 rf7 vss rhigh w=0.5u l=30.8u
xrf8 rf7 rf8 vss rhigh w=0.5u l=30.8u
xrf9 rf8 rf9 vss rhigh w=0.5u l=30.8u
xrf10 rf9 in vss rhigh w=0.5u l=30.8u
* Rf 10 units of 100k: the same unit as Rpz

* test capacitor
xct in cal cap_cmim w=3.55u l=3.55u
* 19.47 fF, so that with the 0.51 fF of drawn wiring from cal to in the coupling is 20 fF

.ends nagrin_preamp
