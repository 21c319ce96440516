# Nagrin charge-sensitive channel

Nagrin is one readout channel for a silicon PIN diode, built in IHP SG13G2 for an X-ray thickness gauge. It integrates the charge of each absorbed photon and returns a positive shaped peak of about 25 mV/fC above a baseline, 50 ns after the charge. You read the peak with a peak stretcher and converter, and you take its baseline from the `baseline` port. The channel runs from 3.0 to 3.6 V over -40 to 85 C, draws 4.4 mW, and reaches an equivalent noise charge of about 400 electrons with a 5 pF detector.

The input device is an npn13G2 at its noise optimum (100 uA at 27 C), folded into sg13_hv PMOS cascodes. Its feedback pair is 200 fF and 1 Meg, so each pulse decays with about 200 ns at the preamplifier. A pole-zero network cancels that decay, and a CR differentiator with two active integrators makes a CR-RC² shape. A unity-gain buffer drives the converter's 2 pF. A baseline holder keeps the quiet level of `out` on `baseline`, a buffered copy of an npn replica of the preamplifier's output level, and lets pulses move it very little, so the peak against `baseline` holds at high rates.

## Block diagram

```
          cal ---[Ct 20 fF]---+
                              |
   detector --> in ---[npn13G2 > fold > cascode > follower]---+--> pre
                  |                                          |
                  +------------[Cf 200 fF || Rf 1 M]---------+
                                                             |
                                            [Cd 4 pF || Rpz 47 k]--[Rd]--+
                                                                         |
              +-------------------[Rs 500 k]-----------------------------+ sum1
              |                                                          |
            corr <--[holder: gain, slow-rising follower, integrator]  [INT1]-->[INT2]-->[BUF]--> out
                                    ^           ^                                              |
                                    |           +----------------------------------------------+
   iref --> bias, vref replica --> [BUF 2.5 uA]--[2k]--> baseline
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `in` | input | 0.65 to 0.80 V | detector, npn13G2 base; the detector's signal electrons must arrive here |
| `cal` | input | 0 to 1 V | test step through Ct; a falling step of ΔV injects Ct·ΔV of the detector's sign |
| `out` | output | baseline to about 1.85 V | shaped pulse into a 2 pF converter input; its quiet level rests on `baseline` |
| `baseline` | output | 0.73 to 0.94 V | the level `out` rests at, through 2k, into a 2 pF converter input |
| `iref` | input | 10 uA at 27 C | bias current, proportional to absolute temperature (7.77 uA at -40 C, 11.93 uA at 85 C), trimmed to ±3 % |
| `vdd` | supply | 3.0 to 3.6 V | every block |
| `vss` | ground | 0 V | every block but the input device's emitter |
| `vssq` | ground | 0 V | the npn13G2 emitters only; return the detector to it |

## Electrical characteristics

The channel is judged at three corners: typ (tt, 3.3 V, 27 C), slow_cold (ss transistors, wcs resistors, capacitors and hbt, 3.0 V, -40 C) and fast_hot (ff and bcs, 3.6 V, 85 C). The detector is 5 pF with 1 nA of leakage. Minimum and maximum are the extremes over the three corners. Every figure comes from the release's sign-off run (`make test`, which runs `signoff run signoff/nagrin.toml`), from the bench named in the last column. The bench simulates the extracted preamplifier with the schematic of the other blocks ("extracted"), or is the Python model fed by block simulations at the same corner ("model"). Noise figures come from ngspice .noise and are estimates.

| Parameter | Condition | Min | Typ | Max | Unit | Source | Bench |
|---|---|---|---|---|---|---|---|
| Charge gain | 10 fC | 21.8 | 25.1 | 28.3 | mV/fC | extracted | function |
| Peaking time | 10 fC, charge to peak | 41.5 | 48.9 | 58.4 | ns | extracted | function |
| Equivalent noise charge | 5 pF, 1 nA | 356 | 404 | 443 | e rms | extracted, estimate | enc |
| Equivalent noise charge | 5 pF, 1 nA | 341 | 392 | 434 | e rms | model, estimate | model_enc |
| Model against transistors | ENC | -4.3 | -2.8 | -1.9 | % | model | model_enc |
| Integral nonlinearity | 0.5 to 40 fC, of full scale | 0.20 | 0.20 | 0.23 | % | extracted | inl |
| Highest output | 40 fC | 1.80 | 1.85 | 1.85 | V | extracted | inl |
| Undershoot | 1 us after 40 fC, of the peak | 0.003 | 0.015 | 0.027 | % | extracted | undershoot |
| Deepest lobe below the baseline | 100 ns after the peak to 1 us, 40 fC | 0 | 0.015 | 0.219 | % | extracted | undershoot |
| Undershoot and lobe, 10 mismatch samples | worst sample | | 0.017 | | % | extracted | undershoot |
| Preamplifier phase margin | 2 to 10 pF detector | 75.9 | | | deg | extracted | preamp_pm |
| Test capacitor Ct with its wiring | as drawn | 18.10 | 19.99 | 21.87 | fF | extracted | testcap |
| Test-capacitor gain against detector gain | against Ct as drawn | 0.04 | 0.05 | 0.17 | % | extracted | testcap |
| Test-capacitor gain against detector gain | against the nominal 20 fF | -9.37 | -0.01 | 9.32 | % | extracted | testcap |
| Baseline level | | 0.728 | 0.853 | 0.940 | V | extracted | baseline |
| out less baseline, quiescent | | -0.005 | -0.001 | 0.001 | mV | extracted | baseline |
| out less baseline, 10 mismatch samples | | -2.01 | | 1.38 | mV | extracted | baseline |
| Peak against baseline at 200k pulses/s | 2.64 fC (59.5 keV), periodic | -0.142 | -0.094 | -0.047 | % | extracted | rate |
| Peak against baseline at 200k pulses/s | 40 fC, periodic | -0.043 | -0.006 | 0.005 | % | extracted | rate |
| Peak against baseline at 200k pulses/s | 59.5 keV line, Poisson | | -0.176 | | % | model | model_rate |
| Settling of out onto baseline after power-up | within 1 mV | 32.2 | 49.1 | 83.4 | us | extracted | settle |
| Power | typ only | | 4.42 | | mW | extracted | power |
| Series white noise | referred to in | 1.60 | 1.80 | 1.97 | nV/√Hz | model, estimate | model_enc |
| Series 1/f corner | | 64 | 210 | 397 | kHz | model, estimate | model_enc |
| Parallel white noise | with 1 nA of leakage | 0.25 | 0.30 | 0.33 | pA/√Hz | model, estimate | model_enc |
| Input capacitance | beside the detector | 0.21 | 0.25 | 0.28 | pF | model | model_enc |
| Preamplifier decay | at pre | 103 | 183 | 300 | ns | model | model_enc |
| Width of the 59.5 keV line | Fano and ENC | 2.91 | 3.34 | 3.70 | keV FWHM | model, estimate | model_enc |
| Width of the 59.5 keV line | played, processing below | | 3.61 | | keV FWHM | model, estimate | model_rate |
| Accepted pulses at 200k pulses/s | pile-up rejection below | | 92.3 | | % | model | model_rate |
| npn13G2 VCE | from the supply ramp on | | | 1.22 | V | extracted | function |
| sg13_lv device voltage | from the supply ramp on | | | 1.29 | V | extracted | function |

The typical figures are the typ corner's. The sign-off run simulates mismatch and the model's rate study at typ alone. The same mismatch runs at slow_cold and fast_hot (`signoff sim signoff/nagrin.toml BENCH --corner CORNER`) read out less baseline from -2.00 to 1.39 mV and the lobe at most 0.32 % (fast_hot).

## Curves

The curves are drawn by `make plots` (`nagrin/plots.py`) from the files that the benches of the sign-off run write.

![Shaped pulse](datasheet_pulse.png)

The shaped pulse of 10 fC at the three corners (enc bench, extracted). The pulse returns to its baseline within about 400 ns.

![ENC](datasheet_enc.png)

Left, the model's ENC at the three detector capacitances that model_enc simulates (2, 5 and 10 pF), each through its own transfer, at each corner. The curve is not drawn beyond them, because the transfer changes with the capacitance. The model's fitted densities read 6.1 to 6.4 % under the simulated density at 2 pF (`noise_fit_residual_pct`). Right, the ENC of an ideal CR-RC² at 50 ns with 5 pF against the npn13G2's collector current, from the npn table that `make npn-table` simulates. The channel runs at 100 uA at 27 C.

![INL](datasheet_inl.png)

The deviation of each peak from the best straight line, in % of full scale (inl bench, extracted).

![Spectrum](datasheet_spectrum.png)

The simulated spectrum of the 59.5 keV line of an Am-241 source, 20000 pulses, isolated and at 200k pulses per second (model_rate at typ). Its width is the Fano width (F = 0.1, 3.6 eV per pair) and the ENC in quadrature, widened by the baseline's own noise in the processing below.

![Rate](datasheet_rate.png)

The centroid shift against `baseline` and against a baseline averaged before each pulse, and the share of accepted pulses, against the rate (model_rate at typ).

![Code against charge](datasheet_code.png)

Code against charge and its deviation from the straight line, in % of full scale, at the three corners (chain bench, the whole chain on transistors with the logic in d_cosim).

![Preamplifier layout](nagrin_preamp_layout.png)

The drawn preamplifier with Cf, Rf and Ct, 119.45 by 53.50 um.

## Pulse processing and rate

Take each peak against `baseline`. The baseline holder keeps the quiet level of `out` there, and a pulse moves that level only a little. Its gain stage saturates within 1 to 2 mV of the quiet level, and its rectifying follower can rise only slowly, so each pulse leaves the holder about its length times the follower's linear range instead of its area. On transistors, a periodic train at 200k pulses per second moves the settled peak against `baseline` by -0.14 % at the 59.5 keV line and -0.04 % at 40 fC at slow_cold, the worst corner (rate bench). The model, fed by the holder's simulated response to single pulses, plays Poisson trains of the line. At 200k pulses per second it reads -0.18 % against `baseline` at typ, and it agrees with the transistors on the periodic train within 0.002 %. The shift is larger for small pulses and at higher rates, because the holder's step after a pulse does not scale with its height. The model reads -0.09 % at 100k and -0.43 % at 500k pulses per second against `baseline` (model_rate at typ), so above about 230k pulses per second take the peak against a baseline averaged before each pulse, which moves by -0.06 % at 500k.

For the spectra, the model takes each peak as the largest sample within 100 ns of the photon's arrival and rejects every pulse with another arrival within 300 ns before or 100 ns after it. The arrival is known exactly (an ideal trigger). Against a baseline averaged from 270 to 20 ns before each arrival the line moves by -0.018 % at 200k pulses per second, and 7.7 % of the pulses are lost to pile-up (`throughput_loss_pct`).

## Charge to code

The back end converts each peak of `out` against `baseline` into a 9-bit code. A discriminator with a threshold of 0.28 to 0.29 fC and 1.8 to 2.3 mV of hysteresis starts each conversion. The hold capacitor follows `out` until the logic has seen the hit, then holds its peak. 80 ns after the hit the stretcher's input is disconnected and a 2.5 uA current runs the held level down to `baseline` while a 400 MHz counter runs. A code is valid for one clock, and the back end is busy from the hit until 16 clocks after the code, and until `out` is back under the threshold. Read `code` on the clock where `valid` is high.

The figures below are from `signoff sim signoff/nagrin.toml BENCH --corner C` on the bench named, with the extracted preamplifier and the schematic of every other block; the sign-off run runs the same decks.

| Parameter | Condition | typ | slow_cold | fast_hot | Unit | Source | Bench |
|---|---|---|---|---|---|---|---|
| Discriminator threshold | 1 mV/us ramp, over the gain from 10 fC | 1832 | 1795 | 1754 | e | extracted | disc |
| Discriminator threshold | | 0.294 | 0.288 | 0.281 | fC | extracted | disc |
| Discriminator hysteresis | | 2.14 | 1.84 | 2.28 | mV | extracted | disc |
| hit after the peak of out | 0.5 fC | 41.1 | 37.0 | 36.7 | ns | extracted | disc |
| Conversion gain | 0.5 to 40 fC, straight line | 8.24 | 10.18 | 6.99 | codes/fC | extracted | chain |
| Conversion offset | straight line at 0 fC | 9.7 | 12.5 | 8.3 | codes | extracted | chain |
| Code at 40 fC | | 338 | 418 | 287 | codes | extracted | chain |
| Code span, 0.5 to 40 fC | | 327 | 404 | 277 | codes | extracted | chain |
| INL | 0.5 to 40 fC, of the code at 40 fC | 0.83 | 0.86 | 0.62 | % | extracted | chain (misses 0.5 %) |
| Conversion time | 40 fC, charge to valid | 0.970 | 1.172 | 0.837 | us | extracted | chain |
| Hold droop | 40 fC held 1.3 us | 0.0012 | 0.0052 | -0.0046 | % | extracted | chain |
| Run-down current | | 2.49 | 1.92 | 2.99 | uA | extracted | model_code |
| Dead time | small pulse | 232 | 242 | 227 | ns | extracted | model_code |
| Dead time | 40 fC | 1005 | 1370 | 797 | ns | extracted | model_code |
| Back-end power | full-scale event every 1.6 us | 0.60 | 0.43 | 0.78 | mW | extracted | chain |
| Logic power | 200k events per second, typical Liberty | 0.33 | | | mW | routed | logic_flow |

The codes of each charge are in the README's results. A small pulse reads low, because the discriminator fires after its peak and the hold capacitor follows `out` until then: 0.5 fC reads about 3 codes under the straight line. The codes also bow, by +0.39 to +0.62 % of full scale at 10 to 15 fC and -0.37 to -0.45 % at 40 fC (the code curve above), because the held level overshoots the peak of `out` by an amount that does not scale with the charge. The INL is therefore missed without 0.5 fC too: fitted from 1 to 40 fC alone, the same codes deviate by 0.77, 0.60 and 0.59 % of full scale at typ, slow_cold and fast_hot.

The code per fC follows the run-down current, which is PTAT: it is highest at slow_cold and lowest at fast_hot. Calibrate the conversion gain with the test capacitor at the temperature of use, as for the channel. The offset of about 9 to 13 codes is the held level's own offset plus the latency of the `done` synchroniser.

A photon during the busy time is lost, and the converter is non-paralysable. A second photon inside the 80 ns peak wait adds to the held peak, and nothing flags it, so take pile-up into account at high rates. At typ the dead time of the 59.5 keV line is 258 ns, and 4.86 % of the pulses are lost to it at 200k pulses per second (model_rate at typ), where a non-paralysable dead time of 258 ns predicts 4.9 %. The line is 1.57 codes wide (FWHM) at a centroid of 32.4 codes, and at 200k pulses per second its centroid moves by -0.04 codes.

Hold `rst_n` low until `vddd` and the clock are up, and power `vddd` with or before `vddb`: the level shifters have no defined output while `vddd` is absent.

## Power-up

After the supply ramp, the preamplifier's npn charges its base through Rf, and `out` stands up to about 1 V above `baseline` for several us. The holder's integrator runs to its limit meanwhile and comes back at 17 to 24 mV/us. `out` comes within 1 mV of its final level against `baseline` 49 us after the ramp at typ, 83 us at slow_cold and 32 us at fast_hot (settle bench, with iref 2 us after the supply). Wait 100 us after power-up before you calibrate or take a pedestal.

## Application notes

### Calibrating with the test capacitor

Drive `cal` from a low-impedance source (the benches use 50 ohm and 2 ns edges) that rests at a fixed level. A falling step of ΔV injects a charge of Ct·ΔV with the detector's sign, and the peak follows within 0.17 % of the gain for the same charge from the detector, judged against Ct as drawn. Ct, with its wiring, is 20.0 fF at typical. It is a cap_cmim and carries the kit's ±10 % spread: 21.9 fF at slow_cold and 18.1 fF at fast_hot, so against the nominal 20 fF the calibration reads 9.3 % high and 9.4 % low there (testcap bench, `gain_error_nominal_pct`). The test capacitor therefore gives the gain relative to itself, not in absolute electrons. Calibrate as follows:

1. After power-up and settling, take the pedestal: the mean of `out` less `baseline` with no signal.
2. Apply steps of two amplitudes, for example 0.1 V and 1.0 V (2 fC and 20 fC nominal), and fit the gain and the offset of the peak against ΔV.
3. Fix the absolute scale once with a known X-ray line, for example the 59.5 keV line of Am-241, which gives 16528 electron-hole pairs (2.648 fC) in silicon.
4. Repeat steps 1 and 2 over temperature to track the gain, which moves by up to 13 % between the corners.

Keep `cal` quiet while you measure: any step on it reaches `in` through Ct. Each return of `cal` to its rest level is a rising step, which injects the opposite charge and swings `out` below `baseline`. The baseline holder's follower falls at once by design, so it takes that swing as a move of the baseline, and a peak taken against `baseline` reads high until the holder has come back. Let `cal` rest 100 us after each return before the next step, as after power-up. The testcap bench applies a single falling step from rest, so its figures hold for steps taken that way.

### Choosing the detector

- Capacitance: the ENC rises with the detector capacitance, about 39 e per pF from 5 to 10 pF at typ (model, each capacitance through its own transfer), and reaches 678 e at 10 pF at fast_hot. The preamplifier is stable from 2 to 10 pF with at least 75 degrees of phase margin. Keep the connection from the diode to `in` short, because its capacitance counts as detector capacitance.
- Leakage: the benches assume 1 nA. Its shot noise adds to the parallel noise, 18 fA/√Hz at 1 nA and rising with the square root of the leakage. Each nA also moves `pre` by 1 mV through Rf, which the holder cancels within its range. The holder's output sits 0.60 V or more above ground under mismatch at every corner (baseline bench, `correction_v`), and each nA moves it down by about 10 mV, the linear servo's figure for the same Rs (not rerun for the holder). Keep the leakage under 5 nA at 85 C.
- Polarity: the signal electrons must arrive at `in`. Connect the diode's cathode to `in` and bias its anode negative, returning the bias through the detector's ground to `vssq`.
- Charge: the output stays linear to 0.5 % up to 40 fC, which is about 900 keV in silicon.

### Layout of the surroundings

Return the detector and its bias filter to `vssq`, which carries only the input device's emitter current, and keep `vss` currents out of it. Both converter inputs (`out` and `baseline`) are specified with 2 pF. The `baseline` port has 2k in series, so 2 pF settles within 30 ns to 0.1 % after a kick from the converter.
