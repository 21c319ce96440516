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
                                         [Cd 4 pF || Rpz 50 k]
                                                     |
                                                     x --[Rd]-- sum1 (held at vref)
                                                                 |
                                        [INT1] --> [INT2] --> [BUF] --> out (2 pF)
                                           ^                             |
                                [Rs 500 k] +---- corr <-- [SERVO] <------+
                                                             ^
  vref --> [BUF 2.5 uA] --[2k]--> baseline (2 pF) -----------+

  iref (10 uA at 27 C, PTAT) --> bias: cascoded mirrors, filtered gate lines, vref replica and filter
```

A slow servo integrates `out` against `baseline` (2 Meg and 5.5 pF) and feeds its output through 500k into the first integrator's summing node, so the mean of `out` rests on `baseline` within the servo amplifier's offset. It closes with a time constant of about 75 us, so it removes the offsets of the replica and the amplifiers and the detector's leakage, and it leaves the pulse alone. Because it holds the mean of `out`, not its quiet level, the quiet level falls with the rate (1.1 % of the line's height at 200k pulses per second); the datasheet tells how to take the peak.

The first integrator is inverting, and its summing node is the differentiator's return, so Rd's pulse current never reaches the vref filter. Its gain is its rppd feedback resistor over the rhigh Rd, which cancels the corner spread of the differentiator's rhigh time constant in the peak.

Every bias current is mirrored from iref, which is proportional to absolute temperature. The npn's gm (IC/VT) therefore holds still over temperature, and the gm-set poles do not add to the passives' spread where the passives' corner and the temperature go the same way. The collector current follows the npn table's ENC optimum, which also rises with temperature.

At power-up a fold clamp and an out limiter keep the npn's VCE and the lv follower inside their ratings while the npn's base charges through Rf. The limit sits 0.42 V (27 C) above the vref replica's collector, which is pre's rest level with the base current in Rf, so it follows pre on any npn current gain. Its gate is filtered (2 us), so it does not follow the replica's collector up while that node sits at its clamp at power-up. A clamp on the vref replica's collector does the same for the replica npn as the fold clamp for the input device, and gives that node the DC path that the operating point needs. The lv follower's drain returns through 2k, which takes 0.23 to 0.36 V off its VDS.

## Ports

| Port | Direction | Function |
|---|---|---|
| `in` | input | detector cathode, npn13G2 base; the signal electrons arrive here |
| `cal` | input | test step, through Ct (20 fF as drawn); a 1 V falling step injects 20 fC |
| `out` | output | shaped pulse, positive above its baseline, for a 2 pF converter input; a servo holds its mean on `baseline` |
| `baseline` | output | the level that `out` rests at (vref buffered, 0.73 to 0.94 V over the locked corners), through 2k, for a 2 pF converter input |
| `iref` | input | bias current, proportional to absolute temperature: 10 uA at 27 C, 7.77 uA at -40 C and 11.93 uA at 85 C, within ±3 % |
| `vdd` | supply | 3.0 to 3.6 V |
| `vss` | ground | every block but the input device's emitter |
| `vssq` | ground | quiet ground of the npn13G2 emitters only |

The reference must be trimmed to ±3 %, because the peaking time moves with it. With iref 3 % low at slow_cold the peaking time is 58.9 ns, and with iref 3 % high at fast_hot it is 40.8 ns (function bench on a copy with iref scaled).

## Results

Each figure is from `signoff sim signoff/nagrin.toml BENCH --corner CORNER`, one bench at one corner, on the extracted preamplifier and the schematic of the other blocks. The corners are the locked ones: typ (tt, 3.3 V, 27 C), slow_cold (ss and wcs passives, 3.0 V, -40 C) and fast_hot (ff and bcs passives, 3.6 V, 85 C). ENC is a .noise estimate.

| Row | Limit | typ | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Charge gain (mV/fC) | 20 to 30; 22.5 to 27.5 at typ | 25.21 | 21.88 | 28.38 | function |
| Peaking time (ns) | 40 to 60 | 48.7 | 58.1 | 41.5 | function |
| npn VCE from the supply ramp on, input and replica npns (V) | at most 1.4 | 1.217 | 1.230 | 1.163 | function |
| lv device voltage from the ramp on (V) | at most 1.5 | 1.282 | 1.292 | 1.211 | function |
| High-impedance node (V) | window 0.28 to 0.9 | 0.402 | 0.427 | 0.350 | function |
| Sink VDS − Vdsat (mV) | positive | 160 | 232 | 74 | function |
| Fold clamp current (uA) | none | 1.59 | 1.06 | 2.59 | function |
| vref change over 1 us before the charge (mV) | at most 1 | 0.09 | 0.33 | 0.01 | function |
| ENC, 5 pF and 1 nA (e rms, estimate) | at most 700; 550 stretch at typ | 402 | 352 | 442 | enc |
| INL, 0.5 to 40 fC (% of full scale) | at most 0.5 | 0.23 | 0.20 | 0.24 | inl |
| Undershoot 1 us after 40 fC (% of peak) | at most 0.5 | 0.084 | 0.076 | 0.141 | undershoot |
| Undershoot, worst of 10 mismatch samples (%) | at most 0.5 | 0.088 | 0.100 | 0.142 | undershoot |
| Preamplifier phase margin, 2/5/10 pF (deg) | at least 55 | 75.9 / 81.4 / 81.0 | 75.3 / 82.5 / 83.4 | 76.3 / 79.1 / 78.7 | preamp_pm |
| Integrator 1 / 2 phase margin (deg) | at least 55 | 123.5 / 118.7 | 130.1 / 114.7 | 106.1 / 130.0 | shaper_pm |
| Buffer phase margin, 2 pF (deg) | at least 55 | 62.2 | 64.9 | 60.6 | shaper_pm |
| vref replica phase margin (deg) | at least 55 | 99.0 | 98.3 | 100.1 | replica_pm |
| Test-capacitor gain error (%) | at most 2 | 0.05 | 0.05 | 0.15 | testcap |
| Ct as drawn (fF) | none | 20.53 | 22.47 | 18.59 | testcap |
| Power (mW) | at most 4.6 at typ | 4.38 | 2.96 | 5.82 | power |
| out less baseline, quiescent (mV) | within 5 | -0.02 | 0.03 | -0.08 | baseline |
| out less baseline, 10 mismatch samples (mV) | within 5 | -3.60 to 1.39 | -3.41 to 1.38 | -3.75 to 1.38 | baseline |
| Servo output, lowest of nominal and 10 samples (V) | at least 0.3 | 0.673 | 0.683 | 0.590 | baseline |
| Baseline buffer phase margin, 2 pF (deg) | at least 55 | 71.1 | 72.8 | 67.6 | shaper_pm |
| Servo loop phase margin (deg) | at least 55 | 67.2 | 69.2 | 63.7 | servo_pm |
| Model ENC, 5 pF and 1 nA (e rms, estimate) | none | 393 | 341 | 435 | model_enc |
| Model ENC against the transistors' (%) | within 10 | -2.2 | -3.0 | -1.6 | model_enc |
| Model width of the 59.5 keV line (keV FWHM) | at most 4.7 | 3.35 | 2.91 | 3.70 | model_enc |
| Peak shift at 200k pulses/s, against a baseline averaged before each pulse (%) | at most 0.2 (stretch, typ) | 0.009 | | | model_rate |
| Peak shift at 200k pulses/s, against `baseline` (%) | none | -1.13 | | | model_rate |
| Pulses lost to pile-up rejection at 200k pulses/s (%) | none | 7.7 | | | model_rate |
| Largest move of out or vref over 0.9 us from the operating point (mV) | at most 1 | 0.0020 | 0.0007 | 0.0022 | every DC-start bench, enc the largest |

Every figure is "extracted" in the sense of the specification: the preamplifier is its extraction, and the blocks after it are schematics. Each phase margin is the lowest over every 0 dB crossing of its loop, and each loop crosses once. The gain margin is printed beside it where the phase reaches -180 degrees inside the sweep (34.2 dB at typ with 2 pF for the preamplifier, 12.7 dB for the buffer). Every run reaches its DC operating point by Newton iteration or gmin stepping, at every corner and in every mismatch sample, and no run log holds ngspice's transient fallback. Because the extraction drops the input npn's `selft=0`, its self-heating is live, and both configurations pass ngspice's `noopiter` while the benches hold its thermal node at ambient with a `.nodeset` as the search starts. The function benches start from every node at 0 V (`uic`). The drift row of each DC-start bench reads a few uV over the first 0.9 us of a transient from its operating point.

The drawn preamplifier alone is judged by `signoff run signoff/preamp.toml` (kind analog). Its bench holds the preamplifier with the schematic bias block, 5 pF and 1 nA, loaded by the pole-zero network and the first integrator.

| Row | Limit | typ | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Charge gain at pre, pulse height for 10 fC (mV/fC) | 4.25 to 5.75 | 4.615 | 4.305 | 4.882 | preamp |
| Step after a pole-zero correction matched to its own decay (mV/fC) | none | 5.178 | 4.655 | 5.888 | preamp |
| Decay time of pre (ns) | none | 192.7 | 311.5 | 111.2 | preamp |

The pulse height falls short of 1/Cf by the decay through Rf during the rise. The corrected step reads 2 to 6 % over 1/Cf (5.0, 4.55 and 5.54 mV/fC at the three corners), because the preamplifier's rise pole shortens its decay below Rf Cf.

The layout is 119.45 by 53.50 um (6390.6 um²) with 314 fF of extracted wiring capacitance, zero DRC errors and an LVS match (`signoff run signoff/preamp.toml --only drc,lvs,pex`). The project's own measure of the kit's LU.b and wide-metal spacing rules (`make rules`) finds every N+ area outside a well within 6.0 um of a substrate tie and no spacing violation. The input net couples 0.5 fF to cal and 1.0 fF to fb, and nothing to out or vdd.

![Preamplifier layout](doc/nagrin_preamp_layout.png)

The crossings of the ranges (slow and cold, fast and hot at low supply, and the passives against the transistors at both supplies) are run by `make crossings`, with two more cases of slow npns at 85 C. Their results are in the design review notes (doc/design_review.rst). Every row holds at every crossing that the specification lists. At ff with wcs passives and hbt, 85 C and 3.6 V, INL reads 0.95 %, and that case is on the pending list.

The sign-off run plants five circuit faults and one layout fault, each a patch under `tests/faults/` applied to a copy. Cf drawn at the compensation capacitor's size is caught by `function`, the compensation capacitor with its side typed 2.3u instead of 23u by `preamp_pm`, Rpz from one unit instead of two by `undershoot` (at slow_cold alone), and the replica clamp's device line lost by `vce_peak`. The fold source's gate filter capacitor left out raises ENC to about 560 e at typ and 650 e at fast_hot, and is caught by the model's line width (`model_line_width`, 5.5 keV at fast_hot). The two preamplifier faults change the schematic and the layout script's size table together, because the channel simulates the drawn preamplifier. The layout fault, the npn's emitter strapped to the guard ring instead of vssq, is caught by LVS.

The npn13G2 table (`make npn-table`, Nx = 10, VCE = 1.1 V) puts the ENC optimum of a CR-RC² at 50 ns with 5 pF, Fi = 0.64 and Fv = 0.85, at 106 uA (370 e) at typical, 83 uA (326 e) at slow_cold and 150 uA (378 e) at fast_hot. The preamplifier runs at IC = 100 uA at 27 C, and its PTAT bias puts it near 78 uA at -40 C and 119 uA at 85 C. The measured ENC is higher than the table's, because the shaper is not an ideal CR-RC² and because the fold, the bias lines and the shaper add their noise.

The other power-up order, with iref present before the supply ramps, is run outside CI by `make other-order`. Its results are in the design review notes.

## Model

The Python model (`nagrin/model.py`) computes the channel's ENC, its pulse shape and the spectra of a silicon line from parameters that block simulations give at the corner being judged. Its bench `model_enc` (`nagrin/model_bench.py`) runs, through the corner's header and netlist:
- the `enc` deck, for the transistors' ENC;
- `benches/model_noise.sp` at 2, 5 and 10 pF, for the input-referred noise and the AC transfers of the preamplifier (in to `pre`) and of the pole-zero network, shaper and buffer (`pre` to `out`).

From these it fits the preamplifier's gain, decay and rise poles, keeps the shaper's transfer as sampled, and splits the input noise into series white, series 1/f and parallel white densities by their dependence on the detector capacitance. It prints `enc_error_pct`, the model's ENC against the transistors', with the model's own figures. `model_rate`, at typ, adds the `inl` deck for the nonlinearity of the charge gain and plays seeded Poisson trains of the 59.5 keV line of Am-241 (3.6 eV per pair, Fano factor 0.1) into pulse-height spectra at 10k to 500k pulses per second. It prints the centroid shift at 200k pulses per second, with the peak taken against a baseline averaged from 270 to 20 ns before each pulse and with pile-up rejection, and the shift against `baseline` and the throughput beside it. The model's known-answer tests are in `tests/test_model.py`.

## Open items

Everything that is not met or not built yet is listed in `signoff/pending`, which CI prints. The one open item is INL at the slow-npn hot case above, which three recorded attempts did not bring under 0.5 %.

## Tools

The project needs:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default).
- KLayout, which draws the preamplifier from the kit's PCells, and its Python module for the project's own rule measure. Magic and Netgen, which `signoff` uses for extraction and LVS.
- Python 3 with numpy, pytest, matplotlib and klayout, which `make` installs from `requirements.txt`.

## Use

Two commands do everything on a fresh machine:

```
make typical     # every bench of the channel at the typical corner, with its figures
make test        # the npn table, the unit tests, the whole sign-off on each configuration, the pending list
```

`make test` is what CI runs (`.ci/run`). Both build the preamplifier's GDS first (`make gds`), because the channel benches simulate its extraction.

| Target | What it does |
|---|---|
| `make gds` | builds `build/gds/nagrin_preamp.gds` from `layout/nagrin_preamp.py` |
| `make rules` | measures LU.b and the wide-metal spacing rules on that GDS (`layout/rules.py`) |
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
| `cells/` | one hand-written SPICE subcircuit per block: `nagrin_bias`, `nagrin_preamp`, `nagrin_pzc`, `nagrin_ota` (leaf cells), `nagrin_integrator1`, `nagrin_integrator2`, `nagrin_buffer`, `nagrin_servo`, `nagrin_core`, `nagrin_channel` |
| `benches/` | ngspice decks, one per bench, their shared fixture and detector pulse, and the configuration of the crossings |
| `nagrin/` | the npn table, the ENC optimum, the bench post-processing, the channel model (`model.py`), its benches (`model_bench.py`) and the datasheet's plots (`plots.py`), in Python |
| `layout/` | the preamplifier's layout script, the script that draws its picture, and the LU.b and wide-metal measure |
| `signoff/` | the sign-off configurations of the channel (kind models) and of the drawn preamplifier (kind analog), their locked limits and the pending list |
| `tests/` | unit tests, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | the datasheet, design review notes, design failures, the records of attempts, the layout picture (generated by `layout/plot_layout.py`) and the datasheet's curves (generated by `nagrin/plots.py`) |
