* core under test, every loop tap brought out
.include benches/hierarchy.spice
xcore in cal out baseline iref vdd vss vssq pre prefb repnet repbase int1 int1fb int2 int2fb outfb
+ basebuf basefb corr corrfb nagrin_core

* converter inputs
cload out 0 2p
cbaseline baseline 0 2p

* Hold the input npn's thermal node at ambient while the operating point search starts. The extraction
* drops selft=0, and from a wild first iterate the kit's self-heating network can turn every node NaN.
.nodeset v(xcore.xpre.xq1.t)=0
