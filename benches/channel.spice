* channel under test
.include benches/hierarchy.spice
xch in cal out baseline iref vdd vss vssq nagrin_channel

* converter inputs
cload out 0 2p
cbaseline baseline 0 2p

* Hold the input npn's thermal node at ambient, as selft=0 does in the schematic. The extraction drops
* selft=0, and the live thermal node went NaN during gmin stepping from the initial guess.
vq1t xch.xcore.xpre.xq1.t 0 0
