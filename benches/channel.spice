* channel under test
.include benches/hierarchy.spice
xch in cal out baseline iref vdd vss vssq nagrin_channel

* converter inputs
cload out 0 2p
cbaseline baseline 0 2p

* Hold the input npn's thermal node at ambient while the operating point search starts. The extraction
* drops selft=0, and from a wild first iterate the kit's self-heating network can turn every node NaN.
.nodeset v(xch.xcore.xpre.xq1.t)=0
