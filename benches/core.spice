* core under test, every loop tap brought out
.include benches/hierarchy.spice
xcore in cal out baseline iref vdd vss vssq pre prefb repnet repbase int1 int1fb int2 int2fb outfb
+ basebuf basefb corr corrfb nagrin_core

* converter inputs
cload out 0 2p
cbaseline baseline 0 2p

* Hold the input npn's thermal node at ambient, as selft=0 does in the schematic. The extraction drops
* selft=0, and the live thermal node went NaN during gmin stepping from the initial guess.
vq1t xcore.xpre.xq1.t 0 0
