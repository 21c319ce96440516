* nagrin_holder
.subckt nagrin_holder out baseline corr fb sum ib vdd vss

* bias from ib
xmnc pbh ib vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ copy of the amplifier's ib diode
xmpd pbh pbh vdd vdd sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ PMOS diode at ib
xmpt tail pbh vdd vdd sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ tail, 1:1
xmpr1 f pbh vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ follower source, 1/20 of ib
xmpr2 fr pbh vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ follower source, 1/20 of ib

* gain stage: out on the diode side, so a pulse lifts o1
xma da out tail tail sg13_hv_pmos w=40u l=2u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ area: its offset is the port's
xmb o1 baseline tail tail sg13_hv_pmos w=40u l=2u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ area: its offset is the port's
xmnd da da vss vss sg13_hv_nmos w=10u l=8u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ mirror, long for matching
xmnm o1 da vss vss sg13_hv_nmos w=10u l=8u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ mirror, long for matching
xrg1 o1 rg1 vss rhigh w=0.5u l=30.8u
xrg2 rg1 rg2 vss rhigh w=0.5u l=30.8u
xrg3 rg2 rg3 vss rhigh w=0.5u l=30.8u
xrg4 rg3 rg4 vss rhigh w=0.5u l=30.8u
xrg5 rg4 rg5 vss rhigh w=0.5u l=30.8u
xrg6 rg5 rg6 vss rhigh w=0.5u l=30.8u
xrg7 rg6 rg7 vss rhigh w=0.5u l=30.8u
xrg8 rg7 rg8 vss rhigh w=0.5u l=30.8u
xrg9 rg8 rg9 vss rhigh w=0.5u l=30.8u
xrg10 rg9 rg10 vss rhigh w=0.5u l=30.8u
xrg11 rg10 rg11 vss rhigh w=0.5u l=30.8u
xrg12 rg11 rg12 vss rhigh w=0.5u l=30.8u
xrg13 rg12 rg13 vss rhigh w=0.5u l=30.8u
xrg14 rg13 rg14 vss rhigh w=0.5u l=30.8u
xrg15 rg14 rg15 vss rhigh w=0.5u l=30.8u
xrg16 rg15 rg16 vss rhigh w=0.5u l=30.8u
xrg17 rg16 rg17 vss rhigh w=0.5u l=30.8u
xrg18 rg17 rg18 vss rhigh w=0.5u l=30.8u
xrg19 rg18 rg19 vss rhigh w=0.5u l=30.8u
xrg20 rg19 da vss rhigh w=0.5u l=30.8u
* Rg 2 Meg from o1 to the diode: gain gm Rg / 2, 17 to 31 over the corners, so the stage leaves its linear range
* 1 to 2 mV above the quiet level and every pulse from 0.5 fC up drives it to its limit; no DC flows in it, so o1
* rests on da

* rectifier: PMOS followers, slow upwards
xmf vss o1 f f sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ weak inversion, cuts off on a pulse
xmfr vss da fr fr sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ its twin on the reference side
xcr f vss cap_cmim w=36.5u l=36.5u
* Cr 2 pF: a pulse lets the 0.125 uA source lift f at only 60 mV/us, while f falls at once
xcrr fr vss cap_cmim w=18.3u l=18.3u
* 0.5 pF on the reference side, as on f. Note that fr follows da's dip at once while a pulse steers the pair; a
* 1.2 Meg and 1 pF filter ahead of its gate left the shift at rate as it was (rate bench, typ).

* integrator of f against fr
xa fr s corr ib vdd vss nagrin_ota pair_l=1u mirror_w=30u mirror_l=3u
* the shaper's amplifier with a long pair and mirror: its offset divides by the gain stage's
xri1 f ri1 vss rhigh w=0.5u l=30.8u
xri2 ri1 ri2 vss rhigh w=0.5u l=30.8u
xri3 ri2 ri3 vss rhigh w=0.5u l=30.8u
xri4 ri3 ri4 vss rhigh w=0.5u l=30.8u
xri5 ri4 ri5 vss rhigh w=0.5u l=30.8u
xri6 ri5 ri6 vss rhigh w=0.5u l=30.8u
xri7 ri6 ri7 vss rhigh w=0.5u l=30.8u
xri8 ri7 ri8 vss rhigh w=0.5u l=30.8u
xri9 ri8 ri9 vss rhigh w=0.5u l=30.8u
xri10 ri9 ri10 vss rhigh w=0.5u l=30.8u
xri11 ri10 ri11 vss rhigh w=0.5u l=30.8u
xri12 ri11 ri12 vss rhigh w=0.5u l=30.8u
xri13 ri12 ri13 vss rhigh w=0.5u l=30.8u
xri14 ri13 ri14 vss rhigh w=0.5u l=30.8u
xri15 ri14 ri15 vss rhigh w=0.5u l=30.8u
xri16 ri15 ri16 vss rhigh w=0.5u l=30.8u
xri17 ri16 ri17 vss rhigh w=0.5u l=30.8u
xri18 ri17 ri18 vss rhigh w=0.5u l=30.8u
xri19 ri18 ri19 vss rhigh w=0.5u l=30.8u
xri20 ri19 s vss rhigh w=0.5u l=30.8u
* Ri 2 Meg
xci s fb cap_cmim w=60.6u l=60.6u
* Ci 5.5 pF; fb joined to corr at the level above

* correction into the first integrator's summing node
xrs1 fb rs1 vss rhigh w=0.5u l=30.8u
xrs2 rs1 rs2 vss rhigh w=0.5u l=30.8u
xrs3 rs2 rs3 vss rhigh w=0.5u l=30.8u
xrs4 rs3 rs4 vss rhigh w=0.5u l=30.8u
xrs5 rs4 sum vss rhigh w=0.5u l=30.8u
* Rs 500k: out moves by 0.147 of corr

* estimated wire loads
cw_o1 o1 vss 10f
cw_da da vss 10f
cw_tail tail vss 10f
cw_s s vss 10f
.ends nagrin_holder
