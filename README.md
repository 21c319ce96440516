# Nagrin

Nagrin is a charge-sensitive front-end channel in IHP SG13G2 for the silicon PIN diode of an X-ray thickness gauge. It turns a diode pulse of 0.5 to 40 fC into a positive voltage peak of about 25 mV/fC above a baseline, with a 50 ns peaking time, for a peak stretcher and converter that follow. The input device is an npn13G2 at its computed noise optimum, folded into sg13_hv PMOS cascodes. A pole-zero network and CR differentiator take away the preamplifier's decay, and two active integrators complete a CR-RC² shaper. A unity-gain buffer drives the converter's 2 pF. It runs from 3.0 to 3.6 V over -40 to 85 C.

Every figure below is from the schematic in ngspice. The preamplifier is not drawn yet, so none comes from an extracted layout.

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

  iref (10 uA) --> bias: cascoded mirrors, filtered gate lines, vref replica and filter
```

The first integrator is inverting, and its summing node is the differentiator's return, so Rd's pulse current never reaches the vref filter. Its gain is its rppd feedback resistor over the rhigh Rd, which cancels the corner spread of the differentiator's rhigh time constant in the peak. At power-up a fold clamp and an out limiter keep the npn's VCE and the lv follower inside their ratings while the npn's base charges through Rf. A clamp on the vref replica's collector does the same for the replica npn, and gives that node the DC path that the operating point needs.

## Ports

| Port | Direction | Function |
|---|---|---|
| `in` | input | detector anode, npn13G2 base |
| `cal` | input | test step, through Ct (20 fF); a 1 V falling step injects 20 fC |
| `out` | output | shaped pulse, positive above its baseline (vref, 0.70 to 0.98 V over the corners), for a 2 pF converter input |
| `iref` | input | 10 uA bias current into the channel |
| `vdd` | supply | 3.0 to 3.6 V |
| `vss` | ground | every block but the input device's emitter |
| `vssq` | ground | quiet ground of the npn13G2 emitters only |

## Results

Each figure is the schematic's, from `signoff sim signoff/nagrin.toml BENCH --corner CORNER`, one bench at one corner. The corners are the locked ones: typ (tt, 3.3 V, 27 C), slow_cold (ss and wcs passives, 3.0 V, -40 C) and fast_hot (ff and bcs passives, 3.6 V, 85 C). ENC is a .noise estimate.

| Row | Limit | typ | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Charge gain (mV/fC) | 20 to 30; 22.5 to 27.5 at typ | 25.24 | 23.53 | 25.61 | function |
| Peaking time (ns) | 40 to 60 | 46.4 | 49.2 | 44.2 | function |
| npn VCE from the supply ramp on, input and replica npns (V) | at most 1.4 | 1.173 | 1.294 | 1.010 | function |
| lv device voltage from the ramp on (V) | at most 1.5 | 1.378 | 1.402 | 1.240 | function |
| High-impedance node (V) | window 0.28 to 0.9 | 0.402 | 0.460 | 0.346 | function |
| Sink VDS − Vdsat (mV) | positive | 161 | 237 | 93 | function |
| vref change over 1 us before the charge (mV) | at most 1 | 0.08 | 0.28 | 0.01 | function |
| ENC, 5 pF and 1 nA (e rms, estimate) | at most 700; 550 stretch at typ | 426 | 344 | 534 | enc |
| INL, 0.5 to 40 fC (% of full scale) | at most 0.5 | 0.30 | 0.21 | 0.39 | inl |
| Undershoot 1 us after 40 fC (% of peak) | at most 0.5 | 0.009 | 0.025 | 0.003 | undershoot |
| Undershoot, worst of 10 mismatch samples (%) | at most 0.5 at typ | 0.012 | 0.041 | 0.003 | undershoot |
| Preamplifier phase margin, 2/5/10 pF (deg) | at least 55 | 81.4 / 84.7 / 83.6 | 76.6 / 84.2 / 85.8 | 83.3 / 81.0 / 80.0 | preamp_pm |
| Integrator 1 / 2 phase margin (deg) | at least 55 | 106.5 / 131.7 | 135.1 / 105.5 | 87.0 / 137.1 | shaper_pm |
| Buffer phase margin, 2 pF (deg) | at least 55 | 69.7 | 70.5 | 63.7 | shaper_pm |
| vref replica phase margin (deg) | at least 55 | 95.9 | 95.1 | 97.1 | replica_pm |
| Test-capacitor gain error (%) | at most 2 | 0.10 | 0.01 | 0.24 | testcap |
| Power (mW) | at most 4.6 at typ | 3.74 | 3.19 | 4.18 | power |

Every figure is "schematic". Every run reaches its DC operating point by ngspice's Newton iteration and gmin stepping, at every corner and in every mismatch sample, and none rests on ngspice's transient fallback. The whole sign-off run (`signoff run signoff/nagrin.toml`) gives the same figures and notes no fallback.

The sign-off run also plants four circuit faults, each a patch under `tests/faults/` applied to a copy, and each is caught by its row: Cf drawn at the compensation capacitor's size (`function`), the compensation capacitor with its side typed 2.3u instead of 23u (`preamp_pm`), Rpz from one unit instead of two (`undershoot`, caught at slow_cold alone, at 0.5003 %), and the replica clamp's device line lost (`vce_peak`).

The peaking time at slow_cold (49.2 ns) and fast_hot (44.2 ns) spreads less than the hand estimate of about 58 and 42 ns after re-centring, because each inverting integrator's own loop pole, which moves with the amplifier's gm and not with the passives, is part of the shaping.

The npn13G2 table (`make npn-table`, Nx = 10, VCE = 1.1 V) puts the ENC optimum of a CR-RC² at 50 ns with 5 pF, Fi = 0.64 and Fv = 0.85, at 106 uA (370 e) at typical, 83 uA (326 e) at slow_cold and 150 uA (378 e) at fast_hot. The preamplifier runs at IC = 100 uA, within 3% of the optimum ENC at every corner. The measured ENC is higher than the table's, because the shaper is not an ideal CR-RC² and because the fold, the bias lines and the shaper add their noise.

The other power-up order, with iref present before the supply ramps, is run outside CI by `make other-order`. Its results are in the design review notes (doc/design_review.rst).

## Open items

Everything that is not met or not built yet is listed in `signoff/pending`, which CI prints. The main open parts are the drawn and extracted preamplifier, the Python model with its ENC and rate rows, the datasheet and the runs at the crossings of the corners.

## Tools

The project needs:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default).
- Python 3 with numpy, pytest and matplotlib, which `make` installs from `requirements.txt`.

## Use

Two commands do everything on a fresh machine:

```
make typical     # every bench of the channel at the typical corner, with its figures
make test        # the npn table, the unit tests, the whole sign-off on each configuration, the pending list
```

`make test` is what CI runs (`.ci/run`). `make corners` runs every bench at every corner, one at a time, while designing. `make lock` copies the locked limits from the shared tree, and CI never runs it.

## Files

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block: `nagrin_bias`, `nagrin_preamp`, `nagrin_pzc`, `nagrin_ota` (leaf cells), `nagrin_integrator1`, `nagrin_integrator2`, `nagrin_buffer`, `nagrin_core`, `nagrin_channel` |
| `benches/` | ngspice decks, one per bench, and their shared fixture and detector pulse |
| `nagrin/` | the npn table, the ENC optimum, and the bench post-processing in Python |
| `signoff/` | the sign-off configuration, the locked limits of the channel and of the drawn preamplifier (unused until it is drawn) and the pending list |
| `tests/` | unit tests, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | design review notes, design failures and the records of attempts |
