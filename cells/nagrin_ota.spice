* Nagrin two-stage OTA
.subckt nagrin_ota inp inn out ib vdd vss params: pair_l=0.5u mirror_w=7.5u mirror_l=1.5u

* Mirror the bias from ib
xmnb ib ib vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ ib diode, long L
xmnr pb ib vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ 1:1 copy of ib
xmpb pb pb vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ PMOS reference unit

* Amplify at the PMOS pair
xmpt1 tail pb vdd vdd sg13_hv_pmos w=19u l=0.5u ng=1 as=6.46p ad=6.46p ps=38.68u pd=38.68u  $ tail 3.8x, low vdsat
xmpt2 tail pb vdd vdd sg13_hv_pmos w=19u l=0.5u ng=1 as=6.46p ad=6.46p ps=38.68u pd=38.68u  $ tail 3.8x, low vdsat
xmpn1 d1 inn tail tail sg13_hv_pmos w=20u l={pair_l} ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ pair, gm and noise
xmpn2 d1 inn tail tail sg13_hv_pmos w=20u l={pair_l} ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ pair, gm and noise
xmpn3 d1 inn tail tail sg13_hv_pmos w=20u l={pair_l} ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ pair, gm and noise
xmpn4 d1 inn tail tail sg13_hv_pmos w=20u l={pair_l} ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ pair, gm and noise
xmpn5 d1 inn tail tail sg13_hv_pmos w=20u l={pair_l} ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ pair, gm and noise
xmpp1 o1 inp tail tail sg13_hv_pmos w=20u l={pair_l} ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ pair, gm and noise
xmpp2 o1 inp tail tail sg13_hv_pmos w=20u l={pair_l} ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ pair, gm and noise
xmpp3 o1 inp tail tail sg13_hv_pmos w=20u l={pair_l} ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ pair, gm and noise
xmpp4 o1 inp tail tail sg13_hv_pmos w=20u l={pair_l} ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ pair, gm and noise
xmpp5 o1 inp tail tail sg13_hv_pmos w=20u l={pair_l} ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ pair, gm and noise
xmnd d1 d1 vss vss sg13_hv_nmos w={mirror_w} l={mirror_l} ng=1 as={0.34u*mirror_w} ad={0.34u*mirror_w} ps={2*mirror_w+0.68u} pd={2*mirror_w+0.68u}  $ mirror, area for flicker
xmnm o1 d1 vss vss sg13_hv_nmos w={mirror_w} l={mirror_l} ng=1 as={0.34u*mirror_w} ad={0.34u*mirror_w} ps={2*mirror_w+0.68u} pd={2*mirror_w+0.68u}  $ mirror, area for flicker

* Drive the output
xmno1 out o1 vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ driver, small gate load
xmno2 out o1 vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ driver, small gate load
xmno3 out o1 vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ driver, small gate load
xmno4 out o1 vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ driver, small gate load
xmno5 out o1 vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ driver, small gate load
xmpl1 out pb vdd vdd sg13_hv_pmos w=18.5u l=0.5u ng=1 as=6.29p ad=6.29p ps=37.68u pd=37.68u  $ load 13x, slew into 2 pF
xmpl2 out pb vdd vdd sg13_hv_pmos w=18.5u l=0.5u ng=1 as=6.29p ad=6.29p ps=37.68u pd=37.68u  $ load 13x, slew into 2 pF
xmpl3 out pb vdd vdd sg13_hv_pmos w=18.5u l=0.5u ng=1 as=6.29p ad=6.29p ps=37.68u pd=37.68u  $ load 13x, slew into 2 pF
xmpl4 out pb vdd vdd sg13_hv_pmos w=18.5u l=0.5u ng=1 as=6.29p ad=6.29p ps=37.68u pd=37.68u  $ load 13x, slew into 2 pF
xmpl5 out pb vdd vdd sg13_hv_pmos w=18.5u l=0.5u ng=1 as=6.29p ad=6.29p ps=37.68u pd=37.68u  $ load 13x, slew into 2 pF
xmpl6 out pb vdd vdd sg13_hv_pmos w=18.5u l=0.5u ng=1 as=6.29p ad=6.29p ps=37.68u pd=37.68u  $ load 13x, slew into 2 pF
xmpl7 out pb vdd vdd sg13_hv_pmos w=18.5u l=0.5u ng=1 as=6.29p ad=6.29p ps=37.68u pd=37.68u  $ load 13x, slew into 2 pF

* Compensate the second stage
xrz o1 cz vss rppd w=1u l=15u  $ zero below the output pole
xcc cz out cap_cmim w=20u l=20u  $ 0.6 pF, sets GBW

.ends
