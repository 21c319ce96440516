* nagrin_pzc
.subckt nagrin_pzc a x sum vss

* pole-zero pair, Rpz Cd on the preamplifier's decay
xcd1 x a cap_cmim w=11.5u l=11.5u
xcd2 x a cap_cmim w=11.5u l=11.5u
xcd3 x a cap_cmim w=11.5u l=11.5u
xcd4 x a cap_cmim w=11.5u l=11.5u
xcd5 x a cap_cmim w=11.5u l=11.5u
xcd6 x a cap_cmim w=11.5u l=11.5u
xcd7 x a cap_cmim w=11.5u l=11.5u
xcd8 x a cap_cmim w=11.5u l=11.5u
xcd9 x a cap_cmim w=11.5u l=11.5u
xcd10 x a cap_cmim w=11.5u l=11.5u
xcd11 x a cap_cmim w=11.5u l=11.5u
xcd12 x a cap_cmim w=11.5u l=11.5u
xcd13 x a cap_cmim w=11.5u l=11.5u
xcd14 x a cap_cmim w=11.5u l=11.5u
xcd15 x a cap_cmim w=11.5u l=11.5u
xcd16 x a cap_cmim w=11.5u l=11.5u
xcd17 x a cap_cmim w=11.5u l=11.5u
xcd18 x a cap_cmim w=11.5u l=11.5u
xcd19 x a cap_cmim w=11.5u l=11.5u
xcd20 x a cap_cmim w=11.5u l=11.5u
* Cd 20 units of Cf: 4 pF keeps Rd's noise near 130 e
xrpz1 a rpz1 vss rhigh w=0.5u l=30.8u
xrpz2 rpz1 x vss rhigh w=0.5u l=30.8u
xrpz3 a rpz2 vss rhigh w=0.5u l=30.8u
xrpz4 rpz2 x vss rhigh w=0.5u l=30.8u
xrpz5 a rpz3 vss rhigh w=0.5u l=30.8u
xrpz6 rpz3 x vss rhigh w=0.5u l=30.8u
xrpz7 a rpz4 vss rhigh w=0.5u l=30.8u
xrpz8 rpz4 x vss rhigh w=0.5u l=30.8u
* four series pairs of Rf's unit in parallel, 50k, so these alone give Rpz Cd = Rf Cf. rhigh's mismatch is
* drawn per device, so eight units halve Rpz's spread against two units in parallel
xrpz9 a trim1 vss rhigh w=0.5u l=30.8u
xrpz10 trim1 trim2 vss rhigh w=0.5u l=30.8u
xrpz11 trim2 trim3 vss rhigh w=0.5u l=30.8u
xrpz12 trim3 trim4 vss rhigh w=0.5u l=30.8u
xrpz13 trim4 trim5 vss rhigh w=0.5u l=30.8u
xrpz14 trim5 trim6 vss rhigh w=0.5u l=30.8u
xrpz15 trim6 trim7 vss rhigh w=0.5u l=30.8u
xrpz16 trim7 x vss rhigh w=0.5u l=30.8u
* 800k string of the same unit across the pairs: Rpz 47.06k, Rpz Cd 5.9 % under Rf Cf. The preamplifier's rise
* pole shortens its decay below Rf Cf by 7 to 8.5 ns at every corner, most in proportion at fast_hot (111 ns
* against 118 ns), where this sets the zero. typ and slow_cold are left slightly over-corrected, with a small
* tail above the baseline instead of a lobe below it

* differentiator resistor into the first integrator's summing node
xrd x sum vss rhigh w=2u l=2.88u
* Rd 2.1k: Cd (Rd || Rpz) near 8 ns, the amplifiers' poles make up the rest of the peaking time; rhigh against the integrator's rppd cancels the differentiator's corner spread in the gain
.ends nagrin_pzc
