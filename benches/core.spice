* core under test, every loop tap brought out
.include benches/hierarchy.spice
xcore in cal out iref vdd vss vssq pre prefb repnet repbase int1 int1fb int2 int2fb outfb nagrin_core

* converter input
cload out 0 2p
