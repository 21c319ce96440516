# Baseline port, attempt 1

The baseline of `out` follows vref, which moves from 0.70 V (fast_hot) to 0.98 V (slow_cold), and the channel had no port that gives the converter that level.

## What was tried

A second `nagrin_buffer` (the channel's OTA as a unity-gain follower, 5 uA of bias) drove vref to a new port `baseline`, loaded with 2 pF. Its loop had its own tap pair, and the power bench printed the quiescent offset |out − baseline|. Rows of the project's own were added with it: 20 mV at every corner, and 20 mV over 10 mismatch samples.

## What was measured

From `signoff sim signoff/nagrin.toml power --corner CORNER` on the schematic:

| Corner | Offset | Under mismatch (10 samples) | Power |
|---|---|---|---|
| typ | 10.2 mV | 5.0 to 24.9 mV, sigma 6.8 mV | 4.08 mW |
| slow_cold | 48.2 mV | 0.7 to 74.1 mV, sigma 22.2 mV | 3.47 mW |
| fast_hot | 18.2 mV | 0.6 to 37.3 mV, sigma 11.3 mV | 4.56 mW |

The buffer itself was stable (`shaper_pm`: 59 to 73 degrees). The systematic part of the offset comes from the replica: at typical, vref sits 7 mV above the preamplifier's output level, because the kit's Nx=2 npn13G2 has an 8% lower current gain than the Nx=10 input device at the same current density, and the second integrator amplifies the difference by about 1.3. The random part adds the integrators' input offsets, amplified by the second integrator's gain of 5.5. With the buffer in place, the operating point of three slow_cold decks (enc, replica_pm, preamp_pm at 5 pF) was lost again.

## Result

The port was taken out. The item stays on the pending list. A second attempt should first cut the offset at its source: a replica at the input device's emitter count, or a DC servo of the shaper's baseline onto vref, before a port is added.

# Baseline port, attempt 2

## Where the offset came from

The levels along the chain were read from the operating point of `benches/baseline_causes.sp` (without its two port lines) on the circuit before this attempt, the schematic of commit e2cfe33, by `signoff sim signoff/nagrin.toml baseline_causes --corner CORNER --schematic` in a scratch copy:

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| pre less the replica's collector | -0.55 mV | 5.79 mV | -2.12 mV |
| input npn IC, against 5 x the replica's | 95.8 / 96.8 uA | 74.5 / 72.4 uA | 114.0 / 117.2 uA |
| current gain, input / replica | 756 / 754 | 774 / 771 | 1018 / 1016 |
| fold clamp / replica clamp current | 1.59 / 0.02 uA | 1.06 / 0.02 uA | 2.59 / 0.02 uA |
| int1, int2, buffer input offset | -1.11, -1.58, -1.35 mV | -0.72, -1.03, -0.89 mV | -1.72, -2.82, -2.26 mV |
| out less vref | -5.1 mV | 3.1 mV | -12.8 mV |

The three suspects were measured:
- The Nx=2 replica's current gain matches the Nx=10 input device within 0.3 % at every corner, so it no longer contributes.
- The fold clamp takes 1.1 to 2.6 uA from the input device while the replica's clamp takes 0.02 uA. It moves the two current densities apart by 1 to 3 %. With the base currents in Rf and in 5 Rf, that leaves pre 0.5 to 5.8 mV from the replica.
- The amplifiers' systematic offsets, -0.7 to -2.8 mV, are multiplied by about 7.6 (int1) and 7.2 (int2) through the shaper's DC gain and partly cancel. They set most of out less vref at typ and fast_hot.

The random part dominates. A 10-sample mismatch run of the same deck at typ (`--samples 10`) gave out less vref from -11.5 to 33.0 mV (sigma 14.7 mV). Within that, pre less the replica had sigma 5.6 mV, from the kit's 10 % emitter-area spread of each npn, and the amplifiers' offsets had sigma 1.1 to 1.6 mV each. No replica can follow these, so the offset was cut with a servo.

## What was built

- `nagrin_servo` is a 2.5 uA `nagrin_ota` integrator of out against the `baseline` port, with Ri = 2 Meg and Ci = 5.5 pF. It feeds its correction through Rs = 500k into the first integrator's summing node. Out moves by 0.147 of the correction, so the loop closes with a time constant of about 75 us.
- `baseline` is vref through a second `nagrin_buffer` at 2.5 uA, with 2k in series to the port. The servo compares out with the port itself, so out rests on the level that the converter sees, and only the servo amplifier's own offset stays.
- The servo's amplifier has twice the pair length and eight times the mirror area of the shaper's amplifiers, through subcircuit parameters of `nagrin_ota`.
- The port is loaded with 2 pF, like out. At 2.5 uA and without the 2k, the buffer's phase margin fell to 54.9 degrees at fast_hot.
- Power rose from 4.02 to 4.38 mW at typ. A first cut at 5 uA for the buffer read 4.54 mW.

The first cut had Rs = 1 Meg (0.074, 150 us) and the plain amplifier. One mismatch sample then read -6.9 to -7.4 mV at the three corners, and at the crossing of ff with wcs passives and hbt at 85 C the servo output fell to 0.12 V in one sample, where its amplifier's output stage leaves saturation. The larger mirror and Rs = 500k mended both.

## What was measured

From `signoff sim signoff/nagrin.toml baseline --corner CORNER` on the extracted preamplifier, with the circuit as it lands:

| Corner | out less baseline | Under mismatch (10 samples) | Servo output, lowest under mismatch |
|---|---|---|---|
| typ | -0.02 mV | -3.60 to 1.39 mV, sigma 1.31 mV | 0.67 V |
| slow_cold | 0.03 mV | -3.41 to 1.38 mV, sigma 1.26 mV | 0.68 V |
| fast_hot | -0.08 mV | -3.75 to 1.38 mV, sigma 1.34 mV | 0.59 V |

Rows of the project's own hold out less baseline within 5 mV, and the servo output at 0.3 V or more, at every corner and over the 10 samples. The servo's loop (`servo_pm`) and the baseline buffer's loop (`shaper_pm`) have their own phase-margin rows.

## What it costs

The servo holds the mean of out, not its quiet level, on `baseline`. At a high rate the quiet level therefore falls by the rate times the mean pulse area, about 1.1 % of the line's height at 200k pulses per second (model_rate, `peak_shift_absolute_pct`). A converter that takes the peak against a baseline averaged just before each pulse does not see this shift. The datasheet states both definitions.

The servo also adds its own undershoot, the pulse's area over 75 us: 1 us after 40 fC the undershoot reads 0.084, 0.076 and 0.141 % at typ, slow_cold and fast_hot (from 0.047, 0.054 and 0.073 % with Rs = 1 Meg), against the 0.5 % limit. At power-up the servo winds up while vref charges, and 30 us after the supply ramp out still rests 35, 10 and 43 mV below baseline (function bench).

## Result

The port is in place and its rows are met. The item is closed.
