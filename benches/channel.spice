* channel under test
.include benches/hierarchy.spice
xch in cal out iref vdd vss vssq nagrin_channel

* converter input
cload out 0 2p
