# Nagrin

Nagrin is a charge-sensitive front-end channel in IHP SG13G2 for the silicon PIN diode of an X-ray thickness gauge. It turns a diode pulse of 0.5 to 40 fC into a positive voltage peak of about 25 mV/fC above a baseline, with a 50 ns peaking time, for a peak stretcher and converter that follow. The input device is an npn13G2 at its computed noise optimum, folded into sg13_hv PMOS cascodes. A pole-zero network and CR differentiator take away the preamplifier's decay, and two active integrators complete a CR-RC² shaper. A unity-gain buffer drives the converter's 2 pF, and a second port, `baseline`, gives the converter the level that `out` rests at. It runs from 3.0 to 3.6 V over -40 to 85 C. The datasheet is doc/datasheet.md.

The preamplifier (`nagrin_preamp`, with Cf, Rf, Ct and Cc) is drawn, and every channel bench simulates its extracted netlist (Magic, capacitance only). The other blocks are simulated as schematics with estimated wire loads.

## Block diagram

```
                 cal
                  |
   in --+---[Ct 20 fF]---+
        |                |
  5 pF  +--[npn13G2 > fold > cascode > lv follower]--+-- pre
  1 nA  |                                            |
        +--------------[Cf 200 fF || Rf 1 M]---------+
  vssq (npn emitter only)                            |
                                         [Cd 4 pF || Rpz 47 k]
                                                     |
                                                     x --[Rd]-- sum1 (held at vref)
                                                                 |
                                        [INT1] --> [INT2] --> [BUF] --> out (2 pF)
                                           ^                             |
                                [Rs 500 k] +---- corr <-- [HOLDER] <-----+
                                                             ^
  vref --> [BUF 2.5 uA] --[2k]--> baseline (2 pF) -----------+

  iref (10 uA at 27 C, PTAT) --> bias: cascoded mirrors, filtered gate lines, vref replica and filter
```

A baseline holder (`nagrin_holder`) keeps the quiet level of `out` on `baseline`, not its mean. Its gain stage, a PMOS pair with 2 Meg between its outputs, compares `out` with `baseline` and drives a PMOS follower that can rise only at 60 mV/us into 2 pF and falls at once. An integrator (2 Meg and 5.5 pF) of that follower against its twin on the reference side feeds 500k into the first integrator's summing node. Offsets of a few mV are corrected linearly, within the gain stage's linear range of 1 to 2 mV. A pulse drives the gain stage to its limit and cuts the follower off, so each pulse leaves the integrator about its length times the follower's 35 mV of linear range, divided by the gain (17 at fast_hot to 31 at slow_cold, from scratch runs of the baseline bench), instead of its whole area. The holder closes with 69.6 degrees of phase margin at worst.

At 200k pulses per second the settled peak against `baseline` moves by -0.14 % at the 59.5 keV line and -0.04 % at 40 fC at slow_cold, its worst corner, where the linear servo that the holder replaces moved it by -1.13 % at typ. The holder's step after a pulse hardly changes with the pulse's height, so in proportion it is largest for small pulses, and the shift grows as the charge falls and as the rate rises. After power-up, `out` comes within 1 mV of its final level against `baseline` 32 to 83 us after the supply ramp.

The first integrator is inverting, and its summing node is the differentiator's return, so Rd's pulse current never reaches the vref filter. Its gain is its rppd feedback resistor over the rhigh Rd, which cancels the corner spread of the differentiator's rhigh time constant in the peak.

Every bias current is mirrored from iref, which is proportional to absolute temperature. The npn's gm (IC/VT) therefore holds still over temperature, and the gm-set poles do not add to the passives' spread where the passives' corner and the temperature go the same way. The collector current follows the npn table's ENC optimum, which also rises with temperature.

At power-up a fold clamp and an out limiter keep the npn's VCE and the lv follower inside their ratings while the npn's base charges through Rf. The limit sits 0.42 V (27 C) above the vref replica's collector, which is pre's rest level with the base current in Rf, so it follows pre on any npn current gain. Its gate is filtered (2 us), so it does not follow the replica's collector up while that node sits at its clamp at power-up. A clamp on the vref replica's collector does the same for the replica npn as the fold clamp for the input device, and gives that node the DC path that the operating point needs. The lv follower's drain returns through 2k, which takes 0.23 to 0.36 V off its VDS.

## Ports

| Port | Direction | Function |
|---|---|---|
| `in` | input | detector cathode, npn13G2 base; the signal electrons arrive here |
| `cal` | input | test step, through Ct (20.0 fF at typ with its wiring); a 1 V falling step injects 20 fC |
| `out` | output | shaped pulse, positive above its baseline, for a 2 pF converter input; a holder keeps its quiet level on `baseline` |
| `baseline` | output | the level that `out` rests at (vref buffered, 0.73 to 0.94 V over the locked corners), through 2k, for a 2 pF converter input |
| `iref` | input | bias current, proportional to absolute temperature: 10 uA at 27 C, 7.77 uA at -40 C and 11.93 uA at 85 C, within ±3 % |
| `vdd` | supply | 3.0 to 3.6 V |
| `vss` | ground | every block but the input device's emitter |
| `vssq` | ground | quiet ground of the npn13G2 emitters only |

The reference must be trimmed to ±3 %, because the peaking time moves with it. With iref 3 % low at slow_cold the peaking time is 59.2 ns, and with iref 3 % high at fast_hot it is 40.9 ns (`signoff sim signoff/nagrin.toml function` on a scratch copy with iref scaled).

## Results

Each figure of the first table is from the sign-off run of the channel (`signoff run signoff/nagrin.toml`, which `make test` runs), on the extracted preamplifier and the schematic of the other blocks. The corners are the locked ones: typ (tt, 3.3 V, 27 C), slow_cold (ss and wcs passives, 3.0 V, -40 C) and fast_hot (ff and bcs passives, 3.6 V, 85 C). ENC is a .noise estimate. The sign-off run simulates mismatch at typ only, and the mismatch figures at slow_cold and fast_hot are from `signoff sim signoff/nagrin.toml BENCH --corner CORNER` on the same circuit.

| Row | Limit | typ | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Charge gain (mV/fC) | 20 to 30; 22.5 to 27.5 at typ | 25.09 | 21.83 | 28.30 | function |
| Peaking time (ns) | 40 to 60 | 48.9 | 58.4 | 41.5 | function |
| npn VCE from the supply ramp on, input and replica npns (V) | at most 1.4 | 1.177 | 1.224 | 1.102 | function |
| lv device voltage from the ramp on (V) | at most 1.5 | 1.279 | 1.291 | 1.201 | function |
| High-impedance node (V) | window 0.28 to 0.9 | 0.401 | 0.426 | 0.350 | function |
| Sink VDS − Vdsat (mV) | positive | 160 | 231 | 74 | function |
| Fold clamp current (uA) | none | 1.59 | 1.06 | 2.58 | function |
| vref change over 1 us before the charge (mV) | at most 1 | 0.09 | 0.35 | 0.01 | function |
| ENC, 5 pF and 1 nA (e rms, estimate) | at most 700; 550 stretch at typ | 404 | 356 | 443 | enc |
| INL, 0.5 to 40 fC (% of full scale) | at most 0.5 | 0.20 | 0.20 | 0.23 | inl |
| Undershoot 1 us after 40 fC (% of peak) | at most 0.5 | 0.015 | 0.027 | 0.003 | undershoot |
| Undershoot, worst of 10 mismatch samples (%) | at most 0.5 | 0.017 | 0.047 | 0.017 | undershoot |
| Deepest lobe below the baseline, 100 ns after the peak to 1 us, after 40 fC (% of peak) | at most 0.5 | 0.015 | 0 | 0.219 | undershoot |
| Deepest lobe, worst of 10 mismatch samples (%) | at most 0.5 | 0.017 | 0 | 0.324 | undershoot |
| Preamplifier phase margin, 2/5/10 pF (deg) | at least 55 | 76.4 / 81.4 / 81.1 | 75.9 / 82.6 / 83.4 | 76.7 / 79.2 / 78.8 | preamp_pm |
| Integrator 1 / 2 phase margin (deg) | at least 55 | 123.5 / 118.9 | 130.1 / 115.0 | 106.2 / 129.9 | shaper_pm |
| Buffer phase margin, 2 pF (deg) | at least 55 | 61.9 | 64.7 | 60.0 | shaper_pm |
| vref replica phase margin (deg) | at least 55 | 99.0 | 98.3 | 100.1 | replica_pm |
| Test-capacitor gain error, against Ct as drawn (%) | at most 2 | 0.05 | 0.04 | 0.17 | testcap |
| Test-capacitor gain error, against the nominal 20 fF (%) | none | -0.01 | 9.32 | -9.37 | testcap |
| Ct as drawn, with its wiring (fF) | none | 19.99 | 21.87 | 18.10 | testcap |
| Power (mW) | at most 4.6 at typ | 4.42 | 3.00 | 5.88 | power |
| out less baseline, quiescent (mV) | within 5 | -0.001 | 0.001 | -0.005 | baseline |
| out less baseline, 10 mismatch samples (mV) | within 5 | -2.01 to 1.38 | -1.99 to 1.33 | -2.00 to 1.39 | baseline |
| Holder output, lowest of nominal and 10 samples (V) | at least 0.3 | 0.659 | 0.636 | 0.597 | baseline |
| Baseline buffer phase margin, 2 pF (deg) | at least 55 | 71.2 | 72.9 | 67.6 | shaper_pm |
| Holder loop phase margin (deg) | at least 55 | 72.1 | 73.5 | 69.6 | holder_pm |
| Peak against `baseline` at 200k pulses/s, change from the isolated pulse, 2.64 fC / 40 fC (%) | within 0.2 | -0.094 / -0.006 | -0.142 / -0.043 | -0.047 / 0.005 | rate |
| Spread of the last ten peaks of that train (%) | at most 0.02 | 0.00000 | 0.00019 | 0.00000 | rate |
| out within 1 mV of its final level after the supply ramp (us) | at most 120 | 49.1 | 83.4 | 32.2 | settle |
| Model ENC, 5 pF and 1 nA (e rms, estimate) | none | 392 | 341 | 434 | model_enc |
| Model ENC against the transistors' (%) | within 10 | -2.8 | -4.3 | -1.9 | model_enc |
| Largest residual of the model's noise fit, ENC at 2, 5 or 10 pF (%) | none | -6.4 | -6.3 | -6.1 | model_enc |
| Model width of the 59.5 keV line (keV FWHM) | at most 4.7 | 3.34 | 2.91 | 3.70 | model_enc |
| Model peak shift at 200k random pulses/s, against `baseline` (%) | -0.2 to 0.2 (stretch, typ) | -0.176 | | | model_rate |
| Model peak change on the rate bench's train against the transistors' (%, absolute) | at most 0.05 | 0.001 | | | model_rate |
| Model peak shift at 200k pulses/s, against a baseline averaged before each pulse (%) | none | -0.018 | | | model_rate |
| Pulses lost to pile-up rejection at 200k pulses/s (%) | none | 7.7 | | | model_rate |
| Largest move of out or vref over 0.9 us from the operating point (mV) | at most 1 | 0.0006 | 0.0006 | 0.0005 | every DC-start bench, enc the largest |

Every figure is "extracted" in the sense of the specification: the preamplifier is its extraction, and the blocks after it are schematics with estimated wire loads. Each phase margin is the lowest over every 0 dB crossing of its loop, and each loop crosses once. The holder's loop is broken at its integrator's output, so its one crossing is that of the integrator's own loop, with the slow outer loop through the shaper inside it. The gain margin is printed beside it where the phase reaches -180 degrees inside the sweep (32.3 dB at typ with 2 pF for the preamplifier, 12.9 dB for the buffer). Every run reaches its DC operating point by Newton iteration or gmin stepping, at every corner and in every mismatch sample. No run log holds ngspice's transient fallback or a NaN from the temperature limiting function. The extraction drops the input npn's `selft=0`, so the benches tie its thermal node to ground with a 0 V source, which holds it at ambient as the schematic does. Both configurations pass ngspice's `noopiter`. The function and settle benches start from every node at 0 V (`uic`). The drift row of each DC-start bench reads under a uV over the first 0.9 us of a transient from its operating point.

The pole-zero network is matched to the preamplifier's decay as its loop shortens it (Rpz 47.06k, Rpz Cd 5.9 % under Rf Cf), which takes away most of the lobe of 1.1 % that a network matched to Rf Cf left at fast_hot. What is left there is 0.22 % of the peak 200 ns after the charge, 0.10 % at 300 ns and 0.01 % at 700 ns (undershoot bench, fast_hot). At typ and slow_cold the fixed ratio over-corrects, and `out` stays above its baseline after the pulse: 0.08 % of the peak at typ and 0.26 % at slow_cold 300 ns after the charge, 0.03 % at slow_cold at 1 us (undershoot bench). The lobe row judges only the side below the baseline, and the undershoot row either side at 1 us.

The drawn preamplifier alone is judged by `signoff run signoff/preamp.toml` (kind analog), whose figures are in the second table. Its bench holds the preamplifier with the schematic bias block, 5 pF and 1 nA, loaded by the pole-zero network and the first integrator.

| Row | Limit | typ | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Charge gain at pre, pulse height for 10 fC (mV/fC) | 4.25 to 5.75 | 4.606 | 4.297 | 4.872 | preamp |
| Step after a pole-zero correction matched to its own decay (mV/fC) | none | 5.175 | 4.652 | 5.887 | preamp |
| Decay time of pre (ns) | none | 192.8 | 311.7 | 111.3 | preamp |

The pulse height falls short of 1/Cf by the decay through Rf during the rise. The corrected step reads 2 to 6 % over 1/Cf (5.0, 4.55 and 5.54 mV/fC at the three corners), because the preamplifier's rise pole shortens its decay below Rf Cf.

The layout is 119.45 by 53.50 um (6390.6 um²) with 314 fF of extracted wiring capacitance, zero DRC errors and an LVS match (`signoff run signoff/preamp.toml`). Ct is drawn at 19.47 fF, and with the 0.5 fF that the wiring couples from cal to in, the whole coupling is 19.99 fF at typ. The input net also couples 1.0 fF to fb, and nothing to out or vdd. The project's own measure of the kit's LU.b and wide-metal spacing rules (`make rules`) finds every N+ area outside a well within 6.0 um of a substrate tie and no spacing violation.

The sign-off's DRC runs the kit's rule tables without the antenna and density rules, and its note says so. `make antenna`, which `make test` runs, checks the GDS against the kit's antenna deck (`run_drc.py --antenna_only`) and finds no violation. The density rules are not run, because they judge a filled chip tile and the preamplifier is a block inside the channel, whose fill is the chip's. The preamplifier's own configuration simulates no mismatch, because its one row is the charge gain at pre, which Cf and the loop gain set. Mismatch is simulated in the channel's configuration, on the extracted preamplifier, where matching sets a figure (undershoot, lobe, baseline offset and holder range).

![Preamplifier layout](doc/nagrin_preamp_layout.png)

The crossings of the ranges (slow and cold, fast and hot at low supply, and the passives against the transistors at both supplies) are run by `make crossings`, with two more cases of slow npns at 85 C. Their results are in the design review notes (doc/design_review.rst). Every row holds at every crossing, the slow-npn cases included. There the fold cascode's gate now follows the vref replica's collector, as pre does, and INL at ff with wcs passives and hbt, 85 C and 3.6 V reads 0.12 %, from 0.95 % (doc/attempts/slow_npn_hot.md).

The sign-off run plants five circuit faults and one layout fault, each a patch under `tests/faults/` applied to a copy. Cf drawn at the compensation capacitor's size is caught by `function`, the compensation capacitor with its side typed 2.3u instead of 23u by `preamp_pm`, Rpz drawn from one unit by the lobe row `tail` at every corner (8.6 to 11.1 %), and the replica clamp's device line lost by `vce_peak`. The fold source's gate filter capacitor left out raises ENC to about 560 e at typ and 650 e at fast_hot, and is caught by the model's line width (`model_line_width`, 5.5 keV at fast_hot). The two preamplifier faults change the schematic and the layout script's size table together, because the channel simulates the drawn preamplifier. The layout fault, the npn's emitter strapped to the guard ring instead of vssq, is caught by LVS.

The npn13G2 table (`make npn-table`, Nx = 10, VCE = 1.1 V) puts the ENC optimum of a CR-RC² at 50 ns with 5 pF, Fi = 0.64 and Fv = 0.85, at 106 uA (370 e) at typical, 83 uA (326 e) at slow_cold and 150 uA (378 e) at fast_hot. The preamplifier runs at IC = 100 uA at 27 C, and its PTAT bias puts it near 78 uA at -40 C and 119 uA at 85 C. The measured ENC is higher than the table's, because the shaper is not an ideal CR-RC² and because the fold, the bias lines and the shaper add their noise.

The other power-up order, with iref present before the supply ramps, is run outside CI by `make other-order`. Its results are in the design review notes.

## Model

The Python model (`nagrin/model.py`) computes the channel's ENC, its pulse shape, the holder's response and the spectra of a silicon line from parameters that block simulations give at the corner being judged. Its bench `model_enc` (`nagrin/model_bench.py`) runs, through the corner's header and netlist:
- the `enc` deck, for the transistors' ENC;
- `benches/model_noise.sp` at 2, 5 and 10 pF, for the input-referred noise and the AC transfers of the preamplifier (in to `pre`) and of the pole-zero network, shaper and buffer (`pre` to `out`), with the holder closed at DC only.

From these it fits the preamplifier's gain, decay and rise poles, keeps the shaper's transfer as sampled, and splits the input noise into series white, series 1/f and parallel white densities by their dependence on the detector capacitance. It prints `enc_error_pct`, the model's ENC against the transistors', and `noise_fit_residual_pct`, the largest difference at 2, 5 or 10 pF between the ENC of the fitted densities and that of the simulated density, each through its own capacitance's transfer.

`model_rate`, at typ, adds the `inl` deck for the nonlinearity of the charge gain and `benches/model_holder.sp`, which simulates single pulses of 0.5, 2.64, 10 and 40 fC through the whole channel and records the holder's output. Each pulse's move of the holder's output, filtered by the measured transfer from that output to `out`, is the holder's response to that charge, so the model carries the holder's rectification as the transistors show it. The model plays seeded Poisson trains of the 59.5 keV line of Am-241 (3.6 eV per pair, Fano factor 0.1) into pulse-height spectra at 10k to 500k pulses per second. Every earlier pulse adds its response to a pulse's peak, and the peak is taken against `baseline` (`peak_shift_pct`). The shift against a baseline averaged from 270 to 20 ns before each pulse, with pile-up rejection, is printed beside it. The model also plays the rate bench's own periodic train and prints its change against the transistors' from the same run (`train_line_error_pct`). The model's known-answer tests are in `tests/test_model.py`.

## Charge to code

Behind the channel, a back end (`nagrin_backend`) turns each photon's peak into a 9-bit code. A discriminator (`nagrin_disc`) compares `out` with `baseline` plus a threshold of 0.28 to 0.29 fC (1750 to 1830 e, disc bench at the three corners) and asserts `hit`. The logic (`rtl/nagrin_conv.sv`) then lets the peak stretcher (`nagrin_stretcher`) hold the peak of `out` on a 1.94 pF cap_cmim, waits 32 clocks for the peak, disconnects the stretcher's input, and switches a 2.5 uA run-down current (`nagrin_rundown`) onto the held level. A comparator ends the run-down when the held level reaches `baseline`, and the clock periods counted meanwhile are the code. The clock is 400 MHz, so 40 fC gives about 338 codes at typ and converts within 1.0 us of the charge. The hold capacitor and the channel's feedback capacitor are both cap_cmim, so the code per fC moves only with the run-down current, which is PTAT like the bias.

```
 out ------+--> [DISC] --> hit --+
 baseline -+--> (threshold)      |
           |                     v
           +--> [STRETCHER] <-- reset_n, hold <-- [level shifters] <-- [LOGIC] --> code[8:0], valid, busy
           |       | held                                                 ^   ^
           |       v                                                      |   |
           +--> [RUN-DOWN 2.5 uA, comparator] --> done -------------------+   clk (400 MHz), rst_n
                   ^
                rundown <-- [level shifter] <-- LOGIC
 irefb (10 uA PTAT) --> [BEBIAS] --> one 10 uA line to each analog block
```

The logic's reset_n is low while the hold capacitor follows `out`, so the state in which every flop is cleared is the safe one. The analog blocks run from `vddb` (the channel's supply range) and the logic, the comparators' output stages and the clock receiver from `vddd` (1.2 V). Only the reset and hit synchronisers see the free-running clock while the converter is armed. The rest of the logic runs on a gated clock from the accepted hit until it is armed again.

| Port | Direction | Level | Function |
|---|---|---|---|
| `out`, `baseline` | input | 0.73 to 1.85 V | the channel's outputs; the back end loads each with about 0.35 pF |
| `irefb` | input | 10 uA at 27 C, PTAT | the back end's bias reference |
| `clk` | input | 0 to vddd | 400 MHz clock, through the clock receiver |
| `rst_n` | input | 0 to vddd | logic reset, asserted asynchronously, released after two clocks |
| `code[8:0]` | output | 0 to vddd | last code, 511 at or above about 60 fC at typ |
| `valid` | output | 0 to vddd | high for one clock when `code` is new; read `code` on that clock |
| `busy` | output | 0 to vddd | the converter is not armed; a photon now is lost |
| `vddb` | supply | 3.0 to 3.6 V | back-end analog supply |
| `vddd` | supply | 1.2 V ±10 % | logic supply |

| State | reset_n | hold | rundown | busy | Leaves when |
|---|---|---|---|---|---|
| RECOVER (also under rst_n) | 0 | 0 | 0 | 1 | 16 clocks have passed and the synchronised hit is low, to ARMED |
| ARMED | 0 | 0 | 0 | 0 | the synchronised hit is high, to PEAK |
| PEAK | 1 | 0 | 0 | 1 | 32 clocks have passed, to HOLD |
| HOLD | 1 | 1 | 0 | 1 | 2 clocks have passed, to RUNDOWN, with the count cleared |
| RUNDOWN | 1 | 1 | 1 | 1 | the synchronised done is high or the count reaches 511, to RECOVER, with the code loaded and valid high for one clock |

The whole chain, detector to code, runs on transistors with the logic in the same ngspice run through d_cosim (Icarus), at the three locked corners (`signoff sim signoff/nagrin.toml chain --corner C`, `benches/chain.sp`): the extracted preamplifier, the rest of the channel and the back end as schematics, twelve charges of 0.5 to 40 fC 1.6 us apart, and then a seeded quiet record from 21.0 to 26.3 us. No log of these runs holds "Transient op started" or a co-simulation error.

| Row | Limit | typ | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| INL over 0.5 to 40 fC (% of full scale) | at most 0.5 | 0.83 | 0.86 | 0.62 | chain, missed (pending) |
| Full-scale conversion, charge to valid (us) | at most 1.3 | 0.970 | 1.172 | 0.837 | chain |
| Code span, 40 fC less 0.5 fC (codes) | at least 255 | 327 | 404 | 277 | chain |
| Charges that gave one code each | 12 | 12 | 12 | 12 | chain |
| Discriminator fires for 0.5 fC | yes | yes | yes | yes | chain |
| Firings over the quiet record | 0 | 0 | 0 | 0 | chain |
| Noise of the quiet record (e rms) | at least 443 | 485 | 652 | 529 | chain |
| Droop of a held 40 fC peak over 1.3 us (%) | ±0.05 | 0.0012 | 0.0052 | -0.0046 | chain |
| Largest move of out or vref over 0.9 us from the operating point (mV) | at most 1 | 0.00001 | 0.00001 | 0.00001 | chain |
| Back-end power over a full-scale event's 1.6 us (mW) | at most 1.0 at typ | 0.60 | 0.43 | 0.78 | chain |
| Model's code for 10 fC against the transistors' (codes) | at most 2 | 0.80 | 1.09 | 0.01 | model_code |

| Charge (fC) | 0.5 | 1 | 2 | 4 | 7 | 10 | 15 | 20 | 25 | 30 | 35 | 40 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Code at typ | 11 | 16 | 26 | 43 | 69 | 94 | 135 | 176 | 216 | 257 | 297 | 338 |
| Code at slow_cold | 14 | 21 | 33 | 54 | 85 | 116 | 167 | 218 | 268 | 318 | 368 | 418 |
| Code at fast_hot | 10 | 14 | 21 | 37 | 58 | 80 | 115 | 149 | 184 | 218 | 252 | 287 |

The INL misses at every corner. The discriminator fires for 0.5 fC after its peak (41.1 ns at typ), so the stretcher holds a level below the peak and the code reads about 3 codes under the line. The codes also bow, by +0.39 to +0.62 % of full scale at 10 to 15 fC and -0.37 to -0.45 % at 40 fC (`doc/datasheet_code.png`), because the held level overshoots the peak of `out` by an amount that does not scale with the charge. That overshoot was seen in a scratch run that played the channel's transistor waveforms into the back end on transistors at typ, which is not kept in the project, and the chain bench does not save the held level. The row is therefore missed without 0.5 fC too, since the codes of the table above, fitted from 1 to 40 fC alone, deviate by 0.77, 0.60 and 0.59 % at typ, slow_cold and fast_hot. Each code may also lie one count either side of its mean with the clock's phase, 0.24 to 0.35 % of full scale. Three attempts are recorded in doc/attempts/chain_inl.md, and the row is on the pending list. The back end and the logic together take 0.60 + 0.33 = 0.93 mW at typ, under the 1.5 mW of their budget.

The logic is checked by its Icarus testbench around a behavioural model of the analog side (`python3 -m nagrin.logic_bench`: 367 seeded cases of 0.5 to 40 fC, pile-up, above full scale, photons during the recovery and hit held high, each code within one count of the model) and by a reset test that fails on any unknown output, with the clock running and stopped. It goes through the kit's stock OpenROAD flow (`flow/run.sh`), which routes it with no violation and times it at the slow and fast Liberty with a 5 % derate. The routed logic has 174 cells with 29 flops and no routing violation. Its worst slacks with the 5 % derate are 0.279 ns setup and 0.220 ns hold at the slow Liberty and 1.248 ns setup and 0.064 ns hold at the fast Liberty, and it takes 0.330 mW at the gauge's workload of 200k events per second (0.164 mW idle) at the typical Liberty (`signoff sim signoff/nagrin.toml logic_flow`). The testbench reads no failure over its 367 cases, and the reset test no unknown or unsafe output over 2191 samples (`signoff sim signoff/nagrin.toml logic`). The planted logic fault, the run-down count not cleared (`tests/faults/count_not_cleared.patch`), is caught by `logic_failures`, and the planted circuit fault, the run-down current's copy ten times wider (`tests/faults/rundown_mirror_decade.patch`), by `rundown_copy` on the interface bench, a run of a few seconds a corner, which reads +838 % under it at typ. Without the fault the run-down sink copies a quarter of its reference within -0.97 % (slow_cold), -0.28 % (typ) and +0.25 % (fast_hot) against a row of ±5 %, which keeps the code span at fast_hot over 255 codes and the full-scale conversion at slow_cold under 1.3 us (`signoff sim signoff/nagrin.toml interface --corner C`).

The model carries the converter's figures from its block run at each corner (`benches/model_converter.sp`: shaped pulses of known height into the back end and the logic). `model_code` compares the model's code for 10 fC with the chain's on transistors at each corner. `model_rate` plays the 59.5 keV line through the converter's dead time at 200k pulses per second. The converter's block run gives 329.5, 472.5 and 247.2 codes per V at typ, slow_cold and fast_hot, offsets of 10.5, 12.1 and 9.9 codes, run-down currents of 2.49, 1.92 and 2.99 uA, and dead times of 232 to 242 ns for a small pulse and 1005, 1370 and 797 ns at full scale (`signoff sim signoff/nagrin.toml model_code --corner C`). The model's mean code for 10 fC is 93.2, 114.9 and 80.0 against 94, 116 and 80 from the chain on transistors. At typ, the 59.5 keV line is 1.57 codes wide (FWHM) at a centroid of 32.4 codes, 1.58 codes at 200k pulses per second, and its centroid moves by -0.04 codes at that rate. 4.86 % of the pulses are lost to the dead time at 200k pulses per second, with a median dead time of 258 ns on the line, which a non-paralysable loss r·τ/(1+r·τ) puts at 4.9 % (`signoff sim signoff/nagrin.toml model_rate --corner typ`).

Known limits of the back end are listed in the design review notes (rows E1 to E4): the level shifters have no defined output while `vddd` is absent, pile-up inside the peak wait is not flagged, and `rst_n` must be held low until `vddd` and the clock are up.

## Open items

Everything that is not met or not built yet is listed in `signoff/pending`, which CI prints. Every row of the channel and of the drawn preamplifier is met, and the slow-npn hot case was closed by its fourth attempt. Two rows of the back end are open:

| Key | Figure | Limit | Attempts |
|---|---|---|---|
| `nagrin:spec:chain_inl` | 0.83 % at typ, 0.86 % at slow_cold, 0.62 % at fast_hot | at most 0.5 % | three, doc/attempts/chain_inl.md |
| `disc_after_peak` (the project's own) | 0.5 fC fires 41.1 ns after its peak at typ | at most 10 ns | four, doc/attempts/disc_speed.md |

With `chain_inl` open, `signoff run signoff/nagrin.toml` ends SIGNOFF OPEN, not PASS, and only SIGNOFF PASS is signed off.

## Tools

The project needs:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default).
- KLayout, which draws the preamplifier from the kit's PCells, and its Python module for the project's own rule measure and the kit's antenna deck (`$PYTHON_EXE`, `/opt/eda/bin/python3` by default). Magic and Netgen, which `signoff` uses for extraction and LVS.
- Python 3 with numpy, pytest, matplotlib and klayout, which `make` installs from `requirements.txt`.
- Icarus Verilog 13 with ngspice's `ivlng` co-simulation library, for the logic's testbenches and for the logic inside the chain's ngspice runs (d_cosim).
- The kit's stock OpenROAD flow under `$FLOW_HOME` (OpenROAD-flow-scripts with the ihp-sg13g2 platform), Yosys and OpenSTA, for the logic's layout and timing.

## Use

Two commands do everything on a fresh machine:

```
make typical     # every bench of the channel at the typical corner, with its figures
make test        # the npn table, the rule measures, the unit tests, the whole sign-off on each configuration, the pending list
```

`make test` is what CI runs (`.ci/run`). Both build the preamplifier's GDS first (`make gds`), because the channel benches simulate its extraction.

| Target | What it does |
|---|---|
| `make gds` | builds `build/gds/nagrin_preamp.gds` from `layout/nagrin_preamp.py` |
| `make logic` | compiles the logic for the chain's ngspice runs (`build/logic/nagrin_conv.vvp`) |
| `make logic-bench` | runs the logic's Icarus testbench and reset test |
| `make flow` | takes the logic through the stock OpenROAD flow and times it (`flow/run.sh`) |
| `make rules` | measures LU.b and the wide-metal spacing rules on that GDS (`layout/rules.py`) |
| `make antenna` | runs the kit's antenna rules on that GDS |
| `make layout-plot` | remakes `doc/nagrin_preamp_layout.png` after a redraw |
| `make corners` | every bench at every locked corner, one at a time, while designing |
| `make crossings` | each block's shortest bench at the crossings (`benches/crossings.toml`), outside CI |
| `make other-order` | the power-up with iref before the supply, at each locked corner, outside CI |
| `make plots` | remakes the datasheet's curves (`doc/datasheet_*.png`) from the last `make test` run |
| `make baseline-causes` | each stage's share of the quiescent offset of out, on the schematic, outside CI |
| `make lock` | copies the locked limits from the shared tree; CI never runs it |

## Files

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block: `nagrin_bias`, `nagrin_preamp`, `nagrin_pzc`, `nagrin_ota`, `nagrin_bebias`, `nagrin_disc`, `nagrin_lvlup`, `nagrin_clkrx`, `nagrin_stretcher`, `nagrin_rundown` (leaf cells), `nagrin_integrator1`, `nagrin_integrator2`, `nagrin_buffer`, `nagrin_holder`, `nagrin_core`, `nagrin_channel`, `nagrin_backend` |
| `rtl/` | the converter's logic in SystemVerilog |
| `flow/` | the OpenROAD flow's script, configuration, constraints and timing and power steps |
| `benches/` | ngspice decks, one per bench, their shared fixture and detector pulse, and the configuration of the crossings |
| `nagrin/` | the npn table, the ENC optimum, the bench post-processing, the channel model (`model.py`), its benches (`model_bench.py`) and the datasheet's plots (`plots.py`), in Python |
| `layout/` | the preamplifier's layout script, the script that draws its picture, and the LU.b and wide-metal measure |
| `signoff/` | the sign-off configurations of the channel (kind models) and of the drawn preamplifier (kind analog), their locked limits and the pending list |
| `tests/` | unit tests, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | the datasheet, design review notes, design failures, the records of attempts, the layout picture (generated by `layout/plot_layout.py`) and the datasheet's curves (generated by `nagrin/plots.py`) |
