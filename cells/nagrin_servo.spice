* nagrin_servo
.subckt nagrin_servo out baseline corr fb sum ib vdd vss

* integrator of out against baseline
xa baseline s corr ib vdd vss nagrin_ota pair_l=1u mirror_w=30u mirror_l=3u
* pair twice and mirror eight times the area of the shaper's amplifiers: its offset is the port's error
xri1 out ri1 vss rhigh w=0.5u l=30.8u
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
* Ri 20 units of Rf's 100k: 2 Meg
xci s fb cap_cmim w=60.6u l=60.6u
* Ci 5.5 pF: Ri Ci 11 us, so with the 0.147 of Rs into the shaper the servo closes at about 75 us
* and a 40 fC pulse leaves under 0.1 % of undershoot at 1 us; fb joined to corr at the level above

* correction into the first integrator's summing node
xrs1 fb rs1 vss rhigh w=0.5u l=30.8u
xrs2 rs1 rs2 vss rhigh w=0.5u l=30.8u
xrs3 rs2 rs3 vss rhigh w=0.5u l=30.8u
xrs4 rs3 rs4 vss rhigh w=0.5u l=30.8u
xrs5 rs4 sum vss rhigh w=0.5u l=30.8u
* Rs 500k: out moves by Rf1 Rf2 / (Rs Rin) = 0.147 of corr, so corr spans about 0.34 V for 50 mV of offset and
* stays above 0.3 V with the slow npns at 85 C under mismatch; its noise stays 30 times under Rd's at the summing node
.ends nagrin_servo
