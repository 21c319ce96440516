# Slow npn current gain at 85 C

The locked corners pair the slow hbt corner (wcs) with -40 C and the fast one with 85 C, and so do the crossings that the specification lists. A die with slow npns can still run hot. There the npn's current gain is near 310, the base current in Rf lifts pre's rest level to 1.0 to 1.1 V, and the 40 fC top of pre reaches 1.2 to 1.3 V. Two such cases are run by `make crossings`: tt_slowhbt_hot (tt, typical passives, wcs hbt, 85 C, 3.3 V) and ff_slowall_hot (ff, wcs passives and hbt, 85 C, 3.6 V).

Each attempt was run with `signoff sim benches/crossings.toml BENCH --corner CORNER`.

| Attempt | What was changed | tt_slowhbt_hot | ff_slowall_hot | Result |
|---|---|---|---|---|
| 1 | limiter on a VBE multiplier at 1.6 VBE (about 1.04 V at 85 C) | INL 2.83 %, lv 1.23 V | INL 6.24 %, lv 1.25 V, peaking time 61.0 ns | pre rests inside the limiter; not kept |
| 2 | limiter 0.42 V above the vref replica's collector, which carries the base current in Rrep as pre carries it in Rf | INL 0.29 %, lv 1.54 V | INL 1.02 %, lv 1.56 V | kept |
| 3 | attempt 2 with 2k in the lv follower's drain (schematic) | INL 0.29 %, lv 1.46 V | INL 0.99 %, lv 1.22 V | kept |

In attempt 2 the lv follower's VDS reached its peak at power-up, when the limiter passes only the 15 to 20 uA that Rf and the pole-zero network draw, and pre stands about 0.12 V above the limiter's reference. The drain resistor of attempt 3 takes that off the follower's VDS in operation and at the top of the power-up excursion.

What is left at ff_slowall_hot is the fold cascode. pre rests at 1.078 V, the high-impedance node at 0.715 V, and the fold node at 0.948 V, so at the 40 fC top the cascode's VSD falls to 0.06 V and the fold node's response bends by 2.9 % (inl bench, node by node). A higher cascode gate or a follower with a larger VSG at that die would mend it, and neither is built. The case is on the pending list with its figure.
