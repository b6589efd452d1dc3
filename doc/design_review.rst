Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan and the
locked limits. Each finding below held for the plan, and the plan was corrected before the first circuit.
Findings S1 and S2 came from a second reading of the plan and the specification, without simulation.

The first circuit changed the summing stage's output from a floating class-AB control into a transimpedance
stage (see the design notes). That change was reviewed the same way, by a reviewer who had only the
specification, the plan, the first review and a description of the change, and who worked the cases by
hand and with single-device operating points (findings C1 to C5).

After release 1 the plan for the drawn core and the model was reviewed by one reviewer who had the
specification, the plan, the tool notes, the locked limits and the built project, and who extracted single
kit devices with Magic (findings R11 to R14).

After release 3 the plan for the loopback transmitter and for drawing every leaf was reviewed by one
reviewer who had the specification, the plan, the tool notes, the reference paper and the built lane, and
who worked by hand calculation and one single-device operating point of the kit's nfet_01v8 (findings T1 to
T6). T6 belongs to the drawing of every leaf.

After release 5 the built transmitter was read as a designer would read it at a review (netlists, benches,
layout script, design notes), and loopback cases that no row held were run on the built project (findings
B1 to B6). The plan for power-down, mode changes and the lane macros was then reviewed by one reviewer who
had the specification, the plan, the earlier findings, the tool notes and the built project, and who ran
two short transients of the schematic tx_drv at sf_cold with ideal pulls in place of the planned switches
(findings P1 to P6). P5 belongs to the lane macros, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A +15 mV offset on 100 mV data was modelled as a fixed time shift. In weak inversion the steered
       current follows tanh(Vd/2nUT), so one edge is driven by 35 mV and the other by 65 mV, about
       290 ps of pulse-width change that a time shift misses.
     - serious
     - The model tabulates delay against overdrive, common mode and edge direction at each corner, so an
       offset moves the two edges oppositely, and it adds the flip-flop's setup, hold and clock path.
     - ``model_delay`` row, whose PRBS7 record carries +15 mV of offset at the pins; per-edge figures at
       tt in the design notes
   * - R2
     - The crossover sat on the 0.9 V test point at tt and had about 60 mV of reference range at
       1.62 V and -20 C, where the pmos tail kept under 0.15 V.
     - serious
     - ``vref`` comes from a replica of the pmos tail and pair, so the switch takes the tail as the tail
       runs out of headroom at every corner. The pairs run near weak inversion and the switch's well is
       at its source.
     - DC common-mode sweeps at sf_cold and ss_cold (design notes); ``cm_spread`` row at every corner
   * - R3
     - With 16 um2 pmos pair devices the offset sigma at 0.2 V came to 4.2 to 4.9 mV, so a 30-sample
       estimate would fail the 5 mV limit on 8% to 42% of seed sets.
     - serious
     - Pmos pair of at least 40 um2 (84 um2 as built), regular-threshold folding devices of at least
       64 um2 and 100 um2, 3.5 mV target in each region.
     - ``offset_sigma`` row at 0.2 V and 1.2 V
   * - R4
     - With the switch gate at vdd no pair works at vdd - 0.3 V, so a measure or the model exits non-zero,
       which counts as a crash and not a catch. A fault patched into a drawn block's schematic alone never
       reaches the simulated netlist.
     - serious
     - A missing or reversed edge prints a failing figure and exits 0; the model counts a dead common
       mode as errors; a fault on a drawn block patches the schematic and the layout script together.
     - measure tests for missing and reversed edges; the ``nmos_drains_swapped`` fault, which patches the
       schematic and the layout script of rx_input and is caught by ``prbs7_typical``; the ``vcn_vss``
       fault, which patches rx_sum the same way and is caught by ``model_delay``
   * - R5
     - The termination runs from 84.5 ohm to 115.9 ohm over the corners, so a fixed source amplitude gave
       91.6 to 107.4 mV at the pins.
     - moderate
     - The amplitude is defined at the pins. Each deck measures the divider at its own corner with an
       operating point and sets the source from it.
     - ``swing`` row: the received swing at least 98 mV at every corner
   * - R6
     - A raw file cut at a record boundary still locked on the preamble and reported 0 errors in 84 bits.
     - moderate
     - The checker needs exactly 127 compared bits, and the reader checks the point count and the last
       time against the planned stop.
     - reader test with a raw file written by ngspice and cut at a record boundary
   * - R7
     - An analog configuration with only DRC, LVS and area rows stops with no bench-measured row, and it
       cannot include the models-kind limits.
     - moderate
     - Each drawn leaf gets its own analog configuration with the five corners and the delay row with
       only that leaf drawn; area is a goal.
     - the analog configurations of rx_input and rx_sum, each with DRC, LVS and its delay row
   * - R8
     - The pad network adds 33 ps from the source to the pins. Counting delay from the source would use
       7% to 12% of the model's 15% agreement before any modelling error.
     - minor
     - Every delay is measured from the differential zero crossing at the pins.
     - ``delay`` bench; ``model_delay`` row
   * - R9
     - The planned layout fault (exchanged gates) is one that sign-off plants itself.
     - minor
     - A fault special to this design: the pmos pair's well strapped to vdd, or a dummy's gate left on
       an input.
     - the ``pmos_well_vdd`` fault in the analog configuration of rx_input, caught by its LVS
   * - R10
     - An upper folding source under 113 uA lets its cascode cut off on a 200 mV step in the nmos region;
       the bias needed seven branches; buffer and flip-flop had been given 90 uA.
     - minor
     - Upper folding sources of at least 133 uA (200 uA as built), bias and buffer budgets corrected.
     - ``power`` row
   * - S1
     - A delay deck that finds no valid edge at any common mode prints the window as every delay, so the
       spread is 0 ps and passes.
     - serious
     - Any missing or reversed edge makes the spread the window length, which fails every spread row.
     - measure tests with one edge, all edges missing and all edges reversed
   * - S2
     - PRBS data at 100 mV is never run at the common mode where the crossover makes the lane slowest, so
       data can fail there with every row met.
     - moderate
     - PRBS7 at 100 mV runs at every 0.1 V from 0.3 V up, and at vdd - 0.5 V and vdd - 0.4 V, besides the
       four specified common modes.
     - ``prbs7_cm`` row at every corner
   * - C1
     - The lower cascode gate came from a strongly inverted diode, so the lower folding nodes sat at 0.35 to
       0.45 V at 85 C. At 0.1 V common mode the fast pmos pair then kept 35 to 40 mV across it at fs and
       85 C, lost saturation and about 70% of its transconductance.
     - serious
     - The lower cascode gate is a diode at the cascodes' current density above a 10 uA drop across a
       res_high_po, so the folding nodes sit at 0.15 to 0.20 V and the pair keeps 0.14 V at fs,
       1.62 V, 85 C and 0.1 V.
     - ``prbs7`` and ``delay`` at 0.1 V at every corner; the crossing runs at fs_hot and ff_hot, recorded in
       the design notes
   * - C2
     - The transimpedance stage is a feedback amplifier, and the plan had no stability row. Pins-to-output
       peaking cannot show it, because the input stage's pole hides the inner loop. A hand model gave
       43 to 57 degrees of margin.
     - serious
     - A loop bench injects test currents into the two loop nodes and takes the return ratio of the output
       inverter from the two-node admittance matrix. The stage has a single DC solution and every bias is
       mirrored from ``ibias``, so it needs no start-up row.
     - ``loop_phase_margin`` row, at least 45 degrees at every corner
   * - C3
     - The first cut's delay spread was 227 ps at ss_hot with the nmos region 110 ps slower, which left
       little room for extraction.
     - moderate
     - With the C1 bias the lower sinks run near the edge of saturation in both regions and the spread fell
       to under 110 ps at every corner.
     - ``delay_spread`` and ``cm_spread`` rows
   * - C4
     - The output inverter draws about 100 uA at rest at tt, over the plan's 64 uA for the class-AB output,
       and the power budget was stale.
     - minor
     - Budget revised to about 690 uA at tt; the power row still holds.
     - ``power`` row
   * - C5
     - The offset table gave 1.3 mV and 1.2 mV for the folding devices, where the built currents give
       1.9 mV and 1.5 mV, for 3.1 mV in all.
     - minor
     - Offset table revised from a sensitivity run; the pmos pair was doubled to 84 um2.
     - ``offset_sigma`` row
   * - R11
     - The model's agreement row compared the model with the ±100 mV step at 0.2 V and tt, which is one of
       the lane transients that its delay table came from, so it read near 0% whatever the model did with
       offset, short bits, jitter or the sampler.
     - serious
     - ``model_delay`` is the worst per-edge error over the 200 mV step and every edge of a PRBS7 record at
       100 mV with +15 mV of offset, both run by the model bench itself, and 100% when an edge is missing.
       No table entry is compared with the run that made it.
     - ``model_delay`` row. The tables come from the bench's table run, whose steps go between the levels
       35, 65, 80 and 120 mV after one or two bits at the level before. The comparison is a separate
       ngspice run of the whole lane with the bench clock running: its 200 mV step has levels (100 mV)
       that no table holds, and its record edges follow PRBS7 histories that the table run does not
       contain.
   * - R12
     - A table of symmetric steps cannot give the delay of an offset edge. With +15 mV the lane sees +65 and
       -35 mV, so a falling edge starts from 0.75 of the tail current where the ±35 mV entry starts from
       0.48, and the difference approaches 290 ps against the 95 ps that 15% allows.
     - moderate
     - The front-end delay is tabulated against the level before and after each edge (steps from -a to +b),
       the offset comparison is part of ``model_delay``, and the offset is scaled by the divider.
     - ``model_delay`` row
   * - R13
     - Extraction writes one device per finger, so an extracted bench holds several times the schematic's
       MOSFET instances. A model fault aimed at ``prbs15_model`` would rerun the model bench at five corners
       on a share of the cores and push CI past 30 minutes.
     - serious
     - The model-moving fault is a slip that acts at 0.2 V, aimed at ``model_delay``, which runs at tt
       alone. Each corner's block benches run in as few ngspice runs as possible.
     - CPU time of one extracted PRBS7 transient and of the whole CI run, recorded in the README
   * - R14
     - With nf = 12 in ABBA over BAAB the pmos pair's units have three fingers, so the rows end on ``fpp``
       and ``fpn``. An end dummy there has its drain on a signal net, sign-off's LVS drops only dummies
       whose drain, gate and source are one net, and LVS fails before any fault is planted.
     - moderate
     - Two-finger units (six each, ABBAAB over BAABBA), so every row ends on ``csp``, and every dummy has
       its drain, gate and source on one net.
     - LVS of rx_input; the first LVS of the drawn block is in the design notes
   * - T1
     - Crossing the two gate drives high makes a common-mode dip. The bottom device is a triode resistor,
       so while all four switches conduct the load is bypassed and both outputs fall towards
       V(bottom) + I/2 R(lower switch), near 0.11 V, and a 50 ps overlap dips the common mode by 60 to
       90 mV against the 50 mV ripple row.
     - serious
     - tx_pre turns each gate drive's pull-down on later than the other drive's pull-up, so that the
       drives cross at 1.09 to 1.33 V over the five corners, just above the level at which each upper
       switch carries I/2. Part of each pull-down is driven through a low-threshold follower, so the
       crossing follows the nfet threshold and the supply. The level that the plan proposed (each lower
       switch at I/2, near 0.93 V) gave 61 to 105 mV of ripple, and a simply high crossing 33 to 66 mV.
     - ``tx_ripple`` row at every corner; ``tx_cm_dip`` and ``tx_cm_spike`` recorded at every corner;
       the crossing study in the design notes
   * - T2
     - An operating point cannot catch exchanged error amplifier inputs, because the DC equations keep a
       root at the reference under positive feedback; an operating point through the kit flip-flop leaves
       its latches metastable.
     - serious
     - The ``tx_amp_inputs_swapped`` fault is aimed at ``tx_loop``, whose bench prints a failing phase
       margin unless the return ratio at 1 Hz is real, positive and above 1. ``tx_dc`` drives ``a`` and
       ``ab`` from the bench.
     - the ``tx_amp_inputs_swapped`` fault; ``tx_loop`` row in both modes; the rehearsal in the design
       notes
   * - T3
     - In ``lo`` mode a bottom device sized for 2 mA leaves triode at ff_cold, the plant gain rises about
       20 times and a loop compensated for the full swing keeps about 5 degrees.
     - moderate
     - The bottom device is split into a long part A that stays in triode at 0.5 mA and a part B that
       ``lo`` turns off, with the replica split alike. The loop keeps 60 to 79 degrees in ``lo`` mode on
       the schematic at the five corners.
     - ``tx_loop`` row at every corner in both modes
   * - T4
     - The transmitter had no share of CI's time. An extracted lane costs 47 s of CPU per 0.37 us, so
       start-up records at five corners and the loopback runs would add about an hour.
     - moderate
     - 190 CPU minutes for the whole of ``.ci/run``. One extracted loopback run was timed before the
       benches were fixed (177 s), and the board line became a ladder of ten LC sections, which took
       120 s in the same run. The start-up
       record holds only the ramp, 400 ns of settling and 143 bits, runs with a 50 ps step limit, and
       gives the full-swing loopback row; the loopback bench runs only the ``lo`` mode and the 600 Mb/s
       stretch.
     - CPU time of one extracted loopback run and of the whole of ``.ci/run``, recorded in the README
   * - T5
     - The power row had 1% to 3% of margin, because the pre-driver's switch gate load costs 110 to
       150 uA at 400 Mb/s.
     - minor
     - The pre-driver is budgeted at 150 uA from the switch gate load (96 uA with the flip-flop as built),
       the replica at 1/40, the power row at 4.4 mW with a goal of 4.0 mW.
     - ``tx_power`` row at tt
   * - T6
     - A drawn rx_term extracts as the ``res_high_po_5p73`` model with about 68 ohm of end resistance, so
       LVS fails against the generic model and the termination spans about 78 to 117 ohm.
     - minor
     - rx_term's schematic names the 5p73 model at l = 2.25 um, 100.1 ohm at tt and 84.5 to 116.0 ohm
       over the five corners for the extracted layout, the span that the common-mode budget assumes.
     - LVS of rx_term (``signoff/rx_term.toml``); the ``swing`` row at every corner with every leaf
       extracted (``signoff/onda_rail.toml``)
   * - B1
     - Switching ``lo`` from high to low stopped the transmitter for about 0.5 us. The 120 switched
       fingers' mirror gates (about 6 pF) were parked at vdd and shared that charge with ``vbp`` when
       ``lo`` fell, so the whole source turned off until 12.5 uA brought ``vbp`` back. The tx_modes bench
       on that design (extracted, tt) found the worst bit 85% short of its swing and the common mode at
       64 mV, neither recovered inside the 64 judged bits.
     - serious
     - ``vbx`` is gone: the switched fingers' gates stay on ``vbp`` in both modes, and with ``lo`` high
       their 1.5 mA is steered to vss at their cascode drains, so no bias line moves when ``lo``
       changes. The steering costs 1.5 mA only while ``lo`` is high.
     - ``tx_mode_change`` and ``tx_mode_change_cm`` at every corner
   * - B2
     - No row sampled the mismatch of the swing, which rests on one reference finger and the 5:4 nmos
       mirror that feeds it.
     - moderate
     - Rows over 30 fixed-seed samples in both modes, at most 2% of nominal. The first cut read 3.96 mV
       and 1.00 mV against 4 mV and 1 mV, mostly from the nmos mirror, which is now 16 um2 a finger.
     - ``tx_vod_sigma`` and ``tx_vod_lo_sigma`` at tt
   * - B3
     - The loopback amplitude at the lane's pins follows the lane's termination (84 mV to 114 mV with
       ``lo`` high over the corners), so it cannot stand for the transmitter's swing.
     - moderate
     - The swing at the lane's pins is printed in both modes at every corner, and the transmitter's own
       swing rows stay into an exact 100 ohm.
     - ``loopback_swing`` and ``loopback_swing_lo``, printed
   * - B4
     - The loopback error count says little about the transmitter, because a lane without mismatch
       resolves a few millivolts: in B1's record it counted no error at 6 mV of swing.
     - moderate
     - Wake and mode changes are judged bit by bit at the transmitter's own pins, each bit's swing and
       common mode against its mode's limits.
     - ``tx_wake``, ``tx_wake_cm``, ``tx_mode_change`` and ``tx_mode_change_cm`` at every corner
   * - B5
     - The 2 mA return path's wiring resistance, which a capacitance-only extraction leaves out, lifted
       the full-swing common mode by 4.4 mV to 8.0 mV (ss_cold 220.0 mV against the 230 mV limit).
     - moderate
     - The source rows take vdd at their middle, the vss port sits where the bottom device's return meets
       its riser, and the bottom device's part B is 0.4 um long, so the loop keeps its gain with the
       path's drop. The resistance-extracted run shifts the common mode by at most 1.6 mV (ss_hot).
     - ``make resistance`` (``resistance/tx_drv.toml``), outside CI, recorded in the design notes
   * - B6
     - The README gave its build commands after about 170 lines of results, the design notes kept figures
       that later runs replaced, and the drawing helpers are repeated in the layout scripts.
     - minor
     - The README opens with the IP, its diagram, the build commands and the results, the design notes
       mark each earlier figure as such, and tx_drv.tcl draws one group per proc. The shared helper file
       comes with the lane macros.
     - read at the next review
   * - P1
     - A copy of the power-down switch on ``en`` in rx_buf's first inverter would leave ``mid`` with no
       driver and ``rxo`` set by leakage.
     - serious
     - rx_buf's series pfet has its gate on vss, so rx_buf takes no ``en`` and with ``out`` at vss holds
       ``mid`` high and ``rxo`` low.
     - ``rx_off_level`` at every corner
   * - P2
     - Holding the switched fingers' gates near their operating level cannot turn them off: at sf_cold
       0.15 V above it left 60 mV of swing with ``lo`` high.
     - serious
     - The fingers stay on and their current is steered at the cascode drains (B1).
     - ``tx_mode_change`` at every corner; ``tx_vod_lo`` at the crossing corners
   * - P3
     - A row judged from 100 ns after each change could judge no bit with ``lo`` high when ``lo`` was
       high for only 100 ns, and the wake window overlapped the ``lo`` pulse.
     - serious
     - tx_modes is a record of its own, settled with ``en`` high, with 64 bits judged from 100 ns after
       each change; tx_wake judges only the full swing.
     - ``tx_mode_change``, ``tx_wake``
   * - P4
     - The new records would take CI over its 190 CPU minutes.
     - serious
     - The off currents come from records that end as ``en`` rises (receiver) or from the first 100 ns of
       the wake record (transmitter), the transmitter's records run it alone with the 50 ps step limit,
       the project's stretch rows run by ``make stretch``, and each leaf's own configuration judges a
       short bench. Each new bench was timed before its record was fixed.
     - CPU time of ``.ci/run``, recorded in the README
   * - P5
     - With the lane macros listed in place of the leaves, the model bench and the benches that
       instantiate a leaf would lose their extracted netlists.
     - serious
     - The leaves stay listed with their layouts and the macros are added beside them.
     - the lane macros, not built yet
   * - P6
     - A power-down fault that only drives a pull from the wrong phase cannot fail rx_off_current, since
       with the reference shunted no mirror has current to steer.
     - moderate
     - The fault ``series_pfet_shorted`` straps the output inverter's series pfet, so with ``en`` low the
       inverter's pfet drives ``out`` against its pull-down.
     - the ``series_pfet_shorted`` fault on ``rx_off_current``
