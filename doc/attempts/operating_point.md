# Operating point of the DC-start decks

Every bench but `function` starts from a DC operating point. On the first cut, 4 of the 27 bench and corner runs found none (`enc` and `testcap` at typical, `preamp_pm` and `shaper_pm` at slow_cold), and others reached theirs only through ngspice's default transient fallback. The runs that failed changed from one small circuit change to the next, but were the same on every repeat of the same files. The npn13G2 models reported "The temperature limiting function received NaN", and the runs ended with "trouble with" the replica npn.

Attempts 1 to 8 were run as `signoff sim signoff/nagrin.toml BENCH --corner CORNER`, or on a copy of a failing run's deck.

| Attempt | What was changed | Result |
|---|---|---|
| 1 | `.nodeset` of the typical node levels | typical converged, fast_hot and some mismatch samples failed; removed |
| 2 | npn self-heating off (`selft=0`), nodesets dropped | most decks converged; kept |
| 3 | ngspice's transient operating point (`optran 0 0 0 10n 60u 10u`) | on a test circuit it returned an npn at 16 nA where 20 uA was forced into its collector, because the ramp leaves current sources out; removed |
| 4 | the 50-device Rrep chain as five devices, single-device gate filters | a singular matrix inside the resistor models went away; kept |
| 5 | `rshunt=1e14` in the sign-off options | 23 of 27 runs converged; kept |
| 6 | gmin stepping alone (`noopiter`) | 11 runs failed; removed |
| 7 | Thevenin reference and leakage sources with the supply ramp of attempt 3, and 100 fF on the replica collector | transient decks converged, every AC and noise deck failed; removed |
| 8 | npn self-heating back on with attempt 5 | enc at typical converged, three others still failed; not kept |

Attempts 9 to 14 were run on a scratch copy of the enc deck's netlist, for its DC operating point alone (`op`), at the three locked corners and at 0.3, 0.7 and 1.1 K above each, so 12 runs each. A run counts when ngspice reaches the operating point by Newton or gmin stepping, without its transient fallback. The first cut found 7 of the 12 (typical 3 of 4, slow_cold none, fast_hot 4 of 4).

| Attempt | What was changed | Result |
|---|---|---|
| 9 | an ideal voltage in place of the replica (diagnosis only) | 12 of 12 |
| 10 | Rrep as one ideal 5 MΩ resistor (diagnosis only) | 12 of 12 |
| 11 | Rrep as fifty 100k rhigh units, or as one 5 MΩ rhigh | 4 and 10 of 12; not kept |
| 12 | replica at Nx=10 and 100 uA, with Rrep = Rf as ten 100k units | 9 of 12, slow_cold still failing; not kept |
| 13 | an ideal 4 MΩ resistor from the replica's collector to vssq (diagnosis only) | 8 of 12; not kept |
| 14 | a 2u/1u clamp PMOS on the replica's collector, on the fold clamp's gate | 12 of 12; kept, as 16u/0.5u in its own n-well |

Attempts 9 and 10 located the fault in the replica's collector node, which has no DC path but the npn's junction while an iterate has the npn off (design failures, "Operating point lost"). Attempt 14 is in the project, and the rshunt option of attempt 5 was removed with it.

The clamp as it stands in the project was then checked on the netlists of six decks (enc, preamp_pm at 2 pF, shaper_pm, testcap, replica_pm and inl) with the same operating-point-only scan:

| Scan | Runs | Found |
|---|---|---|
| six decks, three corners, 0, +0.3, +0.7, +1.1 and −0.5 K, with rshunt | 90 | 90 |
| six decks, three corners, 0, +0.3, +0.7 and −0.5 K, without rshunt | 72 | 72 |
| enc and preamp_pm, mismatch seeds 1 to 12, three corners, with rshunt | 72 | 72 |
| enc, preamp_pm and shaper_pm, mismatch seeds 1 to 10, three corners, without rshunt | 90 | 90 |

Every bench was then run at every locked corner with `signoff sim signoff/nagrin.toml BENCH --corner CORNER`, the undershoot bench with its 10 mismatch samples at each corner. No run log holds "Transient op started", and `signoff run signoff/nagrin.toml` notes no transient fallback.

## Drift from the operating point

Each DC-start bench now runs a transient from its operating point and prints `op_drift_mv`, the largest peak-to-peak move of out or vref over the first 0.9 us, which a row of the project's own holds under 1 mV. On the extracted preamplifier it reads at most 0.0046 mV over every bench at the three locked corners, the undershoot bench's mismatch samples and the crossings (`signoff sim` of each bench). A transient operating point of ngspice's default 10 us would leave vref, whose filter takes 3.2 to 3.9 us, moving by many millivolts over that window.
