# awaiq

awaiq is a 1 GHz single-sideband quadrature modulator IP for the radio of a wireless microcontroller, on SKY130 at 1.8 V. It shares the chip's supply with the CPU and flash, and its main figure is image suppression while digital switching noise rides on that supply. A divide-by-two of two source-coupled latches, with source-follower outputs and buffers, turns a 2 GHz clock into quadrature LO. With the band pin high, a second divide-by-two clocked from the first gives a 500 MHz LO, and the lsb pin inverts the Q LO for the lower sideband. Each LO buffer selects its input pair by switching tails, so the selection adds no current. With the enable pin low, the bias holds every current source off. Each baseband channel drives a current-feedback linearized transconductor whose Vin/R current is mirrored, through cascodes on a fixed bias, into a tail-less Gilbert quad. Both quads sum into one resistive load, so the I and Q products add at the upper sideband (1025 MHz for a 25 MHz tone) and cancel at the image.

```
 ckp,ckn ──► ckin ──► latch ⇄ latch ──► followers ──► lobuf I ──► lo_i ──┐
  2 GHz              (divide by two)              └──► lobuf Q ──► lo_q ──┼──┐
 bbip,bbin ──► gm I ══ mirrored Vin/R ══► quad I ◄── lo_i ────────────────┘  │
 bbqp,bbqn ──► gm Q ══ mirrored Vin/R ══► quad Q ◄── lo_q ───────────────────┘
               quad I + quad Q (Q crossed) ──► rfp,rfn ──► load (2 x 1 kOhm, centre tap, 200 fF each side)
               cmfb I, cmfb Q ◄── load centre tap, each driving the PMOS loads of its own quad
 bias (beta multiplier, start-up, 1/R current, vdd-referenced CM level) ──► every block
 band 1: first stage's I ──► clock buffer ──► latch ⇄ latch (divide by two) ──► followers ──► lobuf I, Q
```

Every block is a transistor-level SPICE subcircuit on the SKY130 kit (nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_high_po, cap_mim_m3_1). The I branch's transconductor, quad and CMFB (awaiq_branch) form the drawn core, built by one Magic script from the kit's device generators. Its extraction, with every capacitance that Magic finds and the parallel fingers merged, stands for both the I and the Q branch in every whole-circuit bench. The mode receivers, divider, bias and load stay schematic, with junction areas and estimated wire loads.

![Layout of the drawn core, awaiq_branch](doc/awaiq_branch_layout.png)

The core measures 187.7 um by 285.8 um (53,638 um2, from `signoff run signoff/awaiq_branch.toml`). The quad is a 2 x 2 common centroid with dummies, the sink and mirror pairs a two-row common centroid, and the PMOS sources and input pair are interdigitated.

## Results

Two configurations judge the design. `signoff/awaiq.toml` (kind models) holds every row of the specification and runs the whole-circuit benches with the extracted core. `signoff/awaiq_branch.toml` (kind analog) holds the drawn core alone: DRC in KLayout's deck and Magic's full rules, LVS with netgen, the extraction, and the clamping loop's margin on the extracted netlist. `make test` runs `signoff run` on both. The corners are tt (1.8 V, 27 C), slow (ss, resistors and capacitors high, 1.62 V, -40 C) and fast (ff, resistors and capacitors low, 1.98 V, 85 C). Mismatch rows take the worst of 16 fixed seeds at tt. The clock is 200 mV peak-to-peak on each line (400 mV peak-to-peak differential) and the baseband 200 mV differential peak. `make results` writes the table from the runs' `spec/values.csv`, picking the worst value of each row and corner with `meas.sideband.worst`. The Source column says whether the row's bench ran the extracted core or the schematic of each block.

<!-- results: written by doc/results.py -->
| Row | Limit | tt | slow | fast | Source | Run |
|---|---|---|---|---|---|---|
| `function_typical`, wanted sideband over every other tone from 0.5 to 1.5 GHz, whole circuit | at least 20 dB | 47.83 |  |  | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `function`, wanted sideband over every other tone from 0.5 to 1.5 GHz, whole circuit | at least 20 dB | 47.83 | 47.89 | 48.41 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `conversion_gain`, baseband to wanted sideband, differential | at least -3 dB | 1.03 | 0.1792 | 1.159 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `image_suppression`, wanted over image, ideal-quadrature baseband | at least 28 dB | 85.71 | 88.06 | 84.92 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `image_suppression_mismatch`, wanted over image, worst of the mismatch run | at least 28 dB | 35.37 (worst of 16 samples) |  |  | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `image_suppression_ripple`, wanted over image while the supply ripple is on | at least 28 dB | 105.2 | 96.52 | 94.88 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `carrier_feedthrough`, carrier relative to the wanted sideband | at most -26 dBc | -65.74 | -66.63 | -65.59 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `carrier_feedthrough_mismatch`, carrier relative to the wanted sideband, worst of the mismatch run | at most -26 dBc | -31.38 (worst of 16 samples) |  |  | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `counter_im3`, tone at carrier minus 75 MHz, relative to the wanted sideband | at most -40 dBc | -47.83 | -47.89 | -48.41 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `ripple_spur`, largest output spur from 0.5 to 1.5 GHz caused by 20 mV, 62.5 MHz square ripple on vdd | at most -40 dBc | -51.24 | -48.71 | -51.85 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `supply_current`, mean vdd current over the window of a transient | at most 12 mA | 9.664 |  |  | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `model_gain_agreement`, magnitude of model gain minus transistor gain at the same corner | at most 0.5 dB | 0.007263 | 0.01009 | 0.09019 | model, fitted on the extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `cm_loop_stability`, phase margin of the common-mode loop of both quads | at least 45 deg | 62.37 | 61.44 | 64.8 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `gm_loop_stability`, phase margin of the transconductor's clamping loop | at least 45 deg | 61.78 | 63.24 | 61.47 | schematic | `signoff run signoff/awaiq.toml` |
| `bias_loop_stability`, phase margin of the bias reference loop that forces a source-gate voltage across R | at least 45 deg | 79.84 | 78.72 | 79.06 | schematic | `signoff run signoff/awaiq.toml` |
| `bias_startup`, from vdd at 90 % to bias current within 2 % of final, starting from zero | at most 5 us | 0.3433 | 0.5895 | 0.2083 | schematic | `signoff run signoff/awaiq.toml` |
| `image_suppression_stretch` | at least 35 dB | 85.71 | 88.06 | 84.92 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `image_suppression_mismatch_stretch` | at least 35 dB | 35.37 (worst of 16 samples) |  |  | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `input_p1db`, input 1 dB compression, differential peak, from the model | at least 400 mV | 800 | 800 | 800 | model, fitted on the extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `function_clock_upper`, wanted sideband over every other tone from 0.5 to 1.5 GHz, clock at 400 mV peak-to-peak on each line | at least 20 dB | 48.08 | 47.84 | 50.47 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `image_suppression_clock_upper`, wanted over image, clock at 400 mV peak-to-peak on each line | at least 28 dB | 83.65 | 81.49 | 84.41 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `image_suppression_clock_duty`, wanted over image, clock duty at 49 % and 51 % | at least 28 dB | 40.71 |  |  | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `function_band1`, wanted sideband over every other tone from 250 to 750 MHz, band 1 | at least 20 dB | 46.99 | 47.22 | 47.05 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `conversion_gain_band1`, baseband to wanted sideband at 525 MHz, band 1 | at least -3 dB | 3.818 | 3.713 | 3.259 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `image_suppression_band1`, wanted over image, band 1 | at least 28 dB | 55.04 | 57.1 | 55.55 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `image_suppression_mismatch_band1`, wanted over image, worst of the mismatch run, band 1 | at least 28 dB | 31.36 (worst of 16 samples) |  |  | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `carrier_feedthrough_mismatch_band1`, carrier relative to the wanted sideband, worst of the mismatch run, band 1 | at most -26 dBc | -31.46 (worst of 16 samples) |  |  | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `counter_im3_band1`, tone at carrier minus 75 MHz, relative to the wanted sideband, band 1 | at most -40 dBc | -46.99 | -47.22 | -47.05 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `ripple_spur_band1`, largest output spur from 250 to 750 MHz caused by 20 mV, 62.5 MHz square ripple on vdd, band 1 | at most -40 dBc | -49.87 | -47.48 | -50.21 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `supply_current_band1`, mean vdd current over the window of a transient, band 1 | at most 12 mA | 10.09 |  |  | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `function_lsb`, wanted lower sideband over every other tone from 0.5 to 1.5 GHz | at least 20 dB | 44.12 | 44.04 | 47.28 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `image_suppression_lsb`, wanted lower sideband over its image | at least 28 dB | 85.28 | 82.91 | 86.96 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `image_suppression_mismatch_lsb`, wanted lower sideband over its image, worst of the mismatch run | at least 28 dB | 36.28 (worst of 16 samples) |  |  | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `divider_quadrature_schematic`, lag of the Q LO behind the I LO from the divider bench, both bands | at least 89 deg and at most 91 deg | 90.06 | 90.13 | 89.87 | schematic | `signoff run signoff/awaiq.toml` |
| `power_down_current`, mean vdd current with enable low | at most 2 uA | 0.01487 |  |  | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `power_down_current_corners`, mean vdd current with enable low, printed at every corner | at most 2 uA | 0.01487 | 0.000359 | 2.013 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `ripple_spur_clock`, largest output spur from 0.5 to 1.5 GHz caused by 20 mV square ripple on vdd at 125 and 250 MHz | at most -40 dBc | -44.8 | -41.25 | -49.59 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `powerup`, wanted sideband 2 us after a 10 ns supply ramp from zero, against the same mode on a steady supply | at least -1 dB and at most 1 dB | -0.007143 | 0.04551 | -0.01402 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `powerup_image`, wanted over image 2 us after a 10 ns supply ramp from zero | at least 28 dB | 87.11 | 72.3 | 92.15 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `wakeup`, wanted sideband 2 us after enable rises, 1 us after the supply ramp, against a steady supply | at least -1 dB and at most 1 dB | -0.008136 | 0.04813 | -0.01561 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `wakeup_image`, wanted over image 2 us after enable rises, 1 us after the supply ramp | at least 28 dB | 85.78 | 71.17 | 91.19 | extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `model_conversion_gain`, baseband to wanted sideband from the model, 200 mV differential peak | at least -3 dB | 1.037 | 0.1893 | 1.069 | model, fitted on the extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `model_image_suppression`, wanted over image from the model | at least 28 dB | 120.4 | 93.29 | 97.27 | model, fitted on the extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `model_ripple_spur`, largest spur from the model with 20 mV, 62.5 MHz square ripple on vdd | at most -40 dBc | -56.39 | -53.46 | -56.81 | model, fitted on the extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `model_simulators_agree`, largest difference between the Verilator and Icarus runs of the model testbench | at most 0.001 dB | 3.553e-14 | 6.395e-14 | 2.842e-13 | model, fitted on the extracted core, other blocks schematic | `signoff run signoff/awaiq.toml` |
| `core_gm_loop_stability`, phase margin of the transconductor's clamping loop in the extracted core | at least 45 deg | 62.73 | 63.47 | 62.47 | extracted core | `signoff run signoff/awaiq_branch.toml` |
<!-- end of results -->

In the last `signoff run` (the `.ci/run` of this version), both `signoff/awaiq.toml` and `signoff/awaiq_branch.toml` end SIGNOFF PASS, with every planted fault caught. The rows `function_clock_upper` and `image_suppression_clock_upper` are the project's own and run the clock at 400 mV peak-to-peak on each line. The project's row `image_suppression_clock_duty` runs ssb at tt with the clock duty (`ckduty`, the share of the period during which ckp is above ckn) at 49 % and 51 %. The mode rows are the project's own, with the specification's limits: the rows ending in `_band1` run at band 1, those ending in `_lsb` in the lower sideband, `divider_quadrature_schematic` runs the divider bench in both bands with the second stage and the selections in place, and `power_down_current` runs with enable low. `power_down_current_corners` prints the power-down current at every corner and gates nothing, and reads 2.01 uA at fast, where the sink gates inside the drawn core float up on leakage (`doc/design_notes.rst`, Sink gates floating in power-down). `ripple_spur_clock` holds the specification's -40 dBc with the ripple at 125 and 250 MHz, and `powerup` and `wakeup` (with their `_image` rows) take the wanted sideband and the image 2 us after a 10 ns supply ramp from zero, and 2 us after enable rises, against the same mode on a steady supply in the same run. The power-up and wake-up runs rely on ngspice leaving the divider's symmetric state on its own numerical noise, because its devices are silent in a transient (`doc/design_notes.rst`, Whole-circuit wake-up). The rows whose figures start with `model.` come from the real-number model (see Model below), and those named `model_*` are the project's own. The open items, printed from `signoff/pending` at the end of every test run, are four plan budgets that three recorded attempts each did not reach (the output capacitance, counter-IM3 at the two hot crossings, the input offset sigma and the ripple spur with 125 and 250 MHz of ripple) and the three blocks not drawn yet (the divider, the bias and the whole modulator). `doc/design_notes.rst` gives the attempts and the analysis of each budget.

The datasheet, `doc/datasheet.rst`, is written by `make datasheet` from the same runs, with its curves (spectrum, compression, image against I/Q error and against clock duty, ripple spur) and an output noise estimate.

![Output spectrum at tt, slow and fast](doc/ssb_spectrum.png)

The spectrum above is the output of the ssb bench in the same run, with the extracted core, relative to the wanted sideband at 1025 MHz.

Six longer runs are make targets, and each writes its table in `doc/` with the command that made it, misses included: `doc/mode_changes.md` (band 0 to 1, band 1 to 0 and the upper to the lower sideband at tt, 2 us after each change), `doc/crossings.md` (each block's shortest bench at the crossings of the ranges), `doc/mismatch.md` (ssb over 100 fixed seeds), `doc/clock_duty.md` (ssb at tt from 48 % to 52 % of clock duty, with the duty range that the clock source must hold), `doc/ripple_frequency.md` (the ripple bench at tt and slow with the ripple from 10 to 250 MHz) and `doc/headroom_slow.md` (V_DS - V_dsat of every divider and branch device at slow, with 200 mV and 400 mV baseband, on the schematic).

## Model

`model/awaiq_model.sv` is a real-number SystemVerilog model of the output's complex envelope, out = 2 GM ZC (1 + AM dvdd) exp(j PM dvdd) [u(I) + j (1 + GAIN_ERROR) exp(-j PHASE_ERROR) u(Q)], where u(x) = x + C3 x^3 acts on each input plus its offset. The command bench `model` (`benches/model_bench.py`) takes every parameter from block benches run at the corner, through the corner's netlist with the extracted core, and runs one whole-circuit transistor ssb beside them. The same testbench (`model/awaiq_model_tb.sv`) then runs in Verilator and in Icarus Verilog, driven by `model/simulate.py`, which fails on any unparsed or missing line and prints the largest difference between the two simulators.

| Parameter | Block bench | tt | slow | fast |
|---|---|---|---|---|
| GM (mS) | transconductors with the LO held, AC at 25 MHz | 1.308 | 1.193 | 1.453 |
| ZC (Ohm) | current injected into the I quad, wanted sideband at 1025 MHz | 429.7 | 426.9 | 389.5 |
| C3 (1/V^2) | transconductor's gain against amplitude at 25 MHz, plus the conversion's third-order term | 0.071 | 0.121 | -0.032 |
| PHASE_ERROR_DEG | divider bench, Q lag less 90 degrees | -0.0001 | -0.0025 | -0.0016 |
| AM (%/V) | sidebands of 10 mV, 62.5 MHz supply ripple at the output | 10.9 | 8.7 | 17.8 |
| PM (mrad/V) | as AM | 211 | 322 | 140 |

GAIN_ERROR and the offsets come out at zero within rounding without mismatch. The model runs at band 0 and the upper sideband. Its gain agrees with the transistor ssb to 0.007, 0.010 and 0.090 dB at tt, slow and fast, and Verilator and Icarus agree to 3e-13 dB. The model holds the gain, image and ripple figures. Its cubic is fitted up to 400 mV and does not compress by 1 dB within the 800 mV sweep, so `input_p1db` reads at least 800 mV; the circuit compresses by 1 dB at 704, 757 and 607 mV of differential peak baseband at tt, slow and fast, at band 0, upper sideband, the only mode swept (`make compression`, `doc/compression.md`, extracted core, other blocks schematic). The transconductor's third harmonic at the tone is mostly in quadrature with the fundamental, which a memoryless cubic cannot hold, so the model's counter-IM3 (-63 dBc at tt) reads well below the transistor figure and the row `counter_im3` stays on the transistors. The LO's own edge delay gives only 38 mrad/V of PM at tt, so PM is taken at the output. The planted fault `tests/faults/q_gm_bias_finger.patch` draws the Q transconductor's bias sink as one finger, and the model's image suppression falls to 14.6 to 16.6 dB over the corners through the gain error that it reads. The other figures here are from `signoff run signoff/awaiq.toml`.

## Logic

awaiq has no digital logic. The divider is source-coupled analog logic and is judged by the transistor benches. The mode pins are static levels that drive inverters and analog switches on bias lines, with no clock or state, and every mode is judged by the transistor benches too. So no logic bench, reset test or OpenROAD flow applies.

## Commands

| Command | What it does |
|---|---|
| `make ssb` | the main job: one ssb transient at tt in band 0 and the upper sideband (`CORNER=slow` or `fast`, `BAND=1`, `LSB=1` for the others), printing its figures and writing its spectrum to `build/ssb/spectrum.txt`, in about a minute |
| `make layout` | builds the drawn core from `layout/awaiq_branch.tcl` into `build/layout/`, with Magic's extraction and the merged netlist that is simulated |
| `make test` | the tests: the measurement code's tests, the layout, then `signoff run` on every configuration in `signoff/`, then the open items |
| `make headroom` | the slow-corner headroom tables in `doc/headroom_slow.md` |
| `make crossings` | the crossing table in `doc/crossings.md` |
| `make mismatch` | the 100-seed table in `doc/mismatch.md` |
| `make duty` | the clock-duty table in `doc/clock_duty.md` |
| `make modes` | the band and sideband changes at tt, and power-up on two mismatch samples, in `doc/mode_changes.md` |
| `make compression` | gain, image and counter-IM3 against baseband amplitude from 0.1 to 1.0 V at tt, slow and fast on transistors, with the input 1 dB compression point, in `doc/compression.md` |
| `make ripplesweep` | the ripple spur at tt and slow from 10 to 250 MHz of ripple in `doc/ripple_frequency.md` |
| `make noise` | the output noise estimate with the switches held in `doc/noise.md`, on the extracted core and the schematic, with an ssb run at tt for the conversion gain |
| `make plots` | `doc/ssb_spectrum.png` from the records of the last `signoff run` |
| `make results` | the results table above, from the last `signoff run` of both configurations |
| `make datasheet` | `doc/datasheet.rst` and its plots from the last `signoff run` of both configurations, `doc/clock_duty.md` and `doc/noise.md`, stopping at the first missing input |

`make test` needs `signoff`, the project's sign-off tool, with ngspice 45, Magic, netgen, KLayout, Verilator, Icarus Verilog, g++, Python 3 with NumPy and pytest, and SKY130 under `$PDK_ROOT`. `make plots` and `make datasheet` also need matplotlib. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. A failing row or check that `signoff/pending` lists makes it end SIGNOFF OPEN, and the project's own items there (keys with no colon) are printed but judge nothing.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, shared with the CPU and flash |
| vss | ground | |
| ckp, ckn | in | 2 GHz differential clock, AC-coupled inside awaiq, 200 mV peak-to-peak on each line or more, with 50 ps edges as in the testbenches; a 200 mV sine leaves the divider unlocked at ff and 85 C |
| bbip, bbin | in | I baseband, 1.0 V common mode, 200 mV differential peak nominal |
| bbqp, bbqn | in | Q baseband, as I |
| rfp, rfn | out | differential RF output across the load |
| band | in | 1.8 V CMOS, LO at half the clock when low and a quarter when high |
| lsb | in | 1.8 V CMOS, upper sideband when low, lower when high |
| enable | in | 1.8 V CMOS, power-down when low |

The mode pins are static levels from the microcontroller's registers, received by two inverters each (awaiq_mode). A change takes effect within 2 us.

| band | lsb | LO | Wanted sideband, 25 MHz tone | Image |
|---|---|---|---|---|
| 0 | 0 | clock / 2, 860 to 1000 MHz | LO + 25 MHz (1025 MHz) | 975 MHz |
| 0 | 1 | clock / 2 | LO - 25 MHz (975 MHz) | 1025 MHz |
| 1 | 0 | clock / 4, 430 to 500 MHz | LO + 25 MHz (525 MHz) | 475 MHz |
| 1 | 1 | clock / 4 | LO - 25 MHz (475 MHz) | 525 MHz |

With enable low the bias holds every bias line at the rail that turns its current sources off, its start-up is disabled, and the supply current is leakage alone. When enable rises the start-up fires as it does at power-up. The locked rows of the specification run at band 0, upper sideband, enable high.

## Benches

| Bench | Circuit | CPU time at tt |
|---|---|---|
| ssb | whole modulator with the extracted core, 40 ns settling and a 40 ns coherent window, in the mode that `band` and `lsb` set | 16.2 s (16.3 s at band 1, 17.1 s in the lower sideband) |
| ripple | whole modulator with the extracted core, one transient with a clean and a rippled window, each the shortest run of at least 80 ns that holds whole periods of the tone and of the ripple at `ripfreq` (220 ns in all at 62.5, 125 and 250 MHz) | 39.7 to 41.0 s |
| cmloop | both branches (extracted core), load and bias, loop broken at the centre tap | 0.29 s |
| gmloop | one branch (schematic) with load, loop broken at the sink gates in both modes at three inputs | 0.66 s |
| startup | bias with its loads, vdd ramped from zero in 10 ns and 100 us, and with `wake` set, enable rising that long after the ramp starts | 3.4 s and 0.49 s |
| powerdown | whole modulator with the extracted core and enable low, 80 ns from an operating point solved in power-down, clock and baseband running | 16.2 s |
| powerup | whole modulator with the extracted core: a reference run of the final mode on a steady supply, then vdd ramped from zero in 10 ns and a 40 ns window 2 us later, or with `enable` = 0, enable rising 1 us after the ramp and the window 2 us after that | 353 s, and 494 s with `enable` = 0 |
| biasloop | bias with its loads, reference loop broken at the gate line | 0.04 s |
| coregm | the extracted core with bias and load, clamping loop opened between the level shifters and the sink and mirror gates | 0.69 s |
| model | command bench: divider, both transconductors with the LO held, the I quad's conversion with supply ripple and one whole-circuit ssb (extracted core), then the model testbench in Verilator and Icarus Verilog | 63.1 s of ngspice, and about 20 s for the Verilator build and both runs |
| divider | the LO divider with both quads' switches as its load, a 20 mV supply step after ten LO periods, at `band` 0 and 1 | 12.7 s and 18.3 s |
| gm | block bench of the transconductor, run by hand | |
| modechange | the powerup deck on a steady supply with the mode pins changed once at 100 ns, the window 2 us later, run by `make modes` | 398 to 408 s |
| noise | whole modulator with the extracted core, LO lines held, .noise from 1 MHz to 2 GHz, run by `make noise` | 1.04 s |

The times are ngspice's own analysis time (`cpu_s`, from `rusage`) in the `signoff run` above, with up to eight runs sharing the machine's eight cores. Loading the kit's models adds about 15 s of wall time to each run. `.ci/run` took 19 minutes 35 seconds of wall time on 8 cores on a clean clone, layout included, most of it in the power-up and wake-up runs at three corners and the three mismatch runs of 16 samples each. biasloop, coregm and model are command benches. For biasloop and coregm, `benches/openloop.py` moves every MOSFET gate on the loop's net to a net of its own in the bench's netlist, leaving the net's other loads on the driving side, and runs the deck with double injection. The gm, noise and modechange benches carry no row and are run with `signoff sim signoff/awaiq.toml gm` (or `noise`), and by `make noise` and `make modes`. The noise and modechange times are from those targets.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file: awaiq_mode, awaiq_bias, awaiq_ckin, awaiq_latch, awaiq_clockbuf, awaiq_secondlatch, awaiq_lobuf, awaiq_divider, awaiq_gm, awaiq_quad, awaiq_cmfb, awaiq_branch, awaiq_load and the top, awaiq |
| `layout/` | the Magic script of the drawn core, the finger merge of its extraction and a wiring report |
| `benches/` | ngspice decks and the loop-opening script of the command benches |
| `meas/` | sideband, image, carrier, CIM3 and spur extraction from transient records, and the headroom table |
| `signoff/` | the two configurations, the locked limits, the crossing corners (`signoff/crossings/`, run only by `make crossings`) and the pending list |
| `model/` | the real-number model of the complex envelope, its testbench and the runner that builds it in Verilator and Icarus Verilog |
| `tests/` | tests of the measurement code, the finger merge, the model, the datasheet generator and the ripple-frequency and mode-change tables, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | the datasheet, design review table, design notes, headroom, crossing, mismatch, clock-duty, ripple-frequency and mode-change tables, the noise estimate, plots and their generators |
