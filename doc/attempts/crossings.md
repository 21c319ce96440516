# Rows missed at the crossings

The crossings are run by `make crossings` (configuration `benches/crossings.toml`), each block's shortest bench at slow_cold and at five more corners. ff_hot_low is ff with bcs passives at 85 C and 3.0 V. ss_fastrc_low and ss_fastrc_high are ss with bcs passives and wcs hbt at -40 C, at 3.0 and 3.6 V. ff_slowrc_low and ff_slowrc_high are ff with wcs passives and bcs hbt at 85 C, at 3.0 and 3.6 V.

On the channel as it stood after the operating-point work, three rows missed there: the peaking time (36.7 ns at ss_fastrc_high, 37.7 ns at ss_fastrc_low), INL (2.15 % at ss_fastrc_high, 0.95 % at ss_fastrc_low), and, through the buffer's slew, INL again once the limiter was mended. Every attempt below was run with `signoff sim benches/crossings.toml BENCH --corner CORNER` on a scratch copy of the project with the change named, one copy per corner.

## Peaking time

The passives alone span about 0.78 to 1.19 of typical at the two passive crossings, which is already the 1.5 ratio of the 40 to 60 ns window. With a constant reference the gm-set poles (the npn's IC/VT and the MOS amplifiers) are faster cold and slower hot, so at the locked corners they move against the passives and at the crossings with them.

| Attempt | What was changed | Peaking time, lowest and highest over the locked corners and crossings | Result |
|---|---|---|---|
| 1 | none; centring alone, from the crossings run | 36.7 ns (ss_fastrc_high) to 56.2 ns (ff_slowrc_low), ratio 1.53 | no centring fits a 1.5 window; not kept |
| 2 | a PTAT reference modelled as a bandgap core's delta VBE (8:1) across an rppd resistor, so it carries that resistor's corner | 35.6 ns (fast_hot) to 54.3 ns (slow_cold), ratio 1.53 | the resistor's corner made the gm-set poles track the passives; not kept |
| 3 | an exact PTAT reference, 10 uA at 27 C | 37.5 ns (fast_hot) to 52.2 ns (slow_cold), ratio 1.39 | kept |
| 4 | attempt 3 with the preamplifier's Cc at 0.54 pF | 35.0 ns (fast_hot) to 49.4 ns (slow_cold) at the four corners run, ratio 1.41; INL unchanged | not kept |
| 5 | attempt 3 with Cc at 1.0 pF and the integrator capacitors 13 % larger | 40.4 ns (fast_hot) to 56.1 ns (slow_cold) at the four corners run; INL 0.52 % at ss_fastrc_low | not kept |
| 6 | attempt 3 with the integrator capacitors 30 % larger | 40.0 ns to 56.3 ns at the four corners run; gain 20.24 mV/fC at slow_cold | not kept |
| 7 | attempt 3 with Cf1 1.1 pF, Cf2 0.233 pF and Rf2 61.9k | 41.1 ns (fast_hot) to 58.0 ns (slow_cold), every crossing inside | kept |

## INL at the cold fast-passive crossing

| Attempt | What was changed | INL at ss_fastrc_low / ss_fastrc_high | Result |
|---|---|---|---|
| 1 | PTAT reference of peaking attempt 2, limiter step from the input device's VBE plus 10 uA in 45k, buffer at 20 uA | 0.68 / 0.54 %; 0.45 % at slow_cold, where the limit (1.127 V) sat 25 mV over the 40 fC top of pre | not kept |
| 2 | the same with the exact PTAT reference | 0.96 / 0.80 %; pre bent at 0.42 % against a limit of 1.093 V | not kept |
| 3 | step from 58k | 0.54 / 0.51 %; the lv follower reached 1.499 V at power-up at ff_slowrc_high | not kept |
| 4 | attempt 3 with the first integrator at 20 uA and the buffer at 10 uA | 1.36 / 1.51 %, 1.52 % at fast_hot: the buffer's pull-up slews | not kept |
| 5 | attempt 3 with the first integrator at 20 uA | 0.61 % at ss_fastrc_low | the integrator is not the cause; not kept |
| 6 | limiter on a VBE multiplier (1.6 VBE), buffer at 20 uA, shaping of peaking attempt 7 | 0.40 / 0.37 %; buffer phase margin 50.2 degrees at typ | not kept |
| 7 | attempt 6 with the buffer at 10 uA | 2.58 % at ss_fastrc_low | not kept |
| 8 | attempt 6 with the buffer at 15 uA | 0.41 % at ss_fastrc_low; buffer phase margin 56.3 to 64.8 degrees | kept |

What is left at ss_fastrc_low comes from the preamplifier's own rise, which slows from 18.7 to 21.3 ns (10 to 90 %) between 0.5 and 40 fC while its pulse height stays within 0.07 % of linear. The 40 fC charge moves the npn's base by about 6 mV before the loop takes it back, which at -40 C is a third of VT. The fast passives at that crossing make the shaper more sensitive to the rise. A faster preamplifier (attempt 4 of the peaking time) did not change it.
