# Slow npn current gain at 85 C

The locked corners pair the slow hbt corner (wcs) with -40 C and the fast one with 85 C, and so do the crossings that the specification lists. A die with slow npns can still run hot. There the npn's current gain is near 310, the base current in Rf lifts pre's rest level to 1.0 to 1.1 V, and the 40 fC top of pre reaches 1.2 to 1.3 V. Two such cases are run by `make crossings`: tt_slowhbt_hot (tt, typical passives, wcs hbt, 85 C, 3.3 V) and ff_slowall_hot (ff, wcs passives and hbt, 85 C, 3.6 V).

Each attempt was run with `signoff sim benches/crossings.toml BENCH --corner CORNER`. The 3.0 V figure of ff_slowall_hot adds `--at vdd=3.0`, because the crossings configuration holds that case at 3.6 V only.

| Attempt | What was changed | tt_slowhbt_hot | ff_slowall_hot | Result |
|---|---|---|---|---|
| 1 | limiter on a VBE multiplier at 1.6 VBE (about 1.04 V at 85 C) | INL 2.83 %, lv 1.23 V | INL 6.24 %, lv 1.25 V, peaking time 61.0 ns | pre rests inside the limiter; not kept |
| 2 | limiter 0.42 V above the vref replica's collector, which carries the base current in Rrep as pre carries it in Rf | INL 0.29 %, lv 1.54 V | INL 1.02 %, lv 1.56 V | kept |
| 3 | attempt 2 with 2k in the lv follower's drain (schematic) | INL 0.29 %, lv 1.46 V | INL 0.99 %, lv 1.22 V | kept |
| 4 | fold cascode gate one NMOS VGS under the limiter's reference, taken from the limiter's filtered gate line, so the fold node follows pre's rest level | INL 0.19 %, lv 1.37 V | INL 0.12 % (0.14 % at 3.0 V), lv 1.39 V | kept, met |

In attempt 2 the lv follower's VDS reached its peak at power-up, when the limiter passes only the 15 to 20 uA that Rf and the pole-zero network draw, and pre stands about 0.12 V above the limiter's reference. The drain resistor of attempt 3 takes that off the follower's VDS in operation and at the top of the power-up excursion.

After attempt 3, what was left at ff_slowall_hot was the fold cascode. pre rested at 1.078 V, the high-impedance node at 0.715 V, and the fold node at 0.948 V, so at the 40 fC top the cascode's VSD fell to 0.06 V and the fold node's response bent by 2.9 % (inl bench, node by node). The cascode gate was 10 uA in 25k to ground, which does not move with pre. INL read 0.95 % at 3.6 V and 1.00 % at 3.0 V on that circuit before attempt 4 was made.

In attempt 4 the cascode gate is taken from the limiter's reference, which already sits 0.42 V (27 C) above the vref replica's collector and so follows pre's rest level on any npn current gain. A copy of the limiter's reference diode on the limiter's filtered gate line brings that level out at low impedance, a long NMOS diode drops it by about 1 V, and a 20 uA sink from the reference mirror carries both and the clamp gate's current. The cascode and the NMOS diode are both hv devices near threshold, so their voltages move together over process and temperature. The fold node now rests 0.14 to 0.18 V above the replica's collector at every case below (DC operating point of the inl deck).

| Case | pre (V) | High-impedance node (V) | Fold node, fixed gate (V) | Fold node, attempt 4 (V) |
|---|---|---|---|---|
| typ | 0.853 | 0.401 | 0.963 | 1.026 |
| slow_cold | 0.945 | 0.426 | 1.018 | 1.092 |
| fast_hot | 0.726 | 0.350 | 0.884 | 0.909 |
| tt_slowhbt_hot | 0.988 | 0.563 | 0.973 | 1.135 |
| ff_slowall_hot | 1.058 | 0.687 | 0.948 | 1.236 |

At ff_slowall_hot the cascode now keeps 0.55 V at rest and about 0.35 V at the 40 fC top. The replica's clamp, whose gate rose with the cascode gate, no longer takes 1.6 uA of the replica's 20 uA there, so the replica's collector sits 29 mV higher. pre sits 20 mV lower, because the input npn's base current falls at its higher VCE (1.24 V in operation at that case). The higher fold node does not raise the power-up peak, because the clamp gate follows the cascode gate and both start low while the limiter's gate line charges. Note that the fold node now settles with that 2 us line after power-up and reaches its level about 20 us after iref at ff_slowall_hot.

After the change every row of the function, inl, enc and preamp_pm benches was met at typ, slow_cold and fast_hot, and so was the power at typ (`signoff sim signoff/nagrin.toml BENCH --corner CORNER`). INL reads 0.20, 0.20 and 0.23 %, ENC 402, 352 and 443 e, and the npn's VCE from the ramp on 1.177, 1.224 and 1.102 V. The power at typ is 4.41 mW, up from 4.38 mW by the sink. `make crossings` missed no row but the typ-only gain window at the two crossings away from typ (slow_cold and ff_hot_low), as before. The unchanged circuit also reads lv 1.40 V at ff_slowall_hot on today's tree, against the 1.22 V of attempt 3's row, so attempt 4 did not raise it.
