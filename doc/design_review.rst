Design review
=============

The plan was reviewed before any design by reviewers who had only the specification and the plan. They worked concrete cases by hand and reported the faults below, and the plan was changed as each fix says. A second reading of the plan gave the cases R1 to R3, and a review of the first transistor circuit, with its runs, gave C1 to C7. A review of the drawn core and the model, with runs, gave M1 to M8, and a reading of the plan for the modes, the model's new terms and the drawn IP gave B1 to B5. A review of the landed modes, with runs that the design was never tuned on, gave E1 to E7. The last column names the file or run that covers each row now. A row that says "not covered yet" has no test or run behind it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A ripple bench of two runs can compare a clean run and a rippled run that settled in opposite divider states, so the spur reads +6 dBc on a working circuit.
     - high
     - One transient with a clean window, the ripple switched on, and a rippled window. The measurement fails if the wanted tone's phase moves by more than 10 degrees between windows. The clock starts at its mid level.
     - ``benches/ripple.sp``, ``meas/sideband.py`` (``ripple``), ``tests/test_meas.py::test_ripple_inverted_second_window_fails``
   * - 2
     - The input device's body effect costs about 1.8 dB of Gm, and an uncascoded mirror copies the sink current with a signal-dependent ratio.
     - medium
     - Gain budgeted with eta. Mirror outputs cascoded to the level of the sink's drain.
     - ``benches/gm.sp`` prints ``gm_r`` against ``gm_r_expected`` = 2 x follower gain; row ``conversion_gain`` of ``benches/ssb.sp`` at every corner
   * - 3
     - With the LO high level at vdd the ON switch is in triode at every output trough, and its common-source node loads the output.
     - medium
     - LO buffer high level about 0.3 V below vdd.
     - ``benches/ssb.sp`` prints ``switch_vgd_i_v`` and ``switch_vgd_q_v``, the largest gate-to-drain voltage of an ON switch in the window, and ``switch_vgd_margin_v``, the margin to an lvt threshold probe less 50 mV (at least 0.116 V, at fast, in the ``signoff run`` whose figures the README gives); ``doc/headroom_slow.md``
   * - 4
     - The two halves of the transconductor loop share R, so the common mode has more loop gain than the differential mode, and a differential break overstates the margin.
     - medium
     - Break both sides in phase and in antiphase, at both input extremes, and report the lower margin.
     - ``benches/gmloop.sp`` (both modes at +400, 0 and -400 mV, the zero-input case added because its margin is the lowest)
   * - 5
     - Source followers inside the latch loop leave no room for the clock pair and tail at slow.
     - high
     - Latches joined from their load nodes. Followers only feed the LO buffers.
     - Rows ``function`` and ``function_clock_upper`` at slow; ``doc/headroom_slow.md``. The latches are joined from their load nodes, and the followers (``cells/awaiq_latch.sp``) drive only the LO buffers, through coupling capacitors (``cells/awaiq_lobuf.sp``).
   * - 6
     - A beta-multiplier current falls at slow while R rises, so the sink current nearly vanishes at the input peak and the clamp loses gain.
     - high
     - I_B from a current that tracks 1/R, I_B R near 0.45 V at every corner, sinks with V_dsat under 0.1 V at peak current.
     - Row ``counter_im3`` at slow; ``benches/gmloop.sp`` at both input extremes, and its ``ib_r_v`` (the PMOS source's current at zero input times the degeneration at that corner) at every corner. Row ``input_p1db`` on the model's ``ip1db_mv`` (``benches/model_bench.py`` with ``model/``), whose cubic is fitted to the transconductor's gain against amplitude at the 25 MHz tone at each corner. The model does not compress by 1 dB within its 800 mV sweep, so the figure is a lower bound (doc/design_notes.rst, Model).
   * - 7
     - A clock that starts at one level leaves a 400 mV differential offset on the coupling capacitors, which skews I and Q early in the window.
     - medium
     - Coupling RC at most 4 ns at slow, and the bench clock starts at its mid level.
     - ``benches/stimulus.sp``; row ``image_suppression`` at slow
   * - 8
     - The output CM node is high-impedance with a pole at 50 to 85 MHz, and a dominant pole at the PMOS gate would need 50 to 150 pF.
     - medium
     - Miller capacitors from each PMOS load gate to both outputs in equal parts.
     - ``benches/cmloop.sp`` at every corner; row ``ripple_spur``
   * - 9
     - 0.15 ps/mV of LO delay sensitivity with 0.5 % of AM puts the ripple spur at -40.7 dBc.
     - medium
     - All causes budgeted together at -46 dBc, with 0.08 ps/mV of delay sensitivity at slow and 0.25 % of AM.
     - ``benches/divider.sp`` prints ``lo_delay_ps_per_mv`` from a 100 ps vdd step; row ``ripple_spur``
   * - 10
     - The output carries switch and load drains, the MIM bottom plate and the route, about 165 fF per side rather than 100, so the gain at slow falls.
     - medium
     - Output capacitance budgeted device by device at 380 fF per side, R about 650 Ohm, I_B about 0.7 mA.
     - Row ``conversion_gain`` at slow; row ``model_gain_agreement`` (``benches/model_bench.py``), the model's gain against one transistor ssb run at the same corner.
   * - 11
     - At the sizes the currents suggest, the input offset sigma is about 3.3 mV and about 15 % of 16-sample sets miss -26 dBc of carrier.
     - medium
     - Mirror devices about 160 um2 and PMOS sources about 90 um2, with the extra gate load inside the transconductor loop check.
     - Rows ``carrier_feedthrough_mismatch`` and ``image_suppression_mismatch`` (16 seeds at tt)
   * - 12
     - Magic extracts one device per finger, which could take an ssb run to 19 minutes and a ripple run to 47.
     - high
     - Parallel fingers merged in the simulated extraction, each bench's CPU time in the README, CI under 60 minutes with the extracted core.
     - ``layout/merge_fingers.py`` merges the parallel fingers of Magic's extraction for simulation; each bench prints ``cpu_s``, listed in the README with the extracted core; the ``.ci/run`` wall time.
   * - R1
     - The start-up row passes when the bias never starts, because a dead multiplier's steady leakage is also the record's final value. The 1/R current has the same gap.
     - high
     - Final values of every bias output, the 1/R current included, come from a separately solved live operating point, and a ramped run that does not end within 2 % of it fails.
     - ``benches/startup.sp``; planted fault ``tests/faults/no_startup.patch``, which the row ``bias_startup`` must catch
   * - R2
     - A substitute extracted netlist holding half of Magic's capacitance can read 1.1 dB of gain too high at slow and can drop the LO-to-output coupling.
     - medium
     - The simulated extraction may only merge parallel devices, and must keep all of Magic's capacitance, node pair by node pair.
     - ``layout/merge_fingers.py`` keeps every capacitor that Magic writes and merges only fingers that share model, size, gate, body and both diffusion nets; ``tests/test_merge_fingers.py``
   * - R3
     - The benches drove the clock at 400 mV on each line, twice the specified differential swing, so a divider that fails with 200 mV on each line could ship.
     - medium
     - Sign-off benches run at 400 mV peak-to-peak differential (200 mV on each line), and 400 mV on each line is kept as an upper case.
     - ``benches/stimulus.sp`` (``ckswing`` = 0.2 by default); rows ``function_clock_upper`` and ``image_suppression_clock_upper`` with ``ckswing`` = 0.4
   * - C1
     - The 16 carrier values of the mismatch run fit an input offset sigma of about 4.8 mV per channel against the plan's 2 mV. The sink and mirror pairs, at about 16 /V of gm/I, give 4.1 mV of it.
     - high
     - Standard-Vt sinks and mirrors of 405 um2 each, larger PMOS sources and input devices. The 100-seed run fits an offset sigma of 2.38 mV per channel, over the plan's 2 mV, with three attempts recorded in ``doc/design_notes.rst`` (Input offset budget).
     - Row ``carrier_feedthrough_mismatch`` (16 seeds, at most -30 dBc sought for 4 dB of margin); ``make mismatch`` writes ``doc/mismatch.md`` from 100 seeds
   * - C2
     - At slow the mirror cascode, whose gate was the input, is in triode at the nominal input, so the mirror current follows the quad's common-source node, which follows vdd through the LO levels. This gives the ripple spur at slow.
     - high
     - Cascode gates on a fixed local replica bias that holds the mirror drains at 0.16 V. Mirror and cascode keep 50 mV of V_DS - V_dsat at slow with a 400 mV input. The design note that put the spur on the divider is corrected.
     - ``doc/headroom_slow.md`` (``make headroom``, 200 and 400 mV); row ``ripple_spur`` at slow against the plan's -46 dBc
   * - C3
     - The bias reference loop, with its crossover near 40 MHz beside the 62.5 MHz ripple, had no stability bench.
     - high
     - A loop bench broken at the gate line with double injection, at every corner.
     - Row ``bias_loop_stability`` (``benches/biasloop.sp``, run by ``benches/openloop.py``)
   * - C4
     - The loop benches took 180 degrees plus the phase at unity gain without checking that the loop gain at DC is positive, so a wrong sign or a dead operating point could print a passing margin.
     - medium
     - Each loop bench prints a margin of -1 when the loop gain at DC is not positive.
     - ``benches/cmloop.sp``, ``benches/gmloop.sp``, ``benches/biasloop.sp``, ``benches/coregm.sp``; planted fault ``tests/faults/bias_loop_sign.patch``, which row ``bias_loop_stability`` must catch
   * - C5
     - The start-up bench printed the 50 uA reference times 651 Ohm as ``ibr_v`` (about 33 mV), not I_B R of the transconductor, so finding 6 was not checked.
     - medium
     - I_B R from the transconductor's own source current and degeneration, at every corner. The start-up figure was removed.
     - ``benches/gmloop.sp`` prints ``ib_r_v``
   * - C6
     - The image figures of 100 dB and more came from exact symmetry and an exact 50 % clock duty. 1 % of duty error is about 1.8 degrees of I/Q phase error, near 36 dB of image.
     - medium
     - State the clock duty that the image rows need, from a duty sweep at tt.
     - Row ``image_suppression_clock_duty`` (ssb at tt with ``ckduty`` = 0.49 and 0.51); ``doc/clock_duty.md`` (``make duty``, ssb at tt from 48 % to 52 % of clock duty), which states the duty range that holds 28 dB and 35 dB of image; the curve and the clock source's duty requirement in ``doc/datasheet.rst`` (``make datasheet``)
   * - C7
     - The divider had no source followers, which the specification asks for.
     - medium
     - Followers on each latch's load nodes, outside the latch loop, coupled into the LO buffer pairs, with the latch bias filtered against supply ripple.
     - Rows ``function`` and ``ripple_spur`` at slow with the followers; ``doc/headroom_slow.md`` (divider devices)

   * - M1
     - The model's cubic is fitted up to 400 mV and expands, so ``input_p1db`` reads at least 800 mV, while the whole circuit compresses by 1 dB near 0.71 V at tt.
     - medium
     - Compression fitted over the whole sweep up to 1 V, compared with whole-circuit ssb at 600 and 700 mV at each corner.
     - not covered yet
   * - M2
     - The model's ripple terms come from an ideal current injected into the quad and are reduced to magnitudes, so its spur reads up to 4.2 dB below the ripple bench.
     - medium
     - Ripple terms from a branch driven by the tone under ripple, the two ripple sidebands kept as complex gains.
     - not covered yet
   * - M3
     - The transconductor's third harmonic is mostly in quadrature with the fundamental, which a memoryless cubic cannot hold, so the model's counter-IM3 reads 14 dB low.
     - medium
     - A third-order term with memory, fitted to the harmonic's magnitude and phase.
     - not covered yet
   * - M4
     - The model runs on identical I and Q netlists without mismatch, so its image and carrier say nothing of a real part.
     - medium
     - Per-branch gain, phase and carrier for each mismatch sample, beside the transistor ssb of the same sample.
     - not covered yet
   * - M5
     - The ripple spur rises 5 to 6 dB per octave of ripple frequency and reaches -39.97 dBc at slow with 250 MHz, while a CPU's clock need not be 62.5 MHz.
     - medium
     - Ripple frequency as a bench parameter with coherent windows. The path from vdd found block by block and cut.
     - ``benches/ripple.sp`` (``ripfreq``) and ``meas/sideband.py`` (``ripple_windows``), with ``tests/test_meas.py`` (a 250 MHz record with a known spur, a 10 MHz record laid out for 80 ns and a 33.3 MHz record, both of which must fail); row ``ripple_spur_clock`` (125 and 250 MHz at every corner); ``doc/design_notes.rst``, Supply ripple at other frequencies (the ripple applied to one block's supply at a time at slow, the path and three attempts); ``make ripplesweep`` writes ``doc/ripple_frequency.md``; the plan's -46 dBc is missed at slow with 125 and 250 MHz and stays open in ``signoff/pending`` (``ripple_clock_budget``)
   * - M6
     - No bench starts the whole circuit from a dead supply, so nothing shows that the divider, both CM loops and both clamping loops come up together.
     - medium
     - A power-up bench that ramps vdd from zero with the whole circuit, and the same bench waking from power-down.
     - ``benches/powerup.sp`` with ``meas/powerup.py``; rows ``powerup``, ``powerup_image``, ``wakeup`` and ``wakeup_image`` at every corner; both at the crossings (``make crossings``, ``doc/crossings.md``)
   * - M7
     - Counter-IM3 crosses -40 dBc near 290 mV of baseband, 3.2 dB above the operating point, and the datasheet gives only the 200 mV figure.
     - low
     - Counter-IM3 stated against amplitude.
     - not covered yet
   * - M8
     - The kit's corner threshold shift depends on an instance's total width, so a finger-merged switch carries 2.6 % more current at ss than its fingers, up to 0.12 dB on the whole circuit.
     - low
     - Kept, and stated in the README with the run that measured it.
     - not covered yet
   * - B1
     - A second divide-by-two clocked from the first stage's I output loads I alone, which delays it by about 0.65 ps per fF and costs 14 to 21 degrees of I/Q phase at band 0.
     - high
     - The second stage is clocked through a small buffer on I, with an identical dummy on Q, both switched with the stage.
     - ``cells/awaiq_clockbuf.sp``, used twice in ``cells/awaiq_divider.sp`` (``xclock`` on the I followers, ``xclockdummy`` on the Q followers); row ``divider_quadrature_schematic`` (divider bench at both bands and every corner); planted fault ``tests/faults/no_dummy_clock_buffer.patch``, which that row must catch; row ``image_suppression`` at band 0
   * - B2
     - Turning off the stage that is not selected turns off the first stage at band 1, which clocks the second, and separate selections would take band 1 past 12 mA.
     - high
     - The first stage runs in both bands, the second at half current, and each LO buffer is a steered selection that adds no current.
     - ``cells/awaiq_lobuf.sp`` (a straight and a crossed pair for each stage on one load, one tail on), ``cells/awaiq_secondlatch.sp`` (the second stage at 0.12 mA), the first stage running in both bands; row ``supply_current_band1`` at tt
   * - B3
     - The 125 and 250 MHz ripple rows would start at -39.97 dBc at slow, and the selections and a drawn supply grid add coupling.
     - medium
     - The path found by rippling one block's supply at a time and cut before the row is added, toward the plan's -46 dBc.
     - ``doc/design_notes.rst``, Supply ripple at other frequencies (the ripple applied to one block's supply at a time at slow, the path and three attempts); ``make ripplesweep`` writes ``doc/ripple_frequency.md``; the plan's -46 dBc is missed at slow with 125 and 250 MHz and stays open in ``signoff/pending`` (``ripple_clock_budget``)
   * - B4
     - Parameters from block benches cannot agree with the transistors sample by sample, because the kit draws mismatch in instance order and each netlist draws another part.
     - high
     - Per-sample errors from whole-circuit runs of the ssb's own netlist, one set for each seed.
     - not covered yet
   * - B5
     - The model's new terms, band 1, power-up, wake-up, the mode changes and the mode rows come to about 28 minutes of CI before the extracted top and the faults.
     - medium
     - Mode changes and the ripple-frequency sweep as recorded make targets, each bench's CPU time in the README.
     - ``make modes`` (``doc/mode_changes.md``) and ``make ripplesweep`` (``doc/ripple_frequency.md``); the README's bench table with each bench's CPU time at tt and the wall time of ``.ci/run``
   * - E1
     - Counter-IM3 in the lower sideband is 3.5 to 4 dB above the upper sideband's in both bands, and at the hot crossings it passes -40 dBc (-39.76 dBc at fast_high_rc in band 0, -39.64 dBc in band 1), with no row to measure it.
     - high
     - Counter-IM3 rows in the lower sideband in both bands at every corner, and in all four modes at the hot crossings; the sideband-dependent term found and cut, or outweighed by a more linear transconductor.
     - Rows ``counter_im3_lsb`` and ``counter_im3_band1_lsb`` (with ``function_band1_lsb`` and ``image_suppression_band1_lsb`` on the same runs) in ``signoff/awaiq.toml``; ``signoff/awaiq_hot.toml``, row ``counter_im3_hot`` at slow_hot and fast_high_rc in both bands and sidebands; ``doc/design_notes.rst``, Counter-IM3 in the lower sideband (the quads' LO-phase term, cut with 0.2 um switches and a 0.8 pF hold, and a 20 pF follower bypass in the transconductor)
   * - E2
     - Band 1's I/Q phase sigma is 1.17 degrees against the plan's 0.5, which leaves its image with mismatch at 29.86 dB over 100 seeds, the thinnest margin of the design.
     - high
     - Larger second-stage and clock-buffer pairs from the current left in the band-1 budget; the 100-seed run prints the fitted phase sigma of each band; pending while above 0.5 degree.
     - ``cells/awaiq_clockbuf.sp`` and ``cells/awaiq_secondlatch.sp``; ``doc/design_notes.rst``, Band-1 I/Q phase spread (the attempts and the 48-seed divider run); ``benches/ssb.sp`` and ``meas/sideband.py`` (``lo_phase_deg``, with tests in ``tests/test_meas.py``); ``make mismatch`` with ``doc/mismatch.py`` (phase and gain sigma of each band, band 1 in the lower sideband, ``doc/mismatch.md``); rows ``image_suppression_mismatch_band1`` and ``supply_current_band1``
   * - E3
     - The transconductors' sink and mirror gates float up in power-down, so the fast corner draws 2.01 uA, entering power-down takes 30 ms to settle, and the power-down row at the other corners gates nothing.
     - medium
     - Those gates held at vss by a switch in the core, and the power-down current gated at every corner.
     - ``cells/awaiq_gm.sp`` (holds on the sink, mirror, follower and cascode gates, headers on the level-shift followers, from ``enoff``) and ``cells/awaiq_cmfb.sp`` (the load gate held at vdd from ``enon``), drawn in ``layout/awaiq_branch.tcl`` and matched by LVS in ``signoff/awaiq_branch.toml``; row ``power_down_current`` at every corner; ``doc/design_notes.rst``, Sink gates floating in power-down and Power-down current settling
   * - E4
     - The mode receivers trip near 0.64 V, and an undriven pin is undefined: an open enable at mid-rail runs the IP fully on.
     - medium
     - Receivers that trip within 0.9 V +/- 0.15 V at every corner, and a weak pull-down on each pin.
     - ``cells/awaiq_mode.sp``; ``benches/receivers.sp`` with row ``mode_pin_trip`` at every corner (and the crossings in ``make crossings``); row ``power_down_current_open`` (the pins left open, leaking to vdd) at every corner; trip points and pull-down currents in ``doc/datasheet.rst``
   * - E5
     - The power-up and wake-up rows rest on ngspice's numerical residue to leave the divider's symmetric state, the wake-up never starts from a settled power-down, ripple is missing from the crossings, and the mode changes leave out three changes.
     - medium
     - A divider start bench from 100 uV of state, the wake-up from the power-down operating point, power-up on two mismatch samples, ripple in the crossings and the missing mode changes.
     - ``benches/divstart.sp`` with row ``divider_start`` at every corner in both bands; rows ``wakeup`` and ``wakeup_image`` from the operating point solved with enable low (``benches/powerup.sp``); ``make modes`` (power-up on two mismatch samples, lower to upper sideband and both sideband changes in band 1, ``doc/mode_changes.md``); ``make crossings`` with the ripple bench (``doc/crossings.md``)
   * - E6
     - The pending entry for counter-IM3 holds for the upper sideband only, the band-1 phase-sigma miss is unlisted, the datasheet gives a compression point of at least 800 mV where the transistors compress near 0.71 V, a band-1 worst seed in the notes is stale and an empty table file is committed.
     - medium
     - Pending entries true for every mode, and the datasheet's compression point from a transistor sweep until the model holds the curve.
     - ``signoff/pending``; ``make compression`` (``doc/compression.md``) and the Compression section of ``doc/datasheet.rst``; ``doc/design_notes.rst``
   * - E7
     - A clean clone took 52 min 34 s in CI on another 8-core machine, 13,000 s of ngspice CPU, 55 % of it in the six power-up and wake-up runs.
     - medium
     - The summed CPU and its count of tt ssb runs in the README, at most 250; the wake-up from the settled power-down state and the long decks at the coarsest time step that leaves their figures within 0.01 dB.
     - ``doc/cputime.py`` and the README's CPU table; ``benches/powerup.sp`` (wake-up from the power-down operating point, 15 ps steps); ``doc/design_notes.rst``, Power-up time step; ``.ci/run`` wall time in the README
