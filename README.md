# awaiq

awaiq is a 1 GHz single-sideband quadrature modulator IP for the radio of a wireless microcontroller, on SKY130 at 1.8 V. It shares the chip's supply with the CPU and flash, and its main figure is image suppression while digital switching noise rides on that supply. A divide-by-two turns a 2 GHz clock into quadrature LO. Each baseband channel drives a current-feedback linearized transconductor whose Vin/R current is mirrored into a tail-less Gilbert quad. Both quads sum into one resistive load, so the I and Q products add at the upper sideband (1025 MHz for a 25 MHz tone) and cancel at the image.

```
 ckp,ckn ──► ckin ──► latch ⇄ latch ──► lobuf I ──► lo_i ──┐
  2 GHz              (divide by two)  └► lobuf Q ──► lo_q ──┼──┐
 bbip,bbin ──► gm I ══ mirrored Vin/R ══► quad I ◄── lo_i ──┘  │
 bbqp,bbqn ──► gm Q ══ mirrored Vin/R ══► quad Q ◄── lo_q ─────┘
               quad I + quad Q (Q crossed) ──► rfp,rfn ──► load (2 x 1 kOhm, centre tap, 200 fF each side)
               cmfb I, cmfb Q ◄── load centre tap, each driving the PMOS loads of its own quad
 bias (beta multiplier, start-up, 1/R current, vdd-referenced CM level) ──► every block
```

Every block is a transistor-level SPICE subcircuit on the SKY130 kit (nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_high_po, cap_mim_m3_1). Nothing is drawn yet, so every figure below comes from the schematic with junction areas and estimated wire loads.

## Results

All figures come from one `signoff run signoff/awaiq.toml` (`make test`) on the schematic. The corners are tt (1.8 V, 27 C), slow (ss, resistors and capacitors high, 1.62 V, -40 C) and fast (ff, resistors and capacitors low, 1.98 V, 85 C). Mismatch rows take the worst of 16 fixed seeds at tt. `make results` writes the table from the run's `spec/values.csv`, picking the worst value of each row and corner with `meas.sideband.worst`. The clock is 200 mV peak-to-peak on each line (400 mV peak-to-peak differential) and the baseband 200 mV differential peak.

<!-- results: written by doc/results.py -->
| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| `function_typical`, wanted sideband over every other tone from 0.5 to 1.5 GHz, whole circuit | at least 20 dB | 49.03 |  |  | schematic |
| `function`, wanted sideband over every other tone from 0.5 to 1.5 GHz, whole circuit | at least 20 dB | 49.03 | 55.76 | 47.1 | schematic |
| `conversion_gain`, baseband to wanted sideband, differential | at least -3 dB | 0.8518 | 0.02543 | 1.695 | schematic |
| `image_suppression`, wanted over image, ideal-quadrature baseband | at least 28 dB | 114.7 | 108.1 | 102.5 | schematic |
| `image_suppression_mismatch`, wanted over image, worst of the mismatch run | at least 28 dB | 35.17 (worst of 16 samples) |  |  | schematic |
| `image_suppression_ripple`, wanted over image while the supply ripple is on | at least 28 dB | 103.4 | 98.94 | 99.45 | schematic |
| `carrier_feedthrough`, carrier relative to the wanted sideband | at most -26 dBc | -109.1 | -102.8 | -96.86 | schematic |
| `carrier_feedthrough_mismatch`, carrier relative to the wanted sideband, worst of the mismatch run | at most -26 dBc | -26.33 (worst of 16 samples) |  |  | schematic |
| `counter_im3`, tone at carrier minus 75 MHz, relative to the wanted sideband | at most -40 dBc | -49.03 | -55.76 | -47.1 | schematic |
| `ripple_spur`, largest output spur from 0.5 to 1.5 GHz caused by 20 mV, 62.5 MHz square ripple on vdd | at most -40 dBc | -51.65 | -40.27 | -59.3 | schematic |
| `supply_current`, mean vdd current over the window of a transient | at most 12 mA | 9.013 |  |  | schematic |
| `model_gain_agreement`, magnitude of model gain minus transistor gain at the same corner | at most 0.5 dB |  |  |  | not built |
| `cm_loop_stability`, phase margin of the common-mode loop of both quads | at least 45 deg | 63.42 | 61.18 | 68.86 | schematic |
| `gm_loop_stability`, phase margin of the transconductor's clamping loop | at least 45 deg | 60.13 | 60.91 | 60.07 | schematic |
| `bias_startup`, from vdd at 90 % to bias current within 2 % of final, starting from zero | at most 5 us | 0.3421 | 0.5865 | 0.2072 | schematic |
| `image_suppression_stretch` | at least 35 dB | 114.7 | 108.1 | 102.5 | schematic |
| `image_suppression_mismatch_stretch` | at least 35 dB | 35.17 (worst of 16 samples) |  |  | schematic |
| `input_p1db`, input 1 dB compression, differential peak, from the model | at least 400 mV |  |  |  | not built |
| `function_clock_upper`, wanted sideband over every other tone from 0.5 to 1.5 GHz, clock at 400 mV peak-to-peak on each line | at least 20 dB | 49.78 | 55.04 | 47.96 | schematic |
| `image_suppression_clock_upper`, wanted over image, clock at 400 mV peak-to-peak on each line | at least 28 dB | 106.4 | 101.8 | 122.7 | schematic |
<!-- end of results -->

The ripple spur at slow and the carrier feedthrough of the mismatch run meet their limits by less than 0.5 dB, and `doc/design_notes.rst` says why. The rows `function_clock_upper` and `image_suppression_clock_upper` are the project's own and run the clock at 400 mV peak-to-peak on each line. The open items, printed from `signoff/pending` at the end of every test run, include the divider's source followers, which the specification asks for and which are not in the circuit yet.

![Output spectrum at tt, slow and fast](doc/ssb_spectrum.png)

The spectrum above is the output of the ssb bench in the same run, on the schematic, relative to the wanted sideband at 1025 MHz.

## Commands

| Command | What it does |
|---|---|
| `make ssb` | the main job: the ssb bench at tt (`CORNER=slow` or `fast` for the others), printing its figures |
| `make test` | the tests: the measurement code's tests, then `signoff run` on every configuration in `signoff/`, then the open items |
| `make headroom` | the slow-corner headroom table in `doc/headroom_slow.md` |
| `make plots` | `doc/ssb_spectrum.png` from the records of the last `signoff run` |
| `make results` | the results table above, from the last `signoff run` |

`make test` needs `signoff`, the project's sign-off tool, with ngspice 45, Python 3 with NumPy and pytest, and SKY130 under `$PDK_ROOT`. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. While `signoff/pending` lists open items it ends SIGNOFF OPEN.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, shared with the CPU and flash |
| vss | ground | |
| ckp, ckn | in | 2 GHz differential clock, AC-coupled inside awaiq, 200 mV peak-to-peak on each line or more |
| bbip, bbin | in | I baseband, 1.0 V common mode, 200 mV differential peak nominal |
| bbqp, bbqn | in | Q baseband, as I |
| rfp, rfn | out | differential RF output across the load |

## Benches

| Bench | Circuit | CPU time at tt |
|---|---|---|
| ssb | whole modulator, 40 ns settling and a 40 ns coherent window | 21.2 s |
| ripple | whole modulator, one 220 ns transient with a clean and a rippled window | 36.6 s |
| cmloop | both branches, load and bias, loop broken at the centre tap | 0.59 s |
| gmloop | one branch with load, loop broken at the sink gates in both modes at three inputs | 0.65 s |
| startup | bias with its loads, vdd ramped from zero in 10 ns and 100 us | 5.1 s and 0.42 s |
| divider, gm | block benches of the LO divider and the transconductor, run by hand | |

The times are ngspice's own analysis time (`cpu_s`, from `rusage`) in the `signoff run` above, with eight runs sharing the machine's eight cores. Alone on a core the ssb bench took 10 s and the ripple bench 27 s. Loading the kit's models adds about 15 s of wall time to each run. The whole `signoff run` took 1 minute 50 seconds of wall time on 8 cores. The divider and gm benches carry no row and are run with `signoff sim signoff/awaiq.toml divider` (or `gm`).

## Files

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file: awaiq_bias, awaiq_ckin, awaiq_latch, awaiq_lobuf, awaiq_divider, awaiq_gm, awaiq_quad, awaiq_cmfb, awaiq_branch, awaiq_load and the top, awaiq |
| `benches/` | ngspice decks |
| `meas/` | sideband, image, carrier, CIM3 and spur extraction from transient records, and the headroom table |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, their generated records in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | design review table, design notes, headroom table and plots |
