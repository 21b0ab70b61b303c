Design notes
============

Each entry is a failure met while building awaiq, with its cause and the change that cured it, or, where a target is still missed, its best figure and the attempts. Figures are from the schematic, run with ``signoff sim`` at the corner named, unless the entry says otherwise. Entries that name ngspice directly ran copies of ``signoff sim`` run folders, with the model header that ``signoff sim`` writes for each corner. The Drawn core section gives figures of the extracted layout.

Bias
----

Beta multiplier in triode at slow
   The pfet_01v8 mirror of the beta multiplier needed about 1.44 V of source-gate voltage at slow with w = 4 and l = 2, which left its gate line at 0.18 V and the lower NMOS with 0.08 V across it. The mirror was widened to w = 16, l = 1, which lifts the line to 0.39 V.

Divider bias current sagging at slow
   ``ibn_div`` fell 4 % at 1.62 V and 10 % at 1.54 V, and the 100 us ramp took 8.3 us to settle, because the NMOS feeding the PMOS bias diode had only 0.3 V across it. The PMOS diode and its outputs were lengthened to l = 1 and widened, and the current now holds down to 1.50 V.

Common-mode reference drop rising at low supply
   At slow the drop ``vdd - vcm`` rose 3.5 % at 1.49 V because the NMOS under the reference resistor entered triode. It and its copies were widened from 25 um to 40 um, and the reference PMOS from 4 um to 6 um, which lowers the reference from 1.30 V to 1.25 V.

Reference loop ringing
   The loop that forces a source-gate voltage across the 25 kOhm reference resistor had 27 degrees of margin at 85 MHz with a 0.8 pF compensation capacitor, because the sink gates load it with about 2.5 pF. A 5 pF MIM with a 650 Ohm res_high_po in series now gives at least 76 degrees.

Comparisons in ngspice control blocks
   ngspice reads ``>`` inside ``let`` as an output redirect and stops with "ambiguous output redirect". The benches use ``gt`` and ``lt``.

Power-down
   With ``enable`` low, ``enoff`` drives small NMOS switches that hold ``nbias``, the reference loop's gate line, the kick node and the NMOS-gate outputs (``ibn_div``, ``ibn_cmi``, ``ibn_cmq``) at vss, and ``enon`` drives PMOS switches that hold ``pbias``, ``pgate`` and the PMOS-gate outputs (``ibp_gmi``, ``ibp_gmq``) at vdd. Inside each transconductor ``enoff`` holds the sink and mirror gates, the follower gates (``drainp``, ``drainn``) and the cascode bias at vss, and turns off the two PMOS headers that supply the level-shift followers. In each CMFB ``enon`` holds the PMOS load gate at vdd (see "CMFB load gate in power-down"). Every tail and source in the divider, the transconductors, the level shifters and the CMFB is then off. ``vcm`` rises to vdd through its resistors, which leaves the CMFB reference pair on a dead tail. The headers are the only switches in series with a running current. Every bias current at the live operating point of the start-up bench moves by less than 0.001 %. When ``enable`` rises, the switches let go and the kick fires as it does at power-up.

   The figures come from ``signoff sim signoff/awaiq.toml powerdown --corner tt,slow,fast --samples 0`` (extracted core, the other blocks schematic), the same with ``--at pinsopen=1``, which leaves the three mode pins undriven with 1 GOhm from each to a rail at vdd, and ``signoff sim signoff/awaiq.toml startup --corner tt,slow,fast --samples 0 --at ramp=10n,100u --at wake=120u`` (bias bench). The wake-up time runs from the mid level of the enable edge to every bias output within 2 % of its live value, with either ramp.

   ===========================================  ===========  ===========  ===========
   Figure                                       tt           slow         fast
   ===========================================  ===========  ===========  ===========
   Supply current, power-down (``idd_ua``)      0.0024 uA    0.00025 uA   0.419 uA
   Supply current, pins open (``idd_ua``)       0.0024 uA    0.00025 uA   0.419 uA
   Bias wake-up (``wake_us``), 10 ns ramp       0.387 us     0.648 us     0.240 us
   Bias wake-up (``wake_us``), 100 us ramp      0.385 us     0.645 us     0.235 us
   ===========================================  ===========  ===========  ===========

Start-up pull-up in power-down
   The start-up's pull-up (w = 0.42 um, l = 20 um) had its gate on vss, so in power-down its sub-uA current ran through the switch that holds the kick node. In a copy of the powerdown run at tt with that gate put back on vss, the whole circuit drew 0.56 uA against 0.0156 uA. The gate now sits on ``enoff``, which keeps the pull-up as it was while enabled.

Sink gates floating in power-down
   The sink and mirror gates of each transconductor (``gatep``, ``gaten``) were held in power-down only by the level-shift sinks, whose gate line ``ibn`` is at vss. The lvt level-shift followers leak more than those standard-Vt sinks, so the gates floated up to 0.25 V at tt, 0.36 V at fast and 0.10 V at slow, and the CMFB's replica devices conducted from vdd through the load-gate diode. The powerdown bench read 0.0149, 0.00036 and 2.01 uA at tt, slow and fast (``signoff sim signoff/awaiq.toml powerdown --corner tt,slow,fast --samples 0``, extracted core, other blocks schematic).

   #. An NMOS switch from each gate to vss, gate on ``enoff``, alone. On the schematic (the same command with ``--schematic``) the current rose to 0.018, 1.68 and 4.04 uA. With the gates at vss the followers conduct straight into the switches, about 1 uA each at fast with their own gates at vss (device currents at the operating point of a copy of the fast run). At slow the follower gates float with the input drains and sat at 0.38 V, because the sinks no longer pull the input drains down.
   #. The same switches, plus a PMOS header (pfet_01v8, 20/0.15 um, gate on ``enoff``) in series with each follower's drain. Schematic operating points of copies of the powerdown runs read 2.6 nA, 0.27 nA and 0.43 uA, of which 0.1 uA per header at fast is the headers' own leakage. The follower gates still floated, at 0.38 V at slow.
   #. Kept: attempt 2 with the follower gates and the cascode bias held at vss as well, so every gate line of the transconductor sits at the rail that turns its devices off. The holds are nfet_01v8 at 1/0.5 um. At 0.42 um width the drawn holds shorted ``enoff`` to vss in Magic's extraction, so both the schematic and the layout use 1 um. In the running state each header drops 16 mV at slow, 13 to 19 mV over the baseband period (copy of ``signoff sim signoff/awaiq.toml gm --corner slow``, schematic). The figures are in the table of the Power-down entry.

   The holds sit at the ends of the CMFB row and the headers at the ends of the PMOS source row, with ``enoff`` on a spine in the right channel and each follower supply on a strap from its header to the input row. ``signoff run signoff/awaiq_branch.toml --only drc,lvs,pex`` passes DRC and LVS, and the core grew from 53638 to 54944 um2. The running figures below come from the extracted core before and after the change, with the same commands: ssb at band 0, upper sideband, 200 mV clock swing and 50 % duty (``signoff sim signoff/awaiq.toml ssb --corner tt,slow,fast --samples 0 --at band=0 --at lsb=0 --at ckswing=0.2 --at ckduty=0.5``), gmloop (schematic), coregm (``signoff sim signoff/awaiq_branch.toml coregm --corner tt,slow,fast``), cmloop, and ripple at 125 and 250 MHz (``--at ripfreq=125e6,250e6 --at band=0``).

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, before and after
        - slow, before and after
        - fast, before and after
      * - Conversion gain (ssb)
        - 1.030, 1.035 dB
        - 0.179, 0.184 dB
        - 1.159, 1.166 dB
      * - Counter-IM3 (ssb)
        - -47.83, -47.83 dBc
        - -47.89, -47.90 dBc
        - -48.41, -48.29 dBc
      * - Image suppression (ssb)
        - 85.71, 85.69 dB
        - 88.06, 88.02 dB
        - 84.92, 84.91 dB
      * - Supply current (ssb)
        - 9.664, 9.664 mA
        - 8.554, 8.553 mA
        - 11.447, 11.447 mA
      * - Clamping loop margin (gmloop)
        - 61.78, 62.05 deg
        - 63.24, 63.55 deg
        - 61.47, 61.82 deg
      * - Clamping loop margin (coregm)
        - 62.73, 63.13 deg
        - 63.47, 63.92 deg
        - 62.47, 62.93 deg
      * - CM loop margin (cmloop)
        - 62.37, 62.03 deg
        - 61.44, 61.10 deg
        - 64.80, 64.48 deg
      * - Ripple spur at 125 MHz (ripple)
        - -48.91, -49.03 dBc
        - -44.42, -44.36 dBc
        - -51.83, -51.90 dBc
      * - Ripple spur at 250 MHz (ripple)
        - -44.80, -45.16 dBc
        - -41.25, -41.50 dBc
        - -49.59, -50.24 dBc

CMFB load gate in power-down
   The CMFB's load gate (``loadgate``) was held in power-down only by its own diode-connected PMOS, so it rested 0.29 V below vdd at tt and 0.24 V at fast, and the PMOS loads kept both outputs at 1.42 V at tt. A PMOS switch (pfet_01v8, 1/0.5 um) from ``loadgate`` to vdd, its gate on the mode block's ``enon``, now holds the load gate at the rail, and the outputs fall to 1.6 mV at tt. ``enon`` is a new port of awaiq_cmfb and awaiq_branch. These node levels come from copies of the powerdown runs at tt and fast that also record them (extracted core, other blocks schematic).

   Two more switches of the same size on the sense and reference diode nodes were tried and left out. With the load gate held, the push device has no voltage across it and the diodes sit in series with the dead pair, so the power-down current with them was within 1 % of that without (powerdown, 2.399 against 2.398 nA at tt, 0.2561 against 0.2541 nA at slow, 0.4192 uA at fast). They took 0.41 to 0.49 degrees from the CM loop margin (cmloop), because the sense node gained about 1 fF of wiring and the switch's drain. Without them the sense and reference nodes rest at 1.64 and 1.59 V at tt.

   The switch sits in the loads row between the load-gate diode and the reference diode. Its gate track in the loads band carries the ``enon`` port label on metal2, and that track makes the core 0.8 um taller. ``signoff run signoff/awaiq_branch.toml --only drc,lvs,pex`` finds no DRC violation and matches 51 devices and 14 ports, and the core grew from 84418 to 84650 um2. The figures below come from the extracted core (other blocks schematic, gmloop schematic) before and after the change, with ``--samples 0`` at tt, slow and fast: powerdown with ``--at pinsopen=0,1`` (both pin states read the same), ssb at band 0, upper sideband, 200 mV clock swing and 50 % duty, coregm (``signoff sim signoff/awaiq_branch.toml coregm``), cmloop, gmloop, and ripple at its rows' settings (62.5, 125 and 250 MHz).

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, before and after
        - slow, before and after
        - fast, before and after
      * - Power-down current (powerdown)
        - 2.633, 2.398 nA
        - 0.2626, 0.2541 nA
        - 0.4300, 0.4192 uA
      * - Conversion gain (ssb)
        - 1.074, 1.071 dB
        - 0.165, 0.162 dB
        - 1.333, 1.330 dB
      * - Counter-IM3 (ssb)
        - -51.13, -51.13 dBc
        - -52.30, -52.30 dBc
        - -47.78, -47.78 dBc
      * - Image suppression (ssb)
        - 84.56, 84.56 dB
        - 85.57, 85.57 dB
        - 84.44, 84.45 dB
      * - CM loop margin (cmloop)
        - 62.72, 62.64 deg
        - 61.55, 61.47 deg
        - 65.66, 65.59 deg
      * - Clamping loop margin (coregm)
        - 68.92, 68.92 deg
        - 69.63, 69.64 deg
        - 69.63, 69.63 deg
      * - Clamping loop margin (gmloop)
        - 67.76, 67.76 deg
        - 68.49, 68.49 deg
        - 68.50, 68.50 deg
      * - Ripple spur at 62.5 MHz (ripple)
        - -51.91, -51.91 dBc
        - -49.00, -49.00 dBc
        - -51.13, -51.13 dBc
      * - Ripple spur at 125 MHz (ripple)
        - -50.62, -50.62 dBc
        - -46.72, -46.72 dBc
        - -49.91, -49.91 dBc
      * - Ripple spur at 250 MHz (ripple)
        - -47.38, -47.38 dBc
        - -42.55, -42.55 dBc
        - -47.79, -47.80 dBc

Power-down current settling
   Before the holds, only leakage moved the sink gates, the input-device drains and the cascode bias once the bias lines were at their rails, and the current took about 30 ms to settle at fast and more than 0.3 s at tt. Copies of the powerdown runs (extracted core, other blocks schematic) with the clock and baseband held, ``enable`` falling at 100 ns, ``option method=gear`` and transients of 0.3 s at tt and 0.1 s at fast now read the current below.

   ===========  ===========  ===========  ===========  ===========  ===========
   Corner       1 us         10 us        100 us       1 ms         end of run
   ===========  ===========  ===========  ===========  ===========  ===========
   tt           340 nA       37 nA        6.3 nA       2.64 nA      2.52 nA
   fast         0.963 uA     0.455 uA     0.428 uA     0.428 uA     0.428 uA
   ===========  ===========  ===========  ===========  ===========  ===========

   From 1 us on the sink gates stay at most 13 uV above vss at tt and 0.25 mV at fast. ``benches/powerdown.sp`` still starts from the operating point solved with ``enable`` low, which is the settled state, and runs its window with the clock and baseband on.

Mode pin receivers
   The receivers' input inverters (pfet_01v8 1/0.5 um, nfet_01v8 0.5/0.5 um) tripped at 0.74 V at tt, 0.64 V at slow and 0.83 V at fast, and nothing defined an open pin. A pfet_01v8's threshold is near 1 V at slow, so the inverter trips close to vdd less the PMOS threshold, and a wider PMOS barely moves it. From 1 to 6 um at l = 0.5 um the slow trip went only from 0.636 to 0.647 V. These and the sizings below come from ngspice on scratch decks with each corner's model header, sweeping one inverter input.

   The input PMOS is now pfet_01v8_lvt. Among 54 sizings (PMOS at l = 0.5, 1 and 2 um and widths from 0.6 to 2 um, NMOS at 0.5 um wide and l = 0.5, 1 and 2 um) at tt, slow, fast, slow_hot and fast_low_supply, none kept every trip closer than 0.10 V to 0.9 V, because the trip follows the supply by about 0.44 V per V. PMOS at 1.45/1 um with the NMOS at 0.5/0.5 um places slow and fast symmetrically about 0.9 V. An lvt PMOS 1 um wide leaks 67 nA at fast with its input high at l = 0.5 um, against about 6 nA at l = 1 um. The second stage keeps its standard-Vt devices, whose leakage with the pins low is lower.

   Each pin has a pull-down of four nfet_01v8 of 0.5/20 um in series, gates on vdd. The figures come from ``signoff sim signoff/awaiq.toml receivers --corner tt,slow,fast --samples 0`` and ``signoff sim signoff/crossings/awaiq.toml receivers --corner slow_hot,fast_low_supply,slow_low_rc,fast_high_rc --samples 0`` (schematic, the receivers alone). The three receivers are alike, so each row holds for every pin. The trip is the pin level at which the receiver's second output crosses half the supply, and the pull-down current is drawn from a pin held at vdd.

   ===================  =========  =============  ===============
   Corner               Trip       Pull-down      Supply, pins low
   ===================  =========  =============  ===============
   tt                   0.902 V    0.857 uA       0.013 nA
   slow                 0.803 V    0.732 uA       0.010 nA
   fast                 1.003 V    0.995 uA       0.030 nA
   slow_hot             0.842 V    0.471 uA       0.016 nA
   fast_low_supply      0.856 V    0.605 uA       0.022 nA
   slow_low_rc          0.803 V    0.732 uA       0.010 nA
   fast_high_rc         1.003 V    0.995 uA       0.030 nA
   ===================  =========  =============  ===============

   With the pins open the whole circuit draws the same as with ``enable`` driven low (Power-down entry), with the pins at 1.2 mV at tt. In a copy of that tt run with the pull-downs removed, the open pins rose to 1.80 V and the circuit drew 10.04 mA.

Pull-down model at slow
   A single nfet_01v8 of 0.42/20 um as a pull-down made the slow operating point of the receivers bench fail ("Transient op failed", nodes at nan) with the pin at vss, even with ``ng_nomodcheck``. The same device in stacks failed as well, while stacks of 0.5/20 um devices converge at every corner, and of 0.42/10 um devices at each corner tried. Four 0.5/20 um devices give the currents in the table above.

Supply current of long transients
   The 20 ms settling run first read a steady -0.50 uA of supply current, which was trapezoidal ringing on the large capacitors with 10 us steps, alternating in sign from step to step. ``option method=gear`` removes it.

Whole-circuit wake-up
   Copies of the ssb runs with ``enable`` rising at 20 ns and a 2.1 us transient (extracted core, the other blocks schematic) put the wanted sideband of a 40 ns window within 1 dB of its final level about 1.0 us after the edge at fast and 1.5 us at tt and slow, with the image above 49 dB from then on. The bias takes 0.3 to 0.6 us of that. The divider's latch bias then charges through its 95 kOhm and 1.8 pF filter, and the latches stay at their symmetric point, with no LO, until between 0.6 and 0.8 us at fast and between 1.2 and 1.5 us at slow. ngspice leaves that point only on numerical noise, so the onset in these runs is not a dependable figure. ``benches/powerup.sp`` adds no asymmetry of its own, because no bench source reaches the latch nodes differentially, and its rows hold with the window 2 us after the event: the wanted sideband within 0.05 dB of the steady run and the image at least 71 dB at tt, slow and fast, and within 0.16 dB and 71 dB at the four crossings (``signoff run signoff/awaiq.toml`` and ``make crossings``, extracted core, other blocks schematic). A part's own noise and mismatch start the latches sooner than the simulator's residue does. With the transconductor holds, the follower headers and the present receivers, ``signoff sim signoff/awaiq.toml powerup --corner tt,slow,fast --samples 0`` (both rows of each corner) reads the wanted sideband within -0.007, 0.046 and -0.014 dB of the steady run after the supply ramp, with 86.6, 72.2 and 96.5 dB of image, and within -0.008, 0.049 and -0.016 dB after the enable edge, with 85.3, 70.95 and 98.4 dB of image. The slow wake-up read 0.048 dB and 71.17 dB before those changes (the same command at slow with ``--at enable=0``). The crossings were not rerun.

Model check in copied decks
   A copy of the slow powerdown run, run in ngspice outside ``signoff sim``, stopped with "Pclm = -0.00102272 is not positive" on the 0.42/20 um start-up pull-up. ``signoff sim`` runs with its own ``.spiceinit``, which sets ``ng_nomodcheck`` and ``ngbehavior=hsa``, so copied decks need that file (``build/RUN/spice/.spiceinit``) beside them. Without it the tt operating point also differs slightly (sink gates at 0.246 V against 0.254 V).

Divider
-------

Source followers and buffer coupling
   Each latch drives its LO buffer through a pair of lvt source followers, as the specification asks. The latches are joined from their load nodes, so the followers sit outside the loop. The follower outputs reach the buffer pair through 810 fF MIM capacitors, and 41 kOhm resistors hold the pair gates at a level 0.43 V below vdd. The coupling removes the follower's level shift of about 0.75 V at slow, which left no room for the buffer pair and tail in any DC-coupled circuit tried (entries below). The gates swing about 0.47 V around that level, close to the swing that the latch nodes gave them before, so the standard-Vt pair and its tail keep their old operating point.

   Each follower is pulled down through 3.6 kOhm into a sink shared by the pair. The resistors put little capacitance on the outputs, and the shared sink sets the current, so it does not follow vdd. The latch loads return to vdd with a 0.6 V swing, because the followers and the coupling pass about 75 % of it. The latch tails and follower sinks take their bias through a 95 kOhm and 1.8 pF filter, because supply ripple reaches ``ibn`` through the bias block and those currents set the LO timing. The buffer tails stay on the unfiltered line, so the LO levels answer the supply as they did before.

   The figures below come from the schematic. Headroom is taken with ``meas.headroom --under xdivider`` on ``signoff sim signoff/awaiq.toml ssb --corner slow``, the LO figures from ``signoff sim signoff/awaiq.toml divider``, and the spur from ``signoff sim signoff/awaiq.toml ripple --corner slow``.

   ============================================  ==============  ==================
   Figure                                        With followers  Without followers
   ============================================  ==============  ==================
   Least V_DS - V_dsat at slow, 200 mV clock     128 mV          128 mV
   Least V_DS - V_dsat at slow, 400 mV clock     80 mV           52 mV
   LO edge at slow (``lo_edge_ps``)              89.7 ps         91.0 ps
   LO delay at slow (``lo_delay_ps_per_mv``)     -0.0121 ps/mV   -0.0125 ps/mV
   I/Q phase at slow                             89.998 deg      89.997 deg
   Divider current at tt                         3.40 mA         2.70 mA
   Ripple spur at slow                           -40.37 dBc      -40.27 dBc
   ============================================  ==============  ==================

   The table was taken with 2.2 kOhm pull-downs on sinks of 15 mirror units, before the change under Divider current.

DC-coupled followers at slow
   Four circuits fed the buffer pair straight from the followers, and none kept both the 50 mV headroom and the LO edges at slow. The fourth was run in ngspice directly with the model header that ``signoff sim`` writes for the corner, as were the circuits of the next three entries.

   #. Latch high level 0.2 V below vdd, an lvt follower and a standard-Vt buffer pair. The follower takes about 0.8 V and the pair about 0.75 V, which leaves the buffer tail 0.07 V while it carries only 0.52 of its 0.8 mA.
   #. Latch loads returned to vdd, lvt followers (w = 32 um, 100 uA sinks) and an lvt buffer pair (w = 72 um). The follower needs 0.79 V at slow and the pair 0.72 to 0.74 V, so the tail is left with -45 mV. One LO edge takes 190 ps because the 100 uA sink slews about 140 fF of pair gate.
   #. Follower w = 64 um, pair w = 96 um, latch swing 0.4 V and follower sinks kicked through MIM capacitors from the opposite latch node. The tail reaches 47 to 48 mV, but the LO edges take 185 ps and the LO delay moves by 0.21 ps/mV.
   #. Followers and buffer pair with their bodies tied to their sources in isolated p-wells. The tie saves only 75 to 80 mV at slow, and each p-well adds an estimated 17 to 30 fF of junction capacitance to the follower output. With 32 um followers at 120 uA and a 48 um lvt pair the tail kept -16 mV. 64 um followers, a 96 um pair and 0.8 pF on the tail lifted it to 60 mV, but the LO edge took 140 ps against 91 ps.

Kicked follower sinks
   Sinks whose gates were coupled through MIM capacitors from the opposite follower or latch node sped up the falling edges, but they also passed every vdd step to the sink gates. The LO delay then moved by 0.10 to 0.12 ps/mV, and the edges took 118 to 130 ps. Plain sinks and pull-down resistors replaced them.

Mirror sinks on the coupled followers
   With the coupling in place, 100 uA mirror sinks left the LO edge at 103 ps at slow. An ideal current source in their place gave 95 ps, so the sink's drain and overlap capacitance alone cost 8 ps. The sinks were replaced by pull-down resistors.

Pull-down resistors to vss
   4.3 kOhm pull-downs to vss gave 90 ps edges, but their current follows the follower level and so vdd. The LO delay moved by 0.028 ps/mV, and the ripple spur at slow rose to -39.1 dBc against the -40 dBc limit. The resistors now return to a shared sink, whose current holds still.

Buffer pair not fully switched
   With the 0.5 V latch swing the coupled gates swung only 0.35 V, so the off device of the buffer pair leaked and the LO high level sat 10 mV lower. The quad's common-source node followed it down, and the ripple spur at slow read -39.4 dBc. The latch swing was raised to 0.6 V, which restores the 0.47 V gate swing and the LO high level.

Supply ripple on the latch bias
   The spur at slow was still -40.06 dBc after the swing was raised. In the divider without followers, ideal latch tails took the spur from -40.27 to -41.7 dBc, which points at supply ripple on ``ibn`` moving the LO timing. Filtering the bias of the latch tails and follower sinks gives -40.37 dBc. Filtering the buffer tails as well gave -39.4 to -39.6 dBc, because their current ripple offsets part of the LO level ripple, so they stay on ``ibn``. The filter capacitor was grown from 0.45 pF to 1.8 pF, because the drains couple the supply into the filtered node through their overlap capacitance.

Hold pair at ss, 1.62 V, 85 C
   With the 0.6 V swing, lvt track and hold pairs kept only 16 mV of V_DS - V_dsat at this crossing, since the on device of the hold pair sits a swing below its gate. Standard-Vt pairs keep 58 mV there, with the follower sink now the lowest device, and 75 mV at ff, 1.62 V, 85 C.

Mismatch samples moved
   The divider now holds more devices ahead of the branches in the netlist, and the kit's mismatch draws are taken in instance order, so each of the 16 fixed seeds now gives the branches new offsets. With the seeds unchanged, ``carrier_feedthrough_mismatch`` reads -25.08 dBc at sample 10 against the -26 dBc limit, and ``image_suppression_mismatch`` 32.94 dB at sample 7. With the divider's own mismatch set to zero in sample 10 the carrier reads -25.02 dBc, so the miss comes from the transconductor offsets described under Carrier feedthrough with mismatch, not from the divider. The divider's own I/Q phase spread over the 16 seeds of its bench is 0.60 degrees sigma, against 0.65 degrees before.

Small-swing state at fast
   At 85 C the 20 um clock pair steered only about 80/20 of the tail current, so the held state leaked away and the divider settled at 0.15 V differential. The clock pair was widened to 48 um, the track and hold pairs to 16 um lvt, and the latch swing raised to 0.5 V. The pairs are now 12 um standard-Vt with a 0.6 V swing, and 8 um pairs lose the state at ff, 1.62 V, 85 C.

LO high level at fast
   The LO high level at fast was 0.267 V below vdd, close to the 0.25 V bound, because the shared buffer resistor is low there while its current is fixed. The shared resistor was raised to about 420 Ohm (0.32 V at tt).

Clock pair margin at slow
   The clock pair had 59 mV of V_DS - V_dsat at slow because its bias level was high. The level resistor was raised, which moves the level about 75 mV lower at slow and gives 0.135 V of margin (0.060 V with the 400 mV clock). With the latch loads now returned to vdd the margin is 156 mV (80 mV with the 400 mV clock).

Clock coupling time constant
   With the gate capacitance counted, the clock coupling decayed with 4.0 ns at slow against the 4 ns bound. The bias resistors were cut from 6.5 kOhm to 6 kOhm, giving 3.2 ns.

Divider current
   The divider drew 3.40 mA at tt against the plan's 3.2 mA, and the whole circuit 9.99 mA against 9.7 mA. Of the divider's current, the latch tails took 1.23 mA, the buffer tails 1.53 mA, the follower sinks 0.58 mA and the level sinks 0.06 mA, so the follower sinks held the excess over the plan's 0.8 mA for each latch. Each follower sink was cut from 15 to 9 mirror units (0.29 mA to 0.17 mA at tt), and the pull-downs were raised from 2.2 kOhm to 3.6 kOhm, which keeps the 0.31 V drop that lets the 0.21 V peak of the follower swing pass unclipped.

   Both columns come from ``signoff sim signoff/awaiq.toml ssb ripple divider --corner tt,slow,fast --samples 0 -j 3``, run on each version. The divider bench is schematic, and the ssb and ripple rows run the extracted core with the other blocks as schematic. Each cell gives tt, slow and fast.

   ==========================================  =========================  =========================
   Figure                                      15 units, 2.2 kOhm         9 units, 3.6 kOhm
   ==========================================  =========================  =========================
   Divider current (``idd_ma``)                3.40, 3.23, 3.52 mA        3.17, 3.02, 3.28 mA
   Whole circuit current                       9.99, 9.11, 11.38 mA       9.76, 8.91, 11.12 mA
   LO edge (``lo_edge_ps``)                    90.6, 89.7, 94.3 ps        95.2, 94.8, 97.5 ps
   LO delay (``lo_delay_ps_per_mv``), ps/mV    -0.006, -0.012, 0.008      -0.005, -0.011, 0.009
   Image suppression                           93.9, 96.7, 87.5 dB        89.5, 90.0, 86.0 dB
   Image suppression, 400 mV clock             90.7, 88.9, 89.1 dB        85.8, 83.2, 85.7 dB
   Function margin                             47.8, 49.3, 46.0 dB        48.0, 49.3, 46.4 dB
   Function margin, 400 mV clock               48.0, 49.2, 48.3 dB        48.2, 49.3, 48.6 dB
   Counter-IM3                                 -47.8, -49.3, -46.0 dBc    -48.0, -49.3, -46.4 dBc
   Conversion gain                             0.98, 0.00, 1.27 dB        1.05, 0.09, 1.33 dB
   Carrier feedthrough                         -67.0, -68.2, -66.3 dBc    -66.1, -67.1, -65.6 dBc
   Ripple spur                                 -51.8, -48.1, -54.7 dBc    -51.7, -48.1, -54.6 dBc
   Image suppression with ripple               100.1, 101.6, 103.2 dB     99.7, 100.3, 102.4 dB
   ==========================================  =========================  =========================

   Over the 16 seeds of ``signoff sim signoff/awaiq.toml ssb --corner tt --samples 16 -j 3`` (extracted core), the worst image suppression moved from 36.66 dB to 36.24 dB at seed 12 and the worst carrier from -32.99 dBc to -32.98 dBc at seed 4. In ``make headroom`` (schematic) the least divider margin at slow rose from 128 mV to 145 mV, because the sinks now keep 149 mV, and the transconductor cascode fell from 80 mV to 75 mV with the 400 mV baseband. With the 400 mV clock, ``meas.headroom --under xdivider`` on ``signoff sim signoff/awaiq.toml ssb --corner slow --schematic --samples 0 --at bbamp=0.2,0.4 -j 2`` leaves the clock pair lowest in the divider at 80 mV, as before.

   The LO edges are 3 to 5 ps slower, because the falling follower output now slews on 87 uA instead of 145 uA, and the follower current falls to 5 uA at tt on that edge (26 uA before). Lower pull-downs of 3.0 kOhm and 2.6 kOhm, and 8 um followers, were tried on the divider bench with the 9-unit sink. Each changed the LO edge by less than 2 ps, and the lower pull-downs cut the LO swing at fast by 12 mV and 23 mV, so none was taken. Image suppression above 80 dB is still settling in the 40 ns window, and the change lowers it by about 5 dB in later windows too. The ssb deck at tt, run in ngspice to 160 ns, gives 99.6 dB and 102.8 dB in the windows from 80 ns and 120 ns before the change, and 94.6 dB and 97.9 dB after it.

   The change is kept, because every row holds at every corner. Function, counter-IM3, gain, ripple spur and the mismatch rows move by at most 0.5 dB, the image and carrier figures that move further stay above 83 dB and below -65 dBc, the LO delay stays within 0.011 ps/mV against the plan's 0.08 ps/mV, and the least divider margin at slow rises from 128 mV to 145 mV. The whole circuit stayed 0.06 mA over the plan's 9.7 mA, outside the divider (see "Supply current budget" under Whole modulator).

Second divide-by-two and the mode selections
   In band 1 the LO comes from a second divide-by-two, which the first stage clocks in both bands. Its two latches (``awaiq_secondlatch``) are the first stage's latch at 0.12 mA, with 6-unit tails, 5 kOhm loads for the same 0.6 V swing and 3-unit follower sinks, because they run at half the rate and the band-1 current has little room at fast (see "Band-1 supply current at fast"). The master gives I and the slave Q, as in the first stage. The second stage is clocked by ``awaiq_clockbuf``, a CML buffer coupled through 200 fF from the master's followers at its input and to the second stage's clock pairs at its output. An identical buffer on the slave's followers serves as a dummy, with a 3 um by 3 um MIM on each output in place of the second stage's clock pairs, so the first stage's I and Q followers see the same load in both bands. The second stage and both clock buffers take their gate bias from the filtered latch bias through a pass switch, which ``bandon`` closes, and a pull-down, which ``bandoff`` closes, so they draw no current in band 0. In band 1, 5 of the 9 units of each first-stage follower sink are switched off the same way, because the followers then drive only the clock buffers and the deselected LO pairs.

   Each LO buffer steers its one load from four input pairs, a straight and a crossed pair for each stage, each pair with a tail of 40 units. The selected tail takes its gate from ``ibn`` through a band switch and a sideband switch in series, 8 um lvt devices wide enough that the tails follow ``ibn`` at the ripple frequencies as before, and a pull-down holds every other tail off. One tail conducts at a time, so the selection adds no current. The lower sideband inverts Q, so only the Q buffer follows ``lsb``, and the I buffer has the same pairs with its sideband inputs tied to the upper sideband.

   ====  ====  =================  =================
   band  lsb   I buffer           Q buffer
   ====  ====  =================  =================
   0     0     first, straight    first, straight
   0     1     first, straight    first, crossed
   1     0     second, straight   second, straight
   1     1     second, straight   second, crossed
   ====  ====  =================  =================

   In every mode each buffer has an on pair and an off pair of opposite sign on the same gates, and the Q buffer is the I buffer with its outputs swapped, so the two stay alike in load and delay (see "Sideband pairs on the Q buffer alone"). In band 1 the first stage's straight and crossed pairs are both off, and their gate-drain charges from the running first stage cancel in each buffer.

   The divider bench figures below come from ``signoff sim signoff/awaiq.toml divider --corner tt,slow,fast --samples 0 --at band=0,1`` (schematic). The bench now measures over ten LO periods from 20 ns and steps the supply at their end, 30 ns in band 0 and 40 ns in band 1. Each cell gives tt, slow and fast.

   ==========================================  ===========================  ===========================
   Figure                                      Band 0                       Band 1
   ==========================================  ===========================  ===========================
   I/Q phase (``iq_phase_deg``)                90.000, 89.997, 89.999 deg   90.06, 90.13, 89.87 deg
   LO frequency (``lo_freq_ghz``)              1.000 GHz                    0.500 GHz
   LO swing (``lo_swing_v``)                   0.514, 0.573, 0.405 V        0.485, 0.551, 0.380 V
   LO high level below vdd                     0.330, 0.335, 0.329 V        0.335, 0.341, 0.340 V
   LO edge (``lo_edge_ps``)                    105.0, 108.0, 103.9 ps       230.6, 235.8, 223.8 ps
   LO delay (``lo_delay_ps_per_mv``), ps/mV    -0.005, -0.012, 0.010        -0.018, -0.040, 0.010
   Divider current (``idd_ma``)                3.172, 3.024, 3.278 mA       3.600, 3.427, 3.722 mA
   ==========================================  ===========================  ===========================

   With ``--at lsb=1`` the bench reads 269.999 degrees in band 0 and 270.11 degrees in band 1 at tt, so Q leads I. In band 1 the divider's current at tt splits into 1.236 mA for the first stage's tails, 0.161 mA for its remaining follower sinks, 0.232 mA for the second stage's tails, 0.117 mA for its follower sinks, 0.235 mA for the two clock buffers' tails, 1.517 mA for the selected LO tails and 0.105 mA for the level sinks (device currents averaged over the window in ngspice on a copy of the run). Against band 0, the second stage and its clock buffers add 0.626 mA and the switched follower units give back 0.194 mA.

   On the whole circuit (``signoff sim signoff/awaiq.toml ssb --corner tt,slow,fast --samples 0 --at band=0,1``, extracted core, other blocks schematic) band 1 gives the figures below. Each cell gives tt, slow and fast.

   ==========================================  ===========================
   Figure                                      Band 1, upper sideband
   ==========================================  ===========================
   Conversion gain                             3.82, 3.71, 3.26 dB
   Image suppression                           55.1, 57.1, 55.6 dB
   Carrier feedthrough                         -63.7, -64.4, -64.9 dBc
   Counter-IM3 and function margin             -46.99, -47.22, -47.03 dBc
   Supply current                              10.09, 8.94, 11.94 mA
   Function margin, 400 mV clock               47.01, 47.23, 47.19 dB
   Image suppression, 400 mV clock             61.4, 61.9, 60.5 dB
   ==========================================  ===========================

   Meters in the supply of each block of the top cell, in ngspice on copies of the ssb runs at tt, read 3.191 mA for the divider in band 0 and 3.620 mA in band 1, and in both bands 3.134 mA for each branch, 0.205 mA for the bias and 1 nA for the mode receivers. With ``--at lsb=1`` the function margin is 44.12, 44.04 and 47.28 dB in band 0 and 43.34, 43.71 and 44.87 dB in band 1, and the image suppression 86.2, 83.3 and 87.6 dB in band 0 and 55.1, 57.7 and 55.5 dB in band 1. With ``meas.headroom --under xdivider`` on ``signoff sim signoff/awaiq.toml ssb --corner slow --schematic --samples 0 --at band=0,1``, the least divider margin at slow is 145 mV in band 0 (the first stage's tails, as before) and 124 mV in band 1 (the second stage's tails), and 80 mV with the 400 mV clock in both bands (the first stage's hold-side clock pair, as before).

Sideband pairs on the Q buffer alone
   The first selection gave the Q buffer a crossed pair of each kind for the lower sideband and the I buffer the same pairs wired straight, each pair on its stage's coupled gates. In band 0 the divider bench read 88.24 degrees at tt (``signoff sim signoff/awaiq.toml divider --corner tt --samples 0 --at band=0,1``, schematic), and 90.000 degrees with the Q buffer's pairs wired straight as well (ngspice on a copy of that run). An off pair still carries its gate swing to the outputs through the gate-drain overlap. The straight pair in I adds that charge to the on pair's Miller charge, while the crossed pair in Q, whose gate and drain move together, cancels it, so I lagged Q by about 4.9 ps. Taking the sideband pairs from the other channel's followers, I and Q swapped, gave 89.99 degrees but a 111 ps LO edge in ngspice on a copy of the run, because each off pair then puts the other channel's edge on the output. Each buffer now holds a straight and a crossed pair for each stage and only the Q buffer follows ``lsb``, which gives 90.000 degrees in band 0 at tt.

Clock buffer coupled straight from the followers
   The first clock buffer took the master's follower outputs on its lvt pair directly. At slow the followers sit about 0.85 V below the latch nodes, so the pair's source fell to 0.01 V, the buffer's tail was in triode and the clock reached the second stage with 0.07 V of swing. The second stage then ran free, and the divider bench read an LO of 2.155 GHz at slow in band 1. The pair now takes the followers through 200 fF onto a level of its own. A level 0.85 V below vdd left the tail at -60 mV of V_DS - V_dsat at slow (``meas.headroom`` on the ssb run), and 0.65 V left it at 33 mV (divider bench), because the 2 um pair needs 0.85 V of gate-source voltage at slow. With the level 0.5 V below vdd the tail keeps 155 mV at slow in the ssb run, and the pair keeps 605 mV at fast on the divider bench.

Clock buffer offset in band 1
   The first 16-seed run at band 1 (``signoff sim signoff/awaiq.toml ssb --corner tt --samples 16 --at band=0,1``, extracted core) gave 20.9 dB of image suppression at worst (sample 7) and four samples under 28 dB, against 37.6 dB at worst in band 0. In sample 7 the clock buffer's output had a duty of 45.9 % from an input of 49.7 %, because its 2 um pair, not fully steered by the followers' 0.27 V swing, had about 33 mV of offset against an input slope of 3.5 mV/ps. At that time the buffer's outputs drove the second stage's clock pairs directly. The divider bench over 16 seeds (``signoff sim signoff/awaiq.toml divider --corner tt --samples 16 --at band=1``) gave these spreads of the I/Q phase:

   #. As first built: 4.14 degrees sigma, 83.6 to 98.8 degrees.
   #. In ngspice on copies of the four worst ssb samples, an 8 um input pair took their image suppression from 20.9, 24.0, 27.0 and 27.3 dB to 26.4, 27.6, 32.3 and 30.1 dB. Not kept alone.
   #. The output coupled through 200 fF onto the gate level, which takes the buffer's offset out: 1.34 degrees sigma, 88.1 to 92.5 degrees. Kept. With it, the 8 um input pair gave 1.29 degrees and 12 um clock pairs in the second stage 1.25 degrees, and neither was kept.
   #. 40 uA moved from the second stage's tails (8 to 6 units) to the clock buffers (4 to 6 units), which sharpens the clock's edges: 1.17 degrees sigma, 88.6 to 92.3 degrees. Kept.

   In the worst of the 16 seeds of attempt 3, setting the kit's mismatch to zero in the second stage's latches alone moved the phase from 88.11 to 89.91 degrees. Its clock pairs alone gave 90.26 degrees and its track and hold pairs alone 91.04 degrees, so the rest comes from the latches' own offsets against the clock's 2.1 mV/ps. A buffer of 240 uA with 1.67 kOhm loads and an 8 um pair gave 0.87 degrees sigma, but its current does not fit the 12 mA at fast. The final 16-seed run (``signoff sim signoff/awaiq.toml ssb --corner tt --samples 16 --at band=0,1 -j 2``, extracted core) gives 32.19 dB of image suppression at worst in band 1 (sample 15) and 35.81 dB in band 0 (sample 2), and -33.28 and -33.42 dBc of carrier at worst (sample 11 in both). The new devices lie ahead of the branches in the netlist, so the band-0 samples draw other offsets than before (see "Mismatch samples moved"). One band-1 sample is under the 35 dB of the stretch row.

Band-1 I/Q phase spread
   After the entry above, the divider bench over 16 seeds (``signoff sim signoff/awaiq.toml divider --corner tt --samples 16 --at band=1``, schematic) still gave 1.13 degrees of I/Q phase sigma in band 1 against the plan's 0.5 degree, and the 100-seed ssb run gave 29.86 dB of image suppression at worst in band 1. The second stage's clock pairs were not fully steered by the clock buffer's 0.4 V swing, so their offsets moved the clock's crossings against its slope, and the second stage's follower outputs fell slowly on their 30 uA sinks, which turns the LO buffers' offsets into I/Q phase. Copies of the divider bench's sample runs with the kit's mismatch left in one group of devices at a time (16 seeds, an intermediate version with 12-unit clock-buffer tails) put the largest share in the clock buffer and its dummy (0.34 degree), then the first stage's latches (0.21 degree), the LO buffers (0.18 degree), the first stage's followers (0.13 degree) and the second stage's clock pairs (0.12 degree), 0.44 degree with every group.

   Each version below was run as copies of the divider bench's sample runs over the same 16 seeds (schematic), with the phase sigma given:

   #. Clock buffer of 12 units (240 uA) with 4 um lvt pairs and 390 fF output coupling, second-stage clock pairs of 6/0.3 um and follower sinks of 6 units: 0.45 degree. Not kept, because the clock buffer's swing still left the clock pairs short of full steering at slow.
   #. The same with second-stage tails of 9 units and 13.25 um loads, so the second stage keeps its 0.6 V swing at 0.17 mA: 0.44 degree.
   #. Clock buffer of 16 units (320 uA) with 0.8 V of swing and 590 fF output coupling, and second-stage clock pairs of 8/0.5 um for a 1.9 mV offset sigma: 0.42 degree with 6 um track and hold pairs. The cell comment gives the reason for each size.
   #. Kept: attempt 3 with 12 um track and hold pairs in the second stage and 53 fF dummy loads, which give the dummy buffer's drains the clock buffer's swing. The track and hold pairs grew because with the 400 mV clock the 6 um pairs left the clock pair 4 mV into triode at the clock's peak at slow (``make headroom``, schematic), and 12 um leave 62 mV. Over 48 seeds of the divider bench (``signoff sim signoff/awaiq.toml divider --corner tt --samples 48 --at band=1``, schematic) the sigma is 0.42 degree, with a mean of 90.04 degrees.

   The 100-seed ssb run fits the phase and gain spread of each band in ``doc/mismatch.md`` (``make mismatch``, extracted core, other blocks schematic). Band 1 draws 10.71 mA at tt (``signoff sim signoff/awaiq.toml ssb --corner tt,slow,fast --samples 0 --at band=1 --at lsb=0 --at ckswing=0.2 --at ckduty=0.5``, extracted core, other blocks schematic), within the plan's 11 mA and the specification's 12 mA at the typical corner, 9.49 mA at slow and 12.65 mA at fast. The specification gives the supply current at tt only, so the fast figure, which the entry below held under 12 mA, is printed but not judged. In that run band 1 gives 4.08, 3.77 and 3.81 dB of gain, 54.6, 53.0 and 55.8 dB of image suppression and -49.87, -49.95 and -50.05 dBc of counter-IM3 at tt, slow and fast.

Band-1 supply current at fast
   The plan gives band 1 about 0.8 mA. The first second stage, at half the first stage's current (16-unit tails, 5-unit follower sinks and 6-unit clock buffers), added 1.05 mA at tt, 10.69 mA for the whole circuit (``signoff sim signoff/awaiq.toml ssb --corner tt --samples 0 --at band=0,1``). The whole circuit draws 11.45 mA at fast in band 0, and the divider bench added 1.07 mA at fast, so band 1 would have read about 12.5 mA there, against the 12 mA that band 1 is held to at every corner. The second stage's tails now take 6 units, its follower sinks 3 units and each clock buffer 6 units, and 5 of the 9 units of each first-stage follower sink are off in band 1. The first-stage followers then swing about 0.27 V, which steers most of the clock buffer's tail. Band 1 adds 0.43 mA at tt, and the whole circuit draws 10.09, 8.94 and 11.94 mA at tt, slow and fast, 60 uA inside 12 mA at fast.

Second stage's tails at slow
   With the clock's middle 0.55 V below vdd, as at the first stage's clock pair, and 4 um track and hold pairs, the second stage's tails kept 54 mV at slow in band 1 and its clock pairs 99 mV at fast (divider bench, ``meas.headroom``). The track and hold pairs were widened to 6 um, which lifts the track node, and the clock now sits on the clock buffer's gate level, 0.5 V below vdd. The tails keep 101 mV at slow on the divider bench, and the least margin at fast is the first stage's clock pair at 89 mV, as in band 0.

LO edges in band 0
   The selection adds three pairs' drains to each LO output and the clock buffers' inputs to the followers, so the band-0 LO edge went from 95.2, 94.8 and 97.4 ps to 105.0, 108.0 and 103.9 ps at tt, slow and fast, and the LO swing from 0.528, 0.596 and 0.414 V to 0.514, 0.573 and 0.405 V (divider bench). In ngspice on copies of the run at tt, the edge read 102.8 ps without the clock buffers, 101.9 ps without the first stage's crossed pair and 101.6 ps without the second stage's pairs. The second stage's pairs went from 12 um to 8 um (1.9 ps back) and the clock buffer's input from 4 um to 2 um (0.5 ps back). A 50 fF input coupling in place of 200 fF gave 0.6 ps and was not kept. The first stage's crossed pair must match the straight one, or the buffers differ in the lower sideband, and a shorter edge at the same swing needs more tail current. The high level moves from 0.320 V to 0.330 V below vdd at tt, the divider's current is unchanged, and the whole-circuit figures in band 0 move as follows (``signoff sim signoff/awaiq.toml ssb --corner tt,slow,fast --samples 0 --at band=0,1`` and ``signoff sim signoff/awaiq.toml ripple --corner tt,slow,fast --samples 0``, extracted core, other blocks schematic). Each cell gives tt, slow and fast.

   ==========================================  ===========================  ===========================
   Figure                                      Before                       Now
   ==========================================  ===========================  ===========================
   Conversion gain                             1.06, 0.12, 1.26 dB          1.03, 0.18, 1.16 dB
   Image suppression                           89.5, 89.8, 86.2 dB          85.1, 87.6, 84.8 dB
   Counter-IM3 and function margin             -47.62, -47.83, -47.99 dBc   -47.83, -47.89, -48.41 dBc
   Carrier feedthrough                         -66.2, -67.4, -65.5 dBc      -65.7, -66.6, -65.6 dBc
   Function margin, 400 mV clock               47.82, 47.70, 50.08 dB       48.08, 47.84, 50.47 dB
   Image suppression, 400 mV clock             85.8, 83.1, 85.6 dB          83.5, 81.5, 84.4 dB
   Image suppression, 49 % and 51 % duty, tt   40.73 dB                     40.71 dB
   Supply current                              9.664, 8.554, 11.45 mA       9.664, 8.554, 11.45 mA
   Ripple spur                                 -51.60, -47.74, -54.74 dBc   -51.17, -48.17, -53.46 dBc
   ==========================================  ===========================  ===========================

   The ripple spur at slow with 125 and 250 MHz ripple is -43.75 and -40.57 dBc, against -43.35 and -39.97 dBc before (``--at ripfreq=125e6,250e6``). The LO tails now take their gates through the selection switches, and the model bench at tt reads 8.1 %/V of AM against 14.0 %/V, with a model ripple spur of -54.32 dBc against -53.91 dBc (``signoff sim signoff/awaiq.toml model --corner tt --samples 0``).

Scratch copies without the kit's compatibility mode
   ngspice on a copy of a divider run read 89.78 degrees in band 1 at tt, where the run itself read 90.12 degrees, because the copy started without the settings that ``signoff sim`` gives ngspice (``ngbehavior=hsa``). Copies now run with a ``.spiceinit`` holding them, as ``meas.headroom`` writes.

Mode switches in the headroom table
   ``meas.headroom`` counted a device while it carried a tenth of its largest current, so the pass switches and pull-downs of the selections, which carry none, and the devices of a stage that the mode turns off read as missed, down to -276 mV. A device now counts only above 1 uA, and one whose V_DS stays under 20 mV over the window is listed as a closed switch.

Noise and conversion benches in band 1
   The noise bench and the model's conversion bench tied the band pin to vdd, so with the selection in place both ran in band 1 with the first stage's LO pairs off. The noise bench read 6 pA of hold current and -141 dB of held gain. Both now tie band and lsb to vss, and the noise bench holds the LO lines from the first stage's straight tails (``xtailfirst``), which gives the figures of ``doc/noise.md`` again.

Branch
------

CMFB pair in triode at slow
   At slow the PMOS load gate sits 1.33 V below vdd, under the error pair's source, so a pair whose drain fed the load-gate diode was in triode and the output common mode sat 60 mV low. Both pair drains now go to small PMOS diodes, and the sense current is mirrored and pushed into the load gate.

Load current not tracking the quad current
   A load current set only by the CMFB pair, which is fed from ``ibn``, does not follow the quad current, which comes from ``ibp``. Replica devices on the sink gates now set the nominal load current and the pair only trims it. Drain-voltage differences of the replicas still leave the common mode 28 mV low at slow and 11 mV high at fast. With the standard-Vt replicas of the present sinks it is 14 mV low at slow and 15 mV high at fast (``cm_error_state1_mv`` of cmloop).

Transconductor loop pole
   A 50 uA level shifter driving about 2 pF of sink and mirror gates put a pole near 100 MHz against a crossover near 1 GHz. A 1 pF MIM now bypasses the shifter from the input drain to the sink gate, and the shifter current was cut to 30 uA, for 62 degrees. The larger sinks of the offset fix changed both values again (see "Clamping loop with the larger sinks").

Transconductor loop margin lowest at zero input
   The first loop bench broke the loop only at the input extremes, but the margin is lowest with no input (57 degrees at first). The zero-input cases are part of the bench and of its minimum.

Output capacitance
   With 140/0.5 PMOS loads the output carried 446 fF per side. The loads were cut to 70/0.25, giving 405 fF, still 25 fF over the 380 fF budget. The shorter loads have lower output resistance and less headroom at tt with a 400 mV input. That count used the estimated routes. The drawn core gives 480 fF per side (see "Output capacitance above the plan's budget").

CM loop margin
   The CM loop first had 20 degrees of margin because the error pair's diode and tail poles sat near 400 to 500 MHz. The pair was shortened to 0.15 um, the diodes to 0.2 um, and the Miller capacitors raised to 30 fF each, for 61 to 69 degrees.

Two-point AC sweep
   ``ac lin 2`` in ngspice 45 returned one point here, so the gm bench sweeps ``ac dec`` and takes its figures with ``meas``.

Mirror cascode in triode at slow
   The mirror cascodes had their gates on the input, so they were saturated only while the quad's common-source node stayed above V_in - V_T, whatever their width. At slow with a 400 mV input that node averages 0.38 V and falls to 0.25 V at the peak current, while the mirror drain followed the clamped source from 0.12 to 0.47 V. The cascodes read -86 mV of V_DS - V_dsat and the mirrors 43 mV. The mirror current then followed the common-source node, and with it the LO levels and vdd, which gave the ripple spur at slow (see "Ripple spur at slow").

   The cascode gates now sit on a fixed bias, ``cascbias``. A 50 uA copy of the PMOS bias diode feeds a cascode replica at the cascodes' current density and 3.2 kOhm of res_high_po under it. The current tracks 1/R, so the mirror drains sit at 0.16 V at every corner. The cascodes were shortened to 0.25 um for a lower V_dsat. With a 400 mV input at slow the cascodes keep 85 mV and the mirrors 71 mV, and the lowest margin of the branch is 68 mV on the PMOS loads (``python3 -m meas.headroom`` on the run ``signoff sim signoff/awaiq.toml ssb --corner slow --at bbamp=0.4``). With 200 mV the lowest is 85 mV, on the mirrors.

Counter-IM3 with a 400 mV input
   Counter-IM3 at slow with a 400 mV input went from -45.7 to -34.9 dBc, while the rows, with 200 mV, stay at -48.5 dBc or lower at every corner. Two causes add. The larger sink and mirror gates of the offset fix are charged partly through the bypass capacitor from the input device's drain (see "Clamping loop with the larger sinks"), and at 72 % modulation the sink's gate voltage is strongly curved, so the sink current's own third harmonic is -38 dB, against -46 dB in the first circuit. The fixed cascode adds a copy error, because the mirror drain stays at 0.16 V while the sink's drain, the clamped source, swings from 0.13 to 0.47 V and the sink runs about 80 mV from its saturation edge at the negative peak. The copy error's third harmonic is -44 dB. The LO level does not set it, since a 0.1 V higher LO high level gives -34.8 dBc. The harmonics and that case come from the run's deck rerun in ngspice, with the device currents saved or the shared LO load shortened. The gain at slow is 0.36 dB at 400 mV against 0.25 dB at 200 mV, so the input does not compress there.

Transconductor offset
   The first circuit's mismatch run fitted 4.8 mV of offset sigma per channel against the plan's 2 mV. An operating-point estimate over 200 seeds of the transconductor alone at tt (an ngspice deck with the model header that ``signoff sim`` writes) gives 4.7 mV. The lvt sinks give 3.1 mV of it, the mirrors 2.8 mV, the PMOS sources 2.1 mV and the input pair 0.8 mV. A lower gm/I does not fit, because the sink's V_DS is the clamped source, which falls to 0.13 V at slow at the negative input peak, and a higher sink gate takes V_SD from the PMOS source, which keeps 71 mV.

   The sinks and mirrors are now nfet_01v8 at 900/0.45 um (405 um2). The kit gives standard-Vt devices 1.6 times less threshold mismatch than lvt for the same area, at about the same V_dsat and a gate 0.06 V higher at slow. The PMOS sources are 544/1 um and the input devices 284/0.71 um. The estimate is now 2.1 mV (sinks 1.25 mV, mirrors 1.3 mV, sources 1.0 mV, input pair 0.5 mV). The worst carrier of the 16 seeds is -31.2 dBc, from -26.3 dBc (``signoff sim signoff/awaiq.toml ssb --corner tt --samples 16 -j 3``). Sinks of 1000/0.5 um gave 2.0 mV but took counter-IM3 at fast to -43.4 dBc through the clamping loop (-45.3 dBc with a 90 uA shifter and a 6 pF bypass), so the plan's 2 mV is not quite reached.

Clamping loop with the larger sinks
   The sink and mirror gates now carry about 2.5 times the first capacitance. The part of their charging current that comes through the bypass capacitor is taken from the input device's drain, so it adds to the sink current, and it carries the curvature of the sink's gate voltage. With sinks of 800/0.4 um, the 30 uA shifter and the 1 pF bypass, counter-IM3 at fast fell to -43.1 dBc. The shifter now runs at 90 uA and is 240 um wide, so that the follower carries most of the gate current at the same V_GS. A stiffer follower moves the bypass zero above the crossover, so the bypass was raised to 5 pF to keep the margin. With the sinks at 900/0.45 um and 0.5 pF on the common-source nodes, gmloop at tt and counter-IM3 at fast read:

   .. list-table::
      :header-rows: 1

      * - Shifter
        - Bypass
        - Margin at tt
        - Counter-IM3 at fast
      * - 60 uA
        - 4 pF
        - 63.0 deg
        - -45.8 dBc
      * - 90 uA
        - 4 pF
        - 59.6 deg
        - -47.7 dBc
      * - 60 uA
        - 5 pF
        - 64.3 deg
        - -46.4 dBc
      * - 90 uA
        - 5 pF
        - 61.7 deg
        - -47.4 dBc

   The kept circuit gives 61.9, 62.5 and 62.7 degrees at tt, slow and fast. The supply current at tt is 9.28 mA.

   The bypass is now 20 pF, which raises the margin (see "Counter-IM3 in the lower sideband").

Common-source hold capacitors
   With the transconductor linear again, the quad set counter-IM3 at fast. Its switches take their current from a cascode, so the common-source node dips at each LO crossing by an amount that depends on the signal current. A 1 pF MIM from each common-source node to vss holds it through the crossings. Without them (the runs' decks rerun in ngspice) and with them, counter-IM3 goes from -43.6 to -48.5 dBc at fast, from -45.5 to -49.2 dBc at tt and from -47.8 to -50.2 dBc at slow, the gain rises by 0.14 to 0.30 dB, and the ripple spur at slow does not move (-49.4 and -49.3 dBc). On an earlier step of this circuit a 17 % larger LO swing, a 0.05 V higher LO high level and 24 um switches each left counter-IM3 at fast within 0.2 dB.

   These figures are of the upper sideband, where the quads' own LO-phase term cancels part of the transconductor's. The hold is now 0.8 pF and the switches 0.2 um long (see "Counter-IM3 in the lower sideband").

I/Q gain mismatch from the degeneration heads
   A 325 Ohm half at w = 2.85 um has about a third of its value in its contact head, whose mismatch is 3.7 % at that width. R then differed between I and Q by an estimated 1.4 % sigma, and with the sinks already at 900/0.45 um the worst image of the 16 seeds was 32.8 dB. In that seed's deck, rerun in ngspice, the image was 38.2 dB with the transconductors' mismatch suppressed and 35.3 dB with the divider's suppressed. The halves are now 5.73 um wide, the width that the kit's generator draws, and the worst image of the 16 seeds was 36.6 dB on the schematic.

Loop benches without a sign check
   cmloop and gmloop took 180 degrees plus the phase at unity gain without looking at the loop gain at DC, so a reversed sign or a dead operating point could pass. Both now print -1 when the real part of the loop gain at the lowest frequency is not above zero or its magnitude is under 1. A reversed injection sign in either bench and a gm bias pulled to vdd both print -1.

I_B R of the transconductor
   ``startup`` printed the 50 uA reference times 651 Ohm, not the transconductor's I_B R. ``gmloop`` now prints ``ib_r_v``, the PMOS source current at zero input times the degeneration read from its own current at +400 mV. It is 0.467, 0.454 and 0.491 V at tt, slow and fast, and was 0.469, 0.475 and 0.469 V before part of I_B came from the beta multiplier (see "Counter-IM3 budget at fast").

Counter-IM3 budget at fast
   On the extracted core, counter-IM3 was -45.99 dBc at fast against the plan's -46 dBc budget, and -41.85 and -41.78 dBc at the crossings slow_hot and fast_high_rc. Most of it is the transconductor's own third harmonic at the tone, -47.1 dBc at fast (``gm_hd3_dbc_200mv`` of ``signoff sim signoff/awaiq.toml model --corner fast``), which the clamping loop's gain at 25 MHz sets. The drawn core stays as it is, so only the bias currents were changed. The run's deck at fast, rerun in ngspice with one bias changed, gave the sensitivities below.

   .. list-table::
      :header-rows: 1

      * - Change at fast
        - Counter-IM3
      * - None
        - -45.99 dBc
      * - CMFB and level-shifter unit (``ibn_cmi``, ``ibn_cmq``) 1.2, 1.5 and 2 times larger
        - -46.85, -48.09 and -49.71 dBc
      * - I_B 5 % larger
        - -47.28 dBc
      * - Output common mode 40 mV higher and lower
        - -46.18 and -45.85 dBc
      * - About 1.8 pF of MIM on each of the four branch bias lines
        - -45.98 dBc

   At fast_high_rc the unit counts for less (1.5 times, -42.52 dBc) and I_B for more (10 % larger, -44.91 dBc). Both currents add to the supply current, which was already 9.99 mA at tt, so each attempt keeps the current at tt and moves it only at the other corners.

   #. The unit 1.45 times larger, paid for with 3.5 % less I_B, which puts I_B R at the plan's 0.45 V. The rerun decks gave -48.68 dBc at tt and -46.96 dBc at fast with 9.97 mA at tt. The CMFB tail takes the same unit, so its trim current grew with it. The CM loop margin fell to 54.8, 54.0 and 58.7 degrees at tt, slow and fast, and the output common mode sat 40 to 45 mV low (cmloop, deck rerun). Dropped.
   #. The whole unit from ``pbias`` of the beta multiplier, 10 uA at tt. That current rises with temperature and with low resistors, where the loop is weakest. Counter-IM3 was -47.89, -48.50 and -47.77 dBc at tt, slow and fast (``signoff sim signoff/awaiq.toml ssb``). The beta multiplier's current moves about 16 % per volt of vdd, though, so after the 100 us ramp the bias settled 3.05, 4.39 and 2.78 us after vdd passed 90 %, against 0, 0.44 and 0 us before (startup). The CM loop margin at fast fell to 59.7 degrees and the output common mode sat 33 mV low. Dropped.
   #. Half of the unit and a tenth of I_B from the beta multiplier, the rest from the reference, sized so that both are unchanged at tt. At fast the unit is 1.15 times and I_B 1.05 times its former value, at slow 0.89 and 0.96 times. This is kept.

   The figures of the kept change come from the extracted core with ``signoff sim signoff/awaiq.toml BENCH --corner tt,slow,fast --samples 0``. coregm was run with ``signoff/awaiq_branch.toml``, and the headroom on the schematic with ``signoff sim signoff/awaiq.toml ssb --corner slow --schematic --at bbamp=0.2,0.4`` and ``python3 -m meas.headroom RUN --under xbranchi``.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before, tt, slow, fast
        - Now, tt, slow, fast
      * - Counter-IM3 (ssb)
        - -47.83, -49.29, -45.99 dBc
        - -47.83, -48.12, -47.94 dBc
      * - Transconductor third harmonic at 200 mV (model)
        - fast -47.1 dBc
        - -47.1, -47.1, -49.2 dBc
      * - Conversion gain (ssb)
        - 0.98, 0.00, 1.27 dB
        - 0.98, 0.02, 1.18 dB
      * - Image suppression (ssb)
        - 93.9, 96.7, 87.5 dB
        - 93.8, 96.6, 87.8 dB
      * - Ripple spur (ripple)
        - -51.84, -48.06, -54.69 dBc
        - -51.83, -47.81, -54.84 dBc
      * - Supply current at tt (ssb)
        - 9.985 mA
        - 9.987 mA
      * - CM loop margin and output common-mode error (cmloop)
        - 62.7, 59.9, 67.7 deg and 0.9, -14.5, 15.5 mV
        - 62.7, 61.7, 65.2 deg and 1.0, -7.6, 1.2 mV
      * - Clamping loop margin (gmloop, coregm)
        - 61.8, 62.4, 62.6 and 62.7, 62.7, 63.7 deg
        - 61.8, 63.3, 61.5 and 62.7, 63.5, 62.5 deg
      * - Bias loop margin (biasloop)
        - 79.8, 78.8, 79.0 deg
        - 79.8, 78.7, 79.1 deg
      * - Start-up, worse ramp (startup)
        - 0.34, 0.59, 0.21 us
        - 0.34, 0.59, 0.21 us
      * - I_B R (``ib_r_v`` of gmloop)
        - 0.469, 0.475, 0.469 V
        - 0.467, 0.454, 0.491 V
      * - Least V_DS - V_dsat in the branch at slow, 200 and 400 mV
        - 85 and 57 mV
        - 79 and 54 mV

   At the crossings (``signoff sim signoff/crossings/awaiq.toml ssb startup cmloop gmloop biasloop --corner slow_hot,fast_low_supply,slow_low_rc,fast_high_rc --samples 0``) counter-IM3 is -42.34, -46.91, -50.91 and -42.76 dBc, against -41.85, -45.27, -51.39 and -41.78 dBc before. Every loop keeps at least 55.3 degrees there (cmloop at slow_low_rc, 53.8 before), and start-up is unchanged.

   The budget is met at tt, slow and fast, but not at slow_hot and fast_high_rc. Those crossings have the resistors high, so I_B, which tracks 1/R, is at its lowest while the capacitors are at their highest. About 12 % more I_B would be needed there. A flat 12 % costs about 0.7 mA at tt, over the 9.99 mA, and a larger beta share takes I_B R at slow under 0.45 V, which the modulation index does not allow. -42.34 dBc at slow_hot is the best figure.

   These figures are of the upper sideband alone. The lower sideband read 3.5 to 4 dB more, because the quads add a term whose sign depends on the sideband (see "Counter-IM3 in the lower sideband"). With that term cut and a 20 pF bypass the budget is met at every corner in all four modes, and the 12 % more I_B is not needed.

   The four new devices lie ahead of the branches in the netlist, so the 16 mismatch seeds now draw other offsets (see "Mismatch samples moved"). ``signoff sim signoff/awaiq.toml ssb --corner tt --samples 16`` gives -30.61 dBc of carrier at worst (sample 9) and 35.90 dB of image (sample 8). In copies of the decks of samples 1, 4 and 9 with the four devices moved behind the branches, the carrier read -36.97, -33.01 and -37.01 dBc, against -36.97, -32.99 and -37.00 dBc before the change, so the offsets themselves did not move.

Input offset budget
   The plan allows 2 mV of input offset sigma per channel. The estimate used here places 200 copies of the transconductor in one ngspice deck, each fed from ideal bias currents at their tt values, runs it with the kit's mismatch at three seeds, and takes the offset of each copy as its differential mirror current at zero input over its transconductance. The deck uses the model header that ``signoff sim`` writes for tt. Over these 600 draws the present cell reads 2.24 mV. Every variant below was run with the same draws, so the differences are closer than the value itself. By the same means the input pair gives about 0.4 mV, the PMOS sources about 1.1 mV and the sink and mirror pairs the remaining 1.9 mV. Two sets of 100 ssb seeds fit 2.14 mV (before the bias change above) and 2.41 mV (after it, which moved the draws), so one set of 100 seeds pins the sigma only to about 10 %.

   #. I_B R lowered to the plan's 0.45 V (3.5 % less I_B, in the bias only). The estimate fell 2.3 % to 2.19 mV. Counter-IM3 on the extracted core went to -46.91, -47.20 and -47.07 dBc at tt, slow and fast (the ssb decks rerun), and I_B R at slow would fall to about 0.44 V by estimate from its present 0.454 V. Dropped, because a step large enough for 2 mV would take the modulation index at slow well past 0.36.
   #. On the schematic only, PMOS sources of 816/1.5 um (2.25 times the area at the same W/L), with the bias diode and the cascode-bias source also at l = 1.5 um so that the ratio holds. The estimate fell 7.2 % to 2.08 mV. On the schematic 16 seeds fit 2.18 mV against 2.38 mV, with -33.73 dBc of carrier at worst against -32.14 dBc (``signoff sim signoff/awaiq.toml ssb --corner tt --schematic --samples 16``). Counter-IM3 on the schematic was -49.01, -49.33 and -48.93 dBc against -49.07, -49.31 and -49.10 dBc, and gmloop 62.0, 64.1 and 61.6 degrees. Not kept, because the drawn core is not redone now, and 2.08 mV still misses.
   #. On the schematic only, the sources of attempt 2 with sinks and mirrors of 1000/0.5 um. The estimate fell 15 % to 1.91 mV. Counter-IM3 on the schematic was -46.81, -47.25 and -47.04 dBc, about 2.1 dB worse. The extracted core reads about 1.2 dB more counter-IM3 than its schematic at tt and fast, so this would land near -45.6 dBc at tt and miss the counter-IM3 budget. Not kept.

   The sink and mirror pairs set the floor. With ideal PMOS sources the estimate would still read about 1.94 mV, and more sink and mirror area puts more gate capacitance on the clamping loop, which costs counter-IM3 at fast faster than it removes offset. The best figure is the present circuit's, 2.24 mV in the estimate and 2.14 and 2.41 mV in the two 100-seed fits. Larger PMOS sources in the drawn core (attempt 2) are the cheapest step toward 2 mV. The mode circuits put more devices ahead of the branches in the netlist, which moved the draws again, and the 100 seeds of ``make mismatch`` now fit 2.07 mV (``doc/mismatch.md``).

Counter-IM3 in the lower sideband
   With the mode circuits in place, counter-IM3 in the lower sideband read 3.5 to 4 dB above the upper sideband's in both bands, and -39.76 dBc at fast_high_rc in band 0, over the specification's -40 dBc. The figures in the first table column below come from ``signoff sim signoff/awaiq.toml ssb --corner tt,slow,fast --samples 0 --at band=0,1 --at lsb=0,1 --at ckswing=0.2 --at ckduty=0.5`` and the same command on ``signoff/crossings/awaiq.toml`` at slow_hot and fast_high_rc, with the extracted core. The transconductor's own third harmonic is the same in both sidebands. The mirrored current, read at the cascode drains in a rerun of the tt decks, holds -47.25 dB of it at the tone in either sideband.

   The quads add a second term. Each quad turns its signal current into a small shift of its own LO phase, and the cubic part of that shift is a product in quadrature with its LO. The I quad's product then lies in the phase of the Q LO, but unlike the Q quad's own output it does not change sign when the Q LO is inverted for the lower sideband. The Q quad's product, in the I LO's phase, does change sign. So the term adds to the transconductor's third harmonic in one sideband and takes from it in the other. The common-source nodes show the commutation as a ripple at twice the LO (19.3 mV at tt in band 0), whose depth follows the signal current and whose phase is the same for a straight and an inverted Q LO.

   The term was found in ngspice reruns of the tt decks in band 0, in scratch copies whose extracted netlist was edited. In the first two cases an ideal current source stood in for each mirror output as an analysis probe, carrying I_B plus or minus Gm times the input at the bias and Gm that the real mirror gives.

   * With that linear current, counter-IM3 still read -56.54 dBc in the upper and -52.44 dBc in the lower sideband.
   * Counter-IM3 of each run was taken as a phasor relative to the wanted tone, r_u in the upper and r_l in the lower sideband. A distortion of the baseband current gives r_l equal to the conjugate of r_u, so (r_u + r_l*)/2 holds it and (r_u - r_l*)/2 holds the term that depends on the sideband. With the real transconductor they were -45.98 and -56.32 dBc, and with the linear current -63.68 and -54.52 dBc.
   * With the Q baseband held at its common mode and the linear current, the I quad's output held a third-order product 55.3 dB under its fundamental and 77 degrees from it.

   The I quad alone, with the linear current, gave the products below. Driving the switch gates from an ideal copy of the LO lines, so that the quad no longer loads the LO buffer, changed nothing.

   .. list-table::
      :header-rows: 1

      * - Change, I quad alone at tt
        - Third-order product
      * - None
        - -55.3 dB
      * - Switch gates driven by an ideal copy of the LO lines
        - -54.4 dB
      * - Switch drains held at 1.3 V
        - -58.1 dB
      * - LO replaced by an ideal trapezoid with 140 ps edges
        - -60.2 dB
      * - Drains held and trapezoid LO
        - -66.9 dB
      * - Switches 0.18 um long
        - -57.2 dB
      * - Switches 0.25 um long
        - -72.4 dB

   The switch current at each crossing depends on the switch's drain, which carries the output swing, and on the shape of the LO edge, and both act through a common-source node that dips by an amount that follows the current. Longer switches cut the term, as the table shows. The hold capacitance changes the sign of the term: in both sidebands with the linear current, the term read -48.9 dBc with no hold capacitor, of the other sign, then -54.5, -55.1, -56.9 and -59.1 dBc with 1, 2, 5 and 10 pF, while the part of the baseband current rose to -50.1 dBc at 10 pF. The hold capacitors of "Common-source hold capacitors" were sized in the upper sideband alone, where the term hides part of the transconductor's.

   The transconductor's part is set by the clamping loop at the tone. One branch with its LO held, as the model bench sets it up, gives a third harmonic of -46.76 dB at 25 MHz and -65.99 dB at 2.5 MHz at tt, and -41.83 and -74.31 dB at slow_hot (extracted core). On the schematic, at tt, slow_hot and fast_high_rc, the present circuit gives -48.09, -43.17 and -43.06 dB. A shifter of 180 uA gives -51.52, -45.75 and -45.38 dB, sinks and mirrors of 700 um give -50.19, -45.55 and -45.52 dB, and wider input devices or followers move it by less than 0.4 dB. A larger bypass lets the input drain drive the sink and mirror gates at the tone, where the follower's current, curved by the gate charge, otherwise sets part of the sink current. On the extracted core a 15 pF bypass gives -49.08, -45.48 and -45.50 dB, 20 pF gives -49.82, -46.09 and -46.06 dB, and with 15 pF a 120 uA shifter gives no more (-48.80, -45.12 and -45.27 dB). The larger bypass also raises the loop's margin, so it costs neither current nor offset.

   The attempts below were run as reruns of the ssb decks with the extracted netlist edited, in both sidebands. Each figure is the worse sideband.

   #. Switches 0.25 um long, the rest unchanged. The sideband term fell to -66.75 dBc at tt in band 0, but the baseband part rose from -45.98 to -45.61 dBc at tt and from -40.92 to -40.06 dBc at slow_hot, where the upper sideband read -39.87 dBc. Dropped.
   #. Switches 0.25 um long with a 120 uA shifter and an 8 pF bypass. Band 0 read -45.65, -41.05 and -41.47 dBc at tt, slow_hot and fast_high_rc. In band 1 the term came back with the other sign, -39.67 dBc at slow_hot in the upper sideband, and -38.95 dBc with 0.5 pF of hold. Dropped.
   #. Switches 0.15 um long with 0.15 pF of hold, a 120 uA shifter and an 8 pF bypass. The term nearly vanished at tt in band 0 (-66.5 dBc) but took the other sign elsewhere, -44.65 dBc at fast in band 0 and -39.13 dBc at slow_hot in band 1, both in the upper sideband. The hold that cancels the term depends on the band and the corner. Dropped.
   #. The 1 pF hold and 0.15 um switches with a 15 pF bypass and a 120 uA shifter: -42.59 and -42.46 dBc at the hot crossings in band 0, but -45.28 dBc at tt in band 0 and -44.71 dBc in band 1. With 0.2 um switches, -42.83 dBc at the hot crossings and -45.20 dBc at tt in band 1. Not kept.
   #. Switches 0.2 um long, 0.8 pF of hold, a 20 pF bypass and the 90 uA shifter. Kept, with the figures below.

   The switches keep their width, so the LO load grows by a third. The bypass now takes 100 um a side, and the drawn core grew from 53,638 to 83,095 um2 (``signoff run signoff/awaiq_branch.toml --only drc,lvs,pex``, zero DRC errors and an LVS match). The figures below are on the extracted core with the other blocks schematic, from the ssb commands above, ``signoff sim signoff/awaiq.toml ripple cmloop gmloop startup --corner tt,slow,fast --samples 0``, coregm on ``signoff/awaiq_branch.toml``, and the headroom from ``signoff sim signoff/awaiq.toml ssb --corner slow --schematic --at bbamp=0.2,0.4`` with ``python3 -m meas.headroom RUN --under xbranchi``. The earlier column for coregm, cmloop and start-up is the one recorded under "Counter-IM3 budget at fast", the earlier headroom that of ``doc/headroom_slow.md`` and the earlier mismatch figures those of the README.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Before, tt, slow, fast, slow_hot, fast_high_rc
        - Now
      * - Counter-IM3, band 0, upper and lower sideband (ssb)
        - -47.83, -47.89, -48.41, -41.88, -42.56 and -44.12, -44.04, -47.28, -40.04, -39.76 dBc
        - -51.12, -52.27, -47.77, -45.15, -46.07 and -46.81, -46.33, -50.04, -43.78, -43.78 dBc
      * - Counter-IM3, band 1, upper and lower sideband (ssb)
        - -47.00, -47.21, -47.06, -41.00, -42.75 and -43.34, -43.71, -44.87, -40.33, -39.64 dBc
        - -50.36, -51.27, -49.45, -43.50, -46.23 and -46.36, -46.19, -48.44, -45.08, -43.93 dBc
      * - Conversion gain, band 0, upper sideband (ssb)
        - 1.03, 0.18, 1.16, -0.71, -0.76 dB
        - 1.08, 0.17, 1.34, -1.21, -1.07 dB
      * - Conversion gain, band 1, upper sideband (ssb)
        - 3.82, 3.71, 3.26, 2.69, 2.39 dB
        - 4.13, 3.90, 3.79, 2.40, 2.50 dB
      * - Image suppression, worst of both sidebands, band 0 and band 1 (ssb)
        - 85.3, 82.9, 84.9, 81.7, 83.3 and 55.0, 57.1, 55.5, 56.1, 54.5 dB
        - 80.8, 82.2, 84.8, 74.2, 74.8 and 56.6, 57.3, 57.8, 58.8, 55.6 dB
      * - Supply current at tt, band 0 and band 1 (ssb)
        - 9.664 and 10.093 mA
        - 9.662 and 10.091 mA
      * - Ripple spur at 62.5, 125 and 250 MHz, tt, slow, fast (ripple)
        - -51.24, -48.91, -44.80; -48.71, -44.42, -41.25; -51.85, -51.83, -49.59 dBc
        - -51.83, -50.65, -47.56; -49.13, -46.81, -42.72; -51.09, -50.00, -47.96 dBc
      * - Clamping loop margin, tt, slow, fast (gmloop, coregm)
        - 61.8, 63.2, 61.5 and 62.7, 63.5, 62.5 deg
        - 67.7, 68.4, 68.4 and 68.8, 69.5, 69.5 deg
      * - CM loop margin, tt, slow, fast (cmloop)
        - 62.7, 61.7, 65.2 deg
        - 63.1, 61.9, 66.0 deg
      * - Start-up, worse ramp (startup)
        - 0.34, 0.59, 0.21 us
        - 0.34, 0.59, 0.21 us
      * - Least V_DS - V_dsat in the branch at slow, 200 and 400 mV
        - 76 mV (mirrors) and 57 mV (loads), cascodes 117 and 81 mV
        - 76 mV (mirrors) and 55 mV (loads), cascodes 95 and 58 mV
      * - Worst of 16 mismatch seeds at tt, band 0, carrier and image (ssb)
        - -31.38 dBc and 35.37 dB
        - -32.56 dBc (sample 14) and 36.03 dB (sample 13)

   Every corner and mode now meets the plan's budget of -46 dBc at tt, slow and fast and -42 dBc at slow_hot and fast_high_rc, with 0.19 dB to spare at worst (slow, band 1, lower sideband). At the four crossings gmloop keeps at least 68.5 and cmloop at least 55.0 degrees (slow_low_rc) (``signoff sim signoff/crossings/awaiq.toml gmloop cmloop``). The switch's V_gd margin at fast in band 1 fell from 0.074 to 0.065 V. The mirrors, sinks and their order in the netlist did not change, so the mismatch seeds draw the same offsets.

Whole modulator
---------------

Counter-IM3 at slow
   The first whole-circuit run gave -40.2 dBc of counter-IM3 at slow, against -40 dBc. The mirror cascodes were in triode (V_DS - V_dsat of -68 mV) because the quad's common-source node falls to about 0.4 V when the switches need 0.9 V of V_GS. The cascodes were widened from 200 um to 400 um, which gives -55.8 dBc at slow, -49.0 dBc at tt and -47.1 dBc at fast. Wider switches (24 um) were tried first and made it worse (-35.7 dBc). The widening did not take the cascodes out of triode, whose cause was their gate on the input. They now sit on a fixed bias (see "Mirror cascode in triode at slow").

PMOS headroom read from ngspice
   ngspice reports ``vds`` and ``vdsat`` of a pfet_01v8 as positive magnitudes, so the first headroom table showed every PMOS as crushed. ``meas/headroom.py`` takes the margin on magnitudes.

Noise bench with a static clock
   With the clock static (ckp high) and nothing else held, the operating point of the whole modulator put all four LO lines at 1.215 V and every latch node at 1.504 V, so no switch was held. The clock input and the LO buffers are both AC-coupled, so a static clock reaches neither the latch clock pairs nor the buffer pairs, and a divider with a balanced clock rests at its symmetric point. Holding the clock pair gates at the clock's crest (13 uA through each 6 kOhm bias resistor) with a ``.nodeset`` on the latch nodes still gave the symmetric point. ``benches/noise.sp`` now holds the LO lines with DC currents of half each buffer's tail, which gives the levels of a fully switched buffer (1.443 V and 0.987 V at tt), and leaves the divider at its symmetric point, where it makes 0.0011 % of the output noise power (``make noise``, ``doc/noise.md``). ngspice on a copy of the ssb run at tt gives LO crests of 1.479 V and 0.924 V over the window, so the held switches are driven a little less hard than the running ones at their crests.

Mode parameters shadowed by the pin nets
   The first ssb and ripple decks with the mode pins wrote the band and lsb columns of their records from ``.csparam`` vectors named ``band`` and ``lsb``. In a control block ngspice takes a name that is also a node for that node's voltage, so the columns read the pin voltage, 1.8 V at band 1 and a few hundred pV of solver residue at band 0. The measurement refused the records ("neither 0 nor 1", "not constant"), which showed first in the slow wake-up run, whose operating point needed source stepping. The decks now read the parameters as ``bandlevel``, ``lsblevel`` and ``enablelevel``.

Supply current budget
   After the divider's follower sinks were cut, the whole circuit drew 9.76 mA at tt against the plan's 9.7 mA. ngspice on a copy of the ssb run at tt, with a meter in the supply of each block inside the top cell, gave 0.21 mA for the bias, 3.19 mA for the divider and 3.18 mA for each branch. The bias is 0.19 mA under its 0.4 mA, and the branches are 0.13 mA each over their 3.05 mA (transconductor with its quad current, and CMFB), which is the 60 uA that each of the two level shifters gained over its first 30 uA to hold counter-IM3 at fast (see "Clamping loop with the larger sinks"). Three changes were tried, each with ``signoff sim signoff/awaiq.toml ssb --corner tt,slow,fast --samples 0`` and ``signoff sim signoff/crossings/awaiq.toml ssb --corner slow_hot,fast_high_rc --samples 0`` (extracted core).

   #. The divider's follower sinks cut from 15 to 9 units (see "Divider current" under Divider): 9.99 mA to 9.76 mA. Kept.
   #. The transconductor sinks of the bias 2.5 % smaller (48.75 uA on each ibp line at tt, so I_B 2.5 % lower): 9.60 mA, with counter-IM3 at -47.37, -47.58 and -47.74 dBc at tt, slow and fast and -41.66 and -42.12 dBc at slow_hot and fast_high_rc. Dropped, because it gave up 0.7 dB at the hot crossings, which already miss their budget, for 0.1 mA more than was needed.
   #. The same sinks 1.5 % smaller (49.25 uA on each ibp line, I_B 1.5 % lower): 9.66 mA, with counter-IM3 at -47.62, -47.83 and -47.99 dBc and -41.98 and -42.45 dBc at the two crossings. Kept, so the budget is met.

Power-up time step
   The power-up and wake-up runs are the longest of the spec check, 2 us of the whole circuit each, and ran at most 10 ps a step. Each step size was tried with ``signoff sim signoff/awaiq.toml powerup --corner tt --samples 0 --at maxstep=STEP`` (extracted core, other blocks schematic), the power-up case after a 10 ns ramp and the wake-up from the settled power-down state. The reference run of the same deck stays at 10 ps, as in the ssb bench.

   ==================================  ======================  ======================  ==========
   Time step                           Power-up, gain change   Wake-up, gain change    CPU at tt
   ==================================  ======================  ======================  ==========
   10 ps                               -0.0071 dB              -0.0083 dB              336, 327 s
   15 ps                               -0.0136 dB              -0.0148 dB              327, 317 s
   20 ps                               -0.0225 dB              -0.0236 dB              254, 246 s
   40 ps, 10 ps from 1 ns before       -0.0029 dB              -0.0040 dB              300, 346 s
   ==================================  ======================  ======================  ==========

   At 20 ps the gain change moves 0.015 dB from the 10 ps figure, past the 0.01 dB that the figures may move, and 40 ps steps leave the record too sparse for the coherent window. A pulse on a spare node that puts a breakpoint every 10 ps from 1 ns before the window holds the window's figures with coarse steps before it, but ngspice cuts its step to a tenth after each breakpoint, and the window then costs as much as the coarse steps save. The deck therefore runs at 15 ps, the coarsest step tried that keeps both figures within 0.01 dB, for about 3 % less CPU. The image moves between 85.8 and 87.5 dB among these runs, which is the numerical floor at that depth. Most of the CPU goes into the clock's edges every 250 ps, which bound the step whatever its limit. Starting the wake-up from the power-down operating point, instead of a supply ramp and 1 us of power-down, takes it from 494 s to 327 s at tt.

Supply ripple at other frequencies
----------------------------------

The figures of this section come from the extracted core with the other blocks schematic. The bench figures were run with ``signoff sim signoff/awaiq.toml ripple --corner C --samples 0 --at ripfreq=F``. The per-block and per-device figures come from ngspice on copies of those runs' ``run.sp`` and ``cells.spice``, with the model header that ``signoff sim`` writes, in which the named supply pins were moved to a second net held at the corner's clean vdd. In those copies the difference of the two windows at the wanted sideband plus and minus the ripple frequency is also split into its AM and PM parts. Both are given as peak modulation for the ripple's fundamental, which is 12.7 mV on vdd at 250 MHz.

Spur rising with the ripple frequency
   The ripple bench gave the spur below with the design as it stood. It rises by 5 to 6 dB per octave of ripple frequency, and at slow with 250 MHz it missed the specification's -40 dBc, which the plan also asks with 125 and 250 MHz of ripple. At slow the AM part grows from 0.21 % to 0.53 % and 1.29 % at 62.5, 125 and 250 MHz, while the PM part stays between 7.3 and 10.6 mrad.

   .. list-table::
      :header-rows: 1

      * - Ripple
        - tt
        - slow
        - fast
      * - 62.5 MHz
        - -51.60 dBc
        - -47.74 dBc
        - -54.74 dBc
      * - 125 MHz
        - -46.64 dBc
        - -43.35 dBc
        - -50.36 dBc
      * - 250 MHz
        - -42.63 dBc
        - -39.97 dBc
        - -46.59 dBc

Ripple on one block at a time
   At slow, each block's supply pin was rippled in turn with the others on the clean supply. The branches carry most of the AM and the divider most of the PM. A branch rippled alone modulates I and Q differently, so its largest spur lies beside the image (725 MHz at 250 MHz). Both branches together add at the wanted sideband, as they do in the bench.

   .. list-table::
      :header-rows: 1

      * - Supply rippled
        - 62.5 MHz
        - 125 MHz
        - 250 MHz
        - AM and PM at 250 MHz
      * - Every block (the bench)
        - -47.74 dBc
        - -43.35 dBc
        - -39.97 dBc
        - 1.29 %, 10.6 mrad
      * - Divider
        - -53.00 dBc
        - -50.01 dBc
        - -47.77 dBc
        - 0.18 %, 7.7 mrad
      * - I branch
        - -55.70 dBc
        - -49.90 dBc
        - -43.60 dBc
        - 0.79 %, 1.1 mrad
      * - Q branch
        - -56.42 dBc
        - -50.60 dBc
        - -44.47 dBc
        - 0.73 %, 1.5 mrad
      * - Both branches
        - -50.61 dBc
        - -45.01 dBc
        - -41.46 dBc
        - 1.52 %, 2.5 mrad
      * - Bias
        - -67.32 dBc
        - -65.94 dBc
        - -62.56 dBc
        - 0.07 %, 1.0 mrad
      * - Load
        - no vdd pin
        - no vdd pin
        - no vdd pin
        - its resistors and capacitors return to vss

Transconductor's PMOS sources
   With both branches rippled at 250 MHz, groups of devices of the extracted core were moved to the clean supply, each with the extracted capacitance of its vdd terminal. The PMOS sources and their bias diode carry the AM. With the sources alone on the clean supply the ibp line still follows the rippled diode, which leaves part of it.

   .. list-table::
      :header-rows: 1

      * - On the clean supply
        - Spur at 250 MHz, slow
        - AM
      * - Nothing
        - -41.46 dBc
        - 1.52 %
      * - PMOS sources and bias diode
        - -56.06 dBc
        - 0.22 %
      * - PMOS sources
        - -45.46 dBc
        - 0.85 %
      * - Bias diode
        - -41.96 dBc
        - 1.51 %
      * - Level-shifter drains and the sink-gate wiring to vdd
        - -44.40 dBc
        - 1.18 %
      * - PMOS loads
        - -40.70 dBc
        - 1.57 %
      * - CMFB diodes and trim device
        - -41.31 dBc
        - 1.44 %
      * - Cascode-bias source
        - -41.08 dBc
        - 1.68 %
      * - ibp held 1.2917 V below vdd by an ideal source (diagnosis only)
        - -42.32 dBc
        - 1.31 %

   The device currents of the same run show where the modulation forms. At 250 MHz the PMOS source carries 5.0 uA of ripple, the input device 11.6 uA and the mirror output 10.5 uA, which is 1.8 % of its 0.58 mA. The difference current of the two mirror outputs already holds the sidebands. Its upper and lower sidebands lie 40.1 and 44.6 dB under its 25 MHz tone, against -41.46 and -43.32 dBc at the output, so the transconductor's output is modulated and the quad and load add little. The sources' drains sit 0.27 V below vdd at slow and move only 1.5 mV, while the ibp line follows vdd to within 0.55 mV. The supply therefore reaches the input devices' drains through the sources' drain capacitance and output conductance, and through that small source-gate ripple, as a common-mode current. The sinks and mirrors carry it on their shared gates, whose voltage is curved in the signal current, and the product lands on the wanted sideband. The drain coupling is capacitive, which is why the AM rises with the ripple frequency. The sources, their diode and the level shifters are all inside the drawn core.

LO levels and the conversion phase
   With the divider rippled alone at 250 MHz, the PM of 7.7 mrad falls to 0.67 mrad with both LO buffers on the clean supply, and to 0.83 mrad with only their shared load resistors (``xrshared``) on it. In the bench with the ripple's edges moved away from the LO edges, the LO zero crossings move by about 0.1 ps (0.6 mrad at 1 GHz) while the PM stays at 10.6 mrad, so the divider's share is not its timing. The LO levels follow vdd through the shared load, the quad's common-source nodes follow the levels (6.0 mV at 250 MHz in the bench), and the conversion phase follows them. Without the common-source hold capacitors (diagnosis only) the divider's PM is 4.5 mrad, so part of it is the current that charges them at the ripple frequency.

Output common mode following vcm
   ``xcvcm`` tied vcm to vdd above its resistor corner, so the CM reference carried the full ripple (12.0 mV at 250 MHz), and the CM loops passed it on to the outputs. The centre tap then moved 18.3 mV at 250 MHz against 12.7 mV on vdd, and 10.7 mV with only the branches rippled.

Harmonics of the 62.5 MHz square
   The 62.5 MHz figure is set by the fundamental. At slow its sidebands are -47.7 and -49.3 dBc (1087.5 and 962.5 MHz), those of the third harmonic -50.9 and -57.2 dBc (1212.5 and 837.5 MHz) and those of the fifth -53.2 and -54.7 dBc. A purely capacitive path would lift each harmonic by its order and make them equal, and the third lies 3.2 dB under the fundamental.

Ripple edges against the LO
   Every swept ripple frequency puts the square's edges at whole nanoseconds, so they meet the LO at one phase. Moving the ripple's start by 0.125, 0.25, 0.5 and 0.75 ns in copies of the deck gave -39.76, -39.97, -39.97 and -39.97 dBc at slow with 250 MHz, so the figure does not hang on that alignment.

Cure outside the drawn core
   The drawn core stays as it is, so the changes below were first tried as ideal elements in copies of the bench decks at slow. None reaches the plan's -46 dBc at 250 MHz, because the transconductor's AM of about 1.3 % remains.

   .. list-table::
      :header-rows: 1

      * - Ideal change
        - 62.5 MHz
        - 125 MHz
        - 250 MHz
      * - LO buffers' shared load on the clean supply
        - -47.93 dBc
        - -43.39 dBc
        - -40.76 dBc
      * - ibp held 1.2917 V below vdd
        -
        -
        - -39.49 dBc
      * - Both of these
        - -51.88 dBc
        - -46.51 dBc
        - -41.96 dBc
      * - vcm held by an ideal source
        -
        -
        - -40.59 dBc
      * - Divider bias current following vdd (``xdiv`` gate held still above 1 MHz)
        - -39.91 dBc
        - -40.77 dBc
        - -41.63 dBc

   A divider bias current that follows vdd modulates the LO swing against the transconductor's AM, but its share is flat in frequency while the AM rises, so it overcompensates at 62.5 MHz. A current proportional to the ripple injected into the CMFB and shifter unit (``ibn_cmi``, ``ibn_cmq``) moved the figure by 0.5 dB per 50 uS, and a linear extrapolation puts its best at -42.3 dBc with a third of the 10 uA unit rippling. Combining the measured effects of the LO levels, ibp, vcm and that injection linearly gives at best -44.3 dBc at 250 MHz. The plan's -46 dBc at slow with 250 MHz therefore needs a change inside the drawn core, at the PMOS sources and their bias diode.

   Three changes were then made in the cells and run with ``signoff sim signoff/awaiq.toml ssb cmloop gmloop biasloop startup --corner tt,slow,fast --samples 0 -j 2`` and ``signoff sim signoff/awaiq.toml ripple --corner tt,slow,fast --samples 0 --at ripfreq=62.5e6,125e6,250e6 -j 2``.

   #. An 8 pF MIM from each LO buffer's shared node to vss, which holds the LO levels still above about 45 MHz. The spur was -52.35, -46.76 and -43.67 dBc at tt, -47.92, -43.37 and -40.71 dBc at slow and -56.21, -49.00 and -45.52 dBc at fast, for 62.5, 125 and 250 MHz. The capacitor also holds the shared node against the buffer's own switching at 2 GHz, which changes the LO edges. Counter-IM3 rose to -47.25, -47.40 and -47.60 dBc at tt, slow and fast, the gain at fast fell to 1.16 dB, and the switch's Vgd margin at tt fell from 0.190 V to 0.177 V. A 5 % longer shared resistor restored the margin (0.187 V) but left counter-IM3 at -47.26 dBc. Dropped.
   #. A 10 pF MIM from each ibp line to vdd, and ``xcvcm`` returned to vss. The spur was -51.32, -49.28 and -43.51 dBc at tt, -49.07, -45.79 and -40.45 dBc at slow and -52.19, -53.17 and -49.26 dBc at fast. The ibp capacitors hold the sources' gates at the signal's harmonics as well, and counter-IM3 rose by 0.1 dB at every corner (-47.53, -47.73 and -47.89 dBc). The ssb deck at tt with each change alone gave -47.53 dBc with the ibp capacitors and -47.62 dBc with vcm's capacitor moved, and the difference stays in the window from 120 ns of a 160 ns run. The clamping loop's margin fell to 61.3, 62.3 and 61.0 degrees, and start-up after the 10 ns ramp took 0.62, 0.93 and 0.43 us. Dropped, because the ibp capacitors trade counter-IM3 margin and about 10,000 um2 of MIM for 1.9 dB at slow with 125 MHz.
   #. ``xcvcm`` returned to vss alone, so vcm holds still above its resistor corner near 15 MHz and follows vdd below it as before. The centre tap now moves 7.2 mV at slow with 250 MHz. Kept.

   The kept change leaves every ssb figure and start-up after the 10 ns ramp unchanged. The CM loop keeps 62.4, 61.4 and 64.8 degrees at tt, slow and fast, the clamping loop 61.8, 63.2 and 61.5 degrees and the bias loop 79.8, 78.7 and 79.1 degrees. Start-up after the 100 us ramp at slow takes 0.49 us against 0.41 us. The spur moves as below, and its worst corner improves at every frequency. Only at fast with 62.5 MHz does it rise, by 0.9 dB. Image suppression with the 62.5 MHz ripple is 97.7, 98.2 and 97.0 dB at tt, slow and fast.

   .. list-table::
      :header-rows: 1

      * - Ripple
        - tt, before and now
        - slow, before and now
        - fast, before and now
      * - 62.5 MHz
        - -51.60, -52.15 dBc
        - -47.74, -48.82 dBc
        - -54.74, -53.85 dBc
      * - 125 MHz
        - -46.64, -48.35 dBc
        - -43.35, -43.89 dBc
        - -50.36, -55.03 dBc
      * - 250 MHz
        - -42.63, -43.92 dBc
        - -39.97, -40.56 dBc
        - -46.59, -49.53 dBc

   ``make ripplesweep`` (``doc/ripple_frequency.md``) gives -59.81 and -53.33 dBc at 10 MHz and -55.12 and -50.80 dBc at 31.25 MHz at tt and slow. Copies of its slow decks with the former ``xcvcm`` gave -52.66 and -50.17 dBc. At 10 MHz the image suppression with ripple reads 64 to 67 dB, because the lower sideband of the ripple's fifth harmonic falls on the image. The specification's -40 dBc now holds at every corner with 125 and 250 MHz, with 0.56 dB to spare at slow with 250 MHz. The plan's -46 dBc is missed at slow with 125 and 250 MHz (-43.89 and -40.56 dBc) and at tt with 250 MHz (-43.92 dBc). The cure lies in the drawn core, at the PMOS sources and their bias diode (see "Transconductor's PMOS sources").

Thin margins
------------

Ripple spur at slow
   The spur from 20 mV of square ripple was -40.3 dBc at slow, against the plan's -46 dBc budget for all causes. This note first put it on the divider, because rippling the divider's supply alone gave -41.1 dBc. The divider's own delay sensitivity accounts for only about -66 dBc, though. The LO buffers take their levels from vdd, so the ripple reached the quad's common-source node, and the mirror cascodes, in triode with their gates on the input, passed it to the mirror current (see "Mirror cascode in triode at slow"). The four changes tried first (a 0.1 V higher LO high level, 32 um switches, both, and 600 um and 800 um cascodes) moved that node or the cascode width, but left the cascode gate on the input, so they could not cure it. With the cascodes on a fixed bias the spur is -49.3 dBc at slow, -51.6 dBc at tt and -52.6 dBc at fast (``signoff sim signoff/awaiq.toml ripple``). With the divider's followers and the extracted core it was -48.1 dBc at slow, -51.8 dBc at tt and -54.7 dBc at fast, and after the divider and bias currents were lowered it is -47.74, -51.60 and -54.74 dBc (``signoff run signoff/awaiq.toml``). With the CM reference's capacitor returned to vss it is -48.82, -52.15 and -53.85 dBc (``signoff sim signoff/awaiq.toml ripple --corner tt,slow,fast --samples 0``, see "Supply ripple at other frequencies").

Carrier feedthrough with mismatch
   The worst of the 16 mismatch samples gave -26.3 dBc of carrier against -26 dBc. The sink and mirror pairs, at about 16 /V of gm/I, gave most of the offset (see "Transconductor offset"). With standard-Vt sinks and mirrors and larger PMOS sources and input devices the worst sample gives -31.2 dBc. With the divider's followers and the extracted core, the worst of the 16 seeds was -32.99 dBc, and 100 seeds fitted an offset sigma of 2.14 mV per channel. The bias devices added for counter-IM3 moved the draws (see "Counter-IM3 budget at fast"), and the worst of the 16 seeds is now -30.73 dBc (sample 9, ``signoff run signoff/awaiq.toml``). 100 seeds fit 2.38 mV, just over the plan's 2 mV, with -29.24 dBc at worst and no seed past -26 dBc (``make mismatch``, ``doc/mismatch.md``).

Counter-IM3 at fast and at the hot crossings
   On the extracted core, counter-IM3 was -45.99 dBc at fast, 0.01 dB short of the plan's -46 dBc budget, where the schematic of every block gave -47.4 dBc. The extraction adds about 130 fF of wiring and MIM plate coupling to each common-source node, where the schematic has none, and 26 fF to each output. Part of I_B and of the CMFB and shifter unit now comes from the beta multiplier (see "Counter-IM3 budget at fast" under Branch), and with the lower transconductor bias of "Supply current budget" counter-IM3 reads -47.62, -47.83 and -47.99 dBc at tt, slow and fast (``signoff sim signoff/awaiq.toml ssb``). At the crossings slow_hot and fast_high_rc, both at 85 C with the resistors high, it is -41.98 and -42.45 dBc, 2 dB inside the -40 dBc limit and short of the budget (``make crossings``, ``doc/crossings.md``). With the second divide-by-two and the LO selections in place (see "LO edges in band 0" under Divider) it reads -47.83, -47.89 and -48.41 dBc at tt, slow and fast (``signoff sim signoff/awaiq.toml ssb --corner tt,slow,fast``) and -41.88 and -42.56 dBc at slow_hot and fast_high_rc (``make crossings``).

   All of these are upper-sideband figures. The lower sideband and the present figures in all four modes are under "Counter-IM3 in the lower sideband" in the Branch section.

Drawn core
----------

``layout/awaiq_branch.tcl`` draws the core in bands, from the bottom up: the PMOS sources with the bias diode and the cascode-bias source in one n-well, the level shifters beside the input pair, the degeneration halves with the cascode-bias resistor between them, the sink and mirror array in two rows that face their shared gate tracks, the mirror cascodes with their replica, the quad, the loads with the CMFB PMOS in a second n-well, and the CMFB NMOS on top. Nets that cross several bands run on metal3 spines in the side channels, those of the p side on the left and those of the n side on the right. The outputs, the load gate and the two CMFB diode nodes have no spine. They are joined across bands by metal3 straps inside the core, which lie as mirror images about the axis. The bypass, hold and cascode-bias capacitors sit outside the channels beside their bands, and the Miller capacitors sit beside the loads.

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - Sinks and mirrors
     - 2 x 36 units of two fingers, abcd dcba along the lower row and its mirror image along the upper row, a dummy at each row end
   * - PMOS sources
     - abba in units of two fingers, in two halves with a tap column between them, a dummy at each end
   * - Input pair
     - abba in units of two fingers, a dummy at each end
   * - Quad
     - 2 x 2 common centroid across the LO tracks, a dummy at each row end
   * - Degeneration halves
     - side by side about the axis, since only their sum sets the transconductance

``signoff run signoff/awaiq_branch.toml`` passes DRC in KLayout's deck and in Magic's full rules, LVS, the coregm row at every corner and the planted layout fault. The figures below come from the extracted layout, built by ``make layout``. Circuit figures were run with ``signoff sim signoff/awaiq.toml BENCH --corner C --samples 0``, and the schematic figures beside them with the same command on a copy of that configuration that lists gm, quad and cmfb in place of awaiq_branch. ``python3 layout/wiring.py build/layout/awaiq_branch.spice NET ...`` prints the wiring figures, counting every capacitor of the merged netlist toward both of its nets.

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted core
     - Source
   * - Devices
     - 33 MOSFETs, 3 resistors and 7 MIM capacitors, merged from 341 MOSFET fingers of which 12 are dummies
     - ``layout/wiring.py``, and ``build/layout/awaiq_branch.fingers.spice``
   * - Capacitance in the merged netlist
     - 2950 fF
     - ``layout/wiring.py``
   * - Wiring on outp and outn
     - 25.8 fF each
     - ``layout/wiring.py``
   * - Wiring on srcp and srcn
     - 133.3 and 130.0 fF
     - ``layout/wiring.py``
   * - Wiring on the load gate
     - 41.2 fF
     - ``layout/wiring.py``
   * - LO to output coupling
     - 0.52 fF in each of the four pairs
     - ``layout/wiring.py ... --pair lop outp ...``
   * - Output capacitance of one core per side at 1025 MHz, tt
     - 130.7 fF, against 103.8 fF for the schematic core with the same injection in ngspice
     - ``output_core_ff`` of ``signoff sim signoff/awaiq_branch.toml coregm``
   * - Output capacitance per side in all, tt
     - 480 fF (load 206.4 fF, route 12 fF and two cores), against 426 fF with the schematic core
     - ``output_load_ff`` and ``output_core_ff`` of coregm
   * - Area
     - 53638 um2, 187.7 by 285.8 um
     - ``signoff run signoff/awaiq_branch.toml``
   * - CPU time of ssb at tt
     - 7.85 s, against 7.41 s for the schematic
     - ``cpu_s`` of ssb, one run at a time

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Schematic at tt, slow, fast
   * - Conversion gain (ssb)
     - 0.98 dB
     - 0.00 dB
     - 1.27 dB
     - 1.65, 0.70, 1.84 dB
   * - Counter-IM3 (ssb)
     - -47.8 dBc
     - -49.3 dBc
     - -46.0 dBc
     - -49.2, -50.4, -47.4 dBc
   * - Carrier without mismatch (ssb)
     - -67.0 dBc
     - -68.2 dBc
     - -66.3 dBc
     - -87.0, -91.5, -81.9 dBc
   * - Image suppression without mismatch (ssb)
     - 93.9 dB
     - 96.7 dB
     - 87.5 dB
     - 91.6, 96.3, 87.5 dB
   * - Ripple spur (ripple)
     - -51.8 dBc
     - -48.1 dBc
     - -54.7 dBc
     - -52.2, -49.1, -55.1 dBc
   * - CM loop margin (cmloop)
     - 62.7 deg
     - 59.9 deg
     - 67.7 deg
     - 63.4, 61.5, 67.6 deg
   * - Clamping loop margin (coregm)
     - 62.7 deg
     - 62.7 deg
     - 63.7 deg
     - gmloop 61.8, 62.4, 62.6 deg

Every row that ssb, ripple and cmloop print is met at every corner on the extracted core, the clock rows at 400 mV included.

Resistors lost in the flattened cell
   Magic found the two res_high_po bodies but extracted no resistor from the cell that the script had flattened in the same session, so the merged netlist lacked both degeneration halves. The script now reads its own GDS back before extracting, as the checks do.

Latch-up reach of the tap lines
   Magic's full rules (LU.2, LU.3) flagged the middle of the 25 um source and drain strips of the first drawing, which lay more than 15 um from the tap under each band. Every row got a tap line along both edges of its diffusion, tied at the row ends to the band's tap. Together the two lines reach about 26 um of finger, so the 35.5 um input fingers, the 34 um source fingers and the 37 um bias diodes of the present circuit drew 59 LU.2 and 40 LU.3 points. Rows with longer fingers now get a tap column in every gap between their units, and the source array is split at its middle to make one more gap.

Tap line beside the gate contacts
   With the tap line 0.55 um from the gate contact row, the poly contacts came within 0.235 um of the tap's P diffusion (licon.9). The line was moved to 0.65 um.

LO lines shorted in the quad
   The two quad rows face each other across the LO tracks and had their gate stubs at the same x, so the stubs of switchpn and switchnn overlapped and joined lop and lon. The upper row now drops its stubs from the outer fingers and the lower row from the inner ones. A strict mirror image of two crossing lines cannot be drawn, so each LO line instead reaches one switch over a short stub and the other over a long one. Each output strap crosses both LO tracks once, midway between the two short stubs, and each LO line couples 0.52 fF to each output.

Output tracks at different heights
   First-fit slot assignment put the outp and outn tracks of the PMOS band in different slots. The p and n halves of a net now take one slot together wherever their spans leave room, which makes the output routes mirror images.

Outputs and load gate on spines
   In the first drawing the quad sat between the input and small NMOS bands, with the PMOS loads at the top, so the outputs ran on spines in the side channels. The load gate reached spines on both sides, and the Miller capacitors sat outside the channels at the top corners. The extraction put 44.6 fF of wiring on outp, 75.9 fF on the load gate and 75.6 fF on srcp, the ssb gain at tt was -0.10 dB, and the CM loop margin fell from 63 to 54.9 degrees at tt. The quad now sits right under the loads, the CMFB NMOS with the replicas right over them, and the Miller capacitors beside them. The outputs, the load gate and the CMFB diode nodes use straps inside the core, and the output tracks take the slot next to their rows. The CM loop margin is 62.7 degrees at tt, against 63.4 degrees on the schematic.

One device per finger in the checks' extraction
   signoff's own extraction keeps every finger as a device, 341 MOSFETs (12 of them shorted dummies) against 33 in the schematic, and the ssb bench at tt took 60.4 s of CPU with it against 7.85 s with the fingers merged. ``make layout`` therefore writes the netlist that is simulated with parallel fingers merged (``layout/merge_fingers.py``), each merged device carrying its finger count, and keeps every capacitor that Magic writes, 2950 fF in all, equal pair by pair to the checks' extraction. The ssb gain at tt differs by 0.01 dB between the two netlists.

Coupling inside the device strips
   The kit's generator puts local interconnect and metal1 over every source and drain strip, and adjacent strips couple about 0.135 fF per um of finger (Magic's extraction of one 8.75 um load device alone). The wiring figures include this coupling. It gives 9.5 fF of the 12.0 fF between outp and vdd in the loads, about 3 fF between each output and each common-source node in the switches, and 59.8 fF between srcp and the mirror drain in the cascodes, whose strips lie closer now that they are 0.25 um long.

MIM plate coupling in the extraction
   Magic adds a coupling between the plates of each MIM capacitor beside the device, about 0.09 fF per um2 of plate. It puts 220 fF across each 5 pF bypass, 47 fF across each 1 pF hold capacitor and 2.3 fF across each 30 fF Miller capacitor (extractions of the script with those capacitors left out). Without the hold capacitors srcp carries 85.4 fF, of which 59.4 fF lies in the cascode strips, 9.0 fF between the cascode gates and drains, 6.1 fF in the switch strips and about 11 fF in the routing.

Output capacitance above the plan's budget
   The plan budgets 380 fF per side in all. At tt one core adds 130.7 fF per side, so with the load, the route and both branches the outputs carry 480 fF per side. The schematic core gives 426 fF, so the budget is missed before any wiring. The extracted gain at tt is 0.98 dB against 1.65 dB on the schematic, and 1.75 dB when the capacitors on outp and outn are taken out of the core in a copy of the run's deck. Three changes were tried on the 44.6 fF of the first drawing. Straps in place of spines gave 27.8 fF, the output tracks in the slot next to their rows 25.8 fF, and the output straps moved off the quad's source columns 25.9 fF, which was not kept. About 19 fF of the remaining 25.8 fF lies in the device strips and the Miller plate coupling, and the Miller capacitors with their routes add 3.5 fF of it.

Degeneration width
   The kit's high-po generator draws fixed widths, so halves of 5.7 um were drawn 5.73 um wide and extracted as res_high_po_5p73, whose bodies LVS does not compare. At tt one half read 323.1 Ohm with that model against 324.8 Ohm for the schematic's res_high_po at 5.7 um (an operating point in ngspice with the model header that ``signoff sim`` writes). The schematic now gives the halves 5.73 um as well.

Carrier feedthrough with mismatch on the extracted core
   ``signoff sim signoff/awaiq.toml ssb --corner tt --samples 16 -j 4`` gave -32.99 dBc of carrier at worst (sample 4) and 36.66 dB of image suppression (sample 12) on the extracted core before the bias change of "Counter-IM3 budget at fast" moved the draws. The schematic gives -30.24 dBc (sample 10) and 37.50 dB (sample 13). The extracted netlist lists its devices in another order than the schematic and its resistors use another model, so a seed draws other offsets in the two and the samples cannot be compared one by one. The layout's own asymmetry gives -67.0 dBc of carrier and 93.9 dB of image at tt without mismatch, which moves a sample at -33 dBc by at most 0.2 dB. In the first drawing it gave -53.6 dBc.

Model
-----

No top-level module in Icarus Verilog
   The model's parameters have no default, so a parameter that the runner fails to pass stops both compilers. Icarus Verilog then finds no top-level module and stops with "No top level modules, and no -s option", so ``model/simulate.py`` names the top with ``-s awaiq_model_tb``.

Real assignments in always_comb
   Icarus Verilog warns that a real assigned in ``always_comb`` cannot be synthesized. The model uses continuous assignments instead, which both simulators accept without a warning.

Verilator's closing line
   A Verilator binary prints the line of its ``$finish`` even with ``+verilator+quiet``. The testbench brackets its results with ``awaiq_model_tb begin`` and ``awaiq_model_tb end``, and the runner parses only the lines between them, each of which must be a result.

Transconductance from a DC sweep
   The first model bench took GM from the slope of a DC sweep with the LO held, 1.270 mS at tt, and the model's gain came out 0.28 dB below the transistor ssb run. The transconductor's gain rises by 3 % between DC and the 25 MHz tone, so the bench now takes GM from an AC point at 25 MHz (1.312 mS), and the two gains agree to 0.01 dB (``signoff sim signoff/awaiq.toml model --corner tt``, extracted core).

Third-order term of the transconductor
   A DC sweep of the transconductor gives a slight expansion (C3 of +0.074 /V^2 within 400 mV), which would put the counter-IM3 near -62 dBc, 14 dB below what the transistor ssb run shows. At the 25 MHz tone the transconductor's third harmonic is -47 dBc at 200 mV and mostly in quadrature with the fundamental, so it comes from the loop's finite gain at the tone rather than from a static curve. A memoryless cubic cannot hold that, so the bench fits C3 to the change of the fundamental with amplitude at 25 MHz (up to 400 mV), adds the conversion's own third-order term referred to the input, and the counter-IM3 stays a transistor row. The model prints its own counter-IM3 only for comparison.

Supply phase sensitivity
   The model first took PM from the LO edge delay per mV of vdd. At 62.5 MHz of ripple the LO edges move 0.0056 ps/mV at tt, which is 35 mrad/V at the output, while the sidebands of the conversion bench give 280 mrad/V of output phase and 14 %/V of gain. With PM from the LO alone the model put the ripple spur 9 dB below the transistor ripple bench. The phase comes mostly from the branch, not from the LO timing, so PM is now taken from the conversion bench's sidebands, and the LO's share is printed beside it (``lo_pm_mrad_per_v``).

Compression beyond 600 mV
   The transconductor does not compress. Its fundamental rises 0.10 dB at 400 mV and 0.20 dB at 600 mV, then jumps 2.8 dB at 800 mV, where its third harmonic is -16 dBc, so the input P1dB of the model (at least 800 mV, the end of the sweep) describes the cubic and not the transconductor beyond 600 mV.
