Design notes
============

Each entry is a failure met while the lane was designed, with its cause and the fix. Unless an entry
names a sign-off run, its figures come from schematic transients and DC sweeps in ngspice with the kit's
continuous models, run outside sign-off on scratch decks that use the same source network as the benches
(50 ohm, 2 nH, 0.5 pF per leg). The figures of an entry belong to the design as it stood when the failure
was met; where a later design changed them, the entry says so. The figures of the design as built are in
the README and the datasheet.

Floating class-AB control saturated the summing stage
-----------------------------------------------------

The first cut followed the plan: a folded summing circuit whose right branch holds a floating class-AB
control between the gates of a class-AB output pair. Open loop, nothing bounds those two gate nodes, so a
200 mV step drove both of them to the rails and the cascodes into triode. The delay from the pins to
``rxo`` was 1.85 ns rising and 2.15 ns falling at tt and 0.2 V.

Three repairs were tried and dropped:

* clamp transistors holding each gate node within a window cut the delay to 1.0 to 1.4 ns, with 0.4 ns
  between rise and fall;
* small diode loads on the gate nodes gave 0.75 to 2.2 ns and a worse rise-to-fall difference;
* a diode-connected inverter on the summing node (the output inverter being its copy) gave 0.8 ns and equal
  edges, but its gain from the input to the summing node was about 1, so the mismatch of the two small
  inverters reached the input unattenuated. A sensitivity run put the offset sigma at 10 mV.

The fix closes the summing node into a transimpedance stage: the output inverter (the class-AB output
pair) drives ``out``, and a 10 kohm res_high_po feeds ``out`` back to the summing node. The node rests at
the inverter's own trip point, every node but ``out`` stays within about 0.2 V of its rest point, and the
inverter offsets sit behind a gain of about 10. The delay became 0.53 to 0.55 ns at tt and 0.2 V. The stage
is a feedback amplifier, so it has its own stability row (``loop_phase_margin``).

Nmos region slower than the pmos region
---------------------------------------

With 133 uA upper folding sources the delay spread over the four common modes was 300 to 350 ps at tt,
sf_cold, ss_hot and ff_cold. The nmos pair draws its tail from the upper folding sources, so in the nmos
region the lower folding mirror ran at 73 uA instead of 193 uA and its gate pole, loaded by two 64 um2
sinks, slowed by the square root of that ratio. Raising the upper folding sources to 200 uA (the sinks then
run at 140 uA to 260 uA) brought the spread to 93 to 227 ps over the five corners, for about 120 uA more
supply current.

Offset sigma close to the limit at 0.2 V
----------------------------------------

With 42 um2 pmos pair devices the offset sigma at 0.2 V was 4.1 mV over 80 fixed-seed samples. A
sensitivity run (1 mV on each gate in turn) ranked the pair first, then the lower sinks and the upper
sources. Doubling the pmos pair to 168 um by 0.5 um (84 um2, same w/l) gave 3.7 mV. A larger tail (180 uA)
gave 2.9 mV too but slowed the nmos region by another 100 ps, so it was not kept.

Systematic offset from the buffer threshold
-------------------------------------------

The buffer's first inverter had regular-threshold devices sized for a 0.90 V trip point, while the
summing stage's output rests at the output inverter's trip point (about 0.95 V at tt, and elsewhere at
other corners). The mean offset was -4.5 mV and the rise and fall delays differed by up to 160 ps at
ss_hot. The first buffer inverter is now a copy of the output inverter, and the mean offset over 80
samples is -0.5 mV with a sigma of 2.9 mV.

Upper folding sources short of headroom
---------------------------------------

After the upper cascodes were halved to 20 um, the upper folding nodes rose to 1.60 V at tt, leaving
0.2 V across the 200 uA sources. The cascode gate diode was narrowed from 2.5 um to 1.4 um, which puts
0.22 to 0.26 V across them at ss_cold and 0.26 to 0.32 V at ff_cold over the whole common-mode range.
The lower cascode gate diode was narrowed from 0.7 um to 0.5 um for the same reason, and the lower
folding nodes now sit at 0.28 to 0.33 V.

Pmos pair out of saturation at 0.1 V when hot
---------------------------------------------

The lower cascode gate first came from a strongly inverted diode (nfet_01v8_lvt 0.5/2 um at 10 uA), which
left the lower folding nodes at 0.34 to 0.41 V. At 0.1 V common mode the fast pmos pair then kept only
39 mV from source to drain at fs, 1.62 V and 85 C, and 66 mV at ff, 1.62 V and 85 C. The gate is now a
diode at the cascodes' own current density above the drop of 10 uA in a 14 um res_high_po. DC operating
points of the lane at 0.1 V common mode gave these figures before and after:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair source to drain, before (V)
     - Pair source to drain, after (V)
     - Lower sink drain, after (V)
   * - tt
     - 0.23
     - 0.38
     - 0.18
   * - ss, 1.62 V, -20 C
     - 0.42
     - 0.57
     - 0.15
   * - ss, 1.62 V, 85 C
     - 0.14
     - 0.34
     - 0.20
   * - fs, 1.62 V, 85 C
     - 0.04
     - 0.14
     - 0.19
   * - ff, 1.62 V, 85 C
     - 0.07
     - 0.19
     - 0.17

With the sinks near the edge of saturation the delay in the pmos region rose by about 90 ps at tt and
then matched the nmos region, so the spread over the four common modes in the sign-off run of release 1
(every leaf as its schematic) was 50 to 97 ps.

Crossover window at 1.62 V and -20 C
------------------------------------

A DC common-mode sweep of the lane (10 mV at the pins, 0.1 V steps) at sf_cold and ss_cold shows where
the switch hands the tail to the nmos pair and whether the nmos tail can take it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Switch takes 10% to 90% of the tail
     - Nmos tail share of the switched current
     - Nmos tail drain at mid handover
   * - sf_cold
     - 0.50 V to 0.75 V
     - 83% at 0.5 V, 92% at 0.7 V, 95% above 0.8 V
     - 0.11 V to 0.17 V
   * - ss_cold
     - 0.60 V to 0.80 V
     - 82% at 0.6 V, 89% at 0.7 V, 95% above 0.9 V
     - 0.07 V to 0.18 V

The window is open at both corners, and the total transconductance of the two pairs rises monotonically
from 1.8 mS in the pmos region to 2.6 to 2.8 mS in the nmos region. The cm_sweep bench of the sign-off run
of release 1 (every leaf as its schematic) found delay spreads of 86 ps (sf_cold, slowest at 1.30 V) and
62 ps (ss_cold, slowest at 1.00 V) over 0.1 V to 1.32 V in 50 mV steps.

Crossing corners
----------------

In release 1, before the core was drawn, ``make crossings`` (``signoff run crossings/crossings.toml``) ran the delay
bench, the loop bench and PRBS7 at 0.1 V and vdd - 0.3 V at the five corners that cross the
specification's ranges, on the schematic with estimated wire loads. Every figure met the limits of the
sign-off corners, so no block was changed and no row was added. The delays are the worse of rise and fall
at 0.1 V and vdd - 0.3 V (1.32 V, or 1.68 V at 1.98 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - PRBS7 errors at 0.1 V and vdd - 0.3 V
     - Delay at 0.1 V and vdd - 0.3 V (ps)
     - Delay spread (ps)
     - Loop phase margin (degrees)
   * - fs, 1.62 V, -20 C
     - 0, 0
     - 667, 772
     - 109
     - 81.0, 78.5
   * - fs, 1.62 V, 85 C
     - 0, 0
     - 928, 915
     - 60
     - 94.5, 87.6
   * - ff, 1.62 V, 85 C
     - 0, 0
     - 807, 828
     - 53
     - 94.1, 86.5
   * - ss, 1.62 V, 85 C, low resistors and capacitors
     - 0, 0
     - 907, 904
     - 42
     - 94.3, 86.2
   * - ff, 1.98 V, -20 C, high resistors and capacitors
     - 0, 0
     - 515, 620
     - 117
     - 81.6, 78.8

The largest spread comes with fast devices and high resistors at 1.98 V, where vdd - 0.3 V reaches 1.68 V
and the nmos pair alone carries the tail. The slowest edges come with fast nmos and slow pmos devices when
hot (928 ps at 0.1 V).

Drawing the core
----------------

``layout/rx_input.tcl`` and ``layout/rx_sum.tcl`` place the kit's device generators in Magic and wire them
by hand-written coordinates; ``make layout`` writes ``build/layout/rx_input.gds`` and
``build/layout/rx_sum.gds``. The failures met while drawing them, each found by a run of
``signoff run signoff/rx_input.toml`` or ``signoff run signoff/rx_sum.toml``:

- **Gate-contact pads under the metal1 minimum area.** The first rx_input had the NMOS pair's gate
  contacts on metal1 pads smaller than rule met1.6 allows, and Magic's DRC flagged them. The pads were
  enlarged.
- **Ideal wire capacitors in a drawn schematic.** LVS found the estimated wire loads ``cw1`` to ``cw3`` of
  the schematic as devices with no counterpart in the layout. A drawn block now drops them, since the
  extraction gives its wiring capacitance (254 fF in rx_input, 264 fF in rx_sum, each summed over its
  nets by the pex check).
- **Dummy gates on the well tap.** The PMOS pair's end dummies first took their gates from the well ring.
  LVS matched, but the planted ``pmos_well_vdd`` fault, which moves the well strap to vdd in the layout
  script alone, then also moved the dummies, so that fault changed two things at once. Each dummy's gate
  now goes to its own end strip, which is ``csp``.
- **Junction areas.** The schematic's source areas of the pairs and of the NMOS tail had been estimated
  for odd finger counts; with two-finger units both ends are sources on the shared ``csp`` or ``csn``
  strip, and the schematic's ``ad``, ``as``, ``pd`` and ``ps`` now give the drawn values.
- **Resistor model of the drawn resistors.** Magic extracts the 0.35 um wide res_high_po as
  ``sky130_fd_pr__res_high_po_0p35``, whose sheet resistance is about 10% above the generic model's at the
  same length, so LVS saw different resistors from the schematic's generic ones. The schematic now names
  the 0p35 model, and the lengths are set so that both models give the generic 14 um and 10 um values at
  tt: 12.49 um for ``xrcn`` and 8.96 um for ``xrf``.
- **Folding nodes heavier than needed.** In the first drawn rx_sum the metal1 of every folding sink and
  source strip ran its full height next to the opposite strips and the cascodes. The pex check gave
  27.6 fF on ``fnp``, 15.0 fF on ``fpp`` and 10.2 fF on ``sum``, 289 fF of wiring in all, and the delay row
  of ``signoff/rx_sum.toml`` 91 ps of spread at ss_hot. The cascodes' drain and source strips now carry
  metal1 on opposite ends only, the drain strips of the folding sinks and sources on their lower 40% and
  30% only, and the straps moved down; the same checks give 19.2 fF, 11.4 fF, 7.1 fF and 264 fF, and
  84 ps of spread.

First LVS of rx_input with its dummies
--------------------------------------

The first ``signoff run signoff/rx_input.toml`` with the pairs in two-finger units (ABBAAB over BAABBA for
the PMOS pair, ABBA over BAAB for the NMOS pair), each row with a dummy at both ends, matched uniquely: 18 devices and
13 nets on each side before reduction. All eight dummies (four PMOS on ``csp``, four NMOS on ``csn``) had
drain, gate and source on one net and were dropped, leaving the schematic's 8 devices on 10 ports. Magic
warned eight times that a device was missing one terminal, as many times as there are dummies; the match
was unique all the same. Both faults of the drawn block were then rehearsed once: with ``pmos_well_vdd`` applied, LVS of rx_input failed; with ``nmos_drains_swapped`` applied to the
schematic and the layout script alike, LVS matched and the delay bench at tt found no edge of the right
direction at 1.5 V. In the sign-off run of release 2, with both blocks drawn, ``prbs7_typical`` caught
it with 63 errors at vdd - 0.3 V.

Lane model
----------

The model (``onda_rail/model.py``) and its command bench (``python3 -m onda_rail.model_bench``, the
``model`` bench of ``signoff/onda_rail.toml``) were first run at tt outside sign-off on the netlist that
``signoff sim signoff/onda_rail.toml model --corner tt`` had written (rx_input and rx_sum extracted), then
at each corner through ``signoff sim``.

- **Buffer delay taken as a constant.** The first cut added the mean ``out`` to ``rxo`` delay of the
  table run to every edge. The 200 mV steps of the comparison run then came out 4.7% and 4.1% slow (model
  706 ps and 702 ps against 675 ps and 674 ps at tt, 0.2 V), the worst edges of ``delay_error_pct``.
  rx_buf's delay in the table run ranged from 122 ps to 197 ps with the slope of ``out`` at its trip
  point, and a fit of t0 + k / slope leaves at most 8 ps. The table now holds that slope for every step,
  and the worst edge error fell to 1.9%.
- **Pad network fitted from the lane's edges.** The rehearsal of the ``vcn_vss`` fault stopped the bench
  with an error instead of a figure, because the pad network was fitted only from edges at which the
  lane's output had also switched. The fit now finds the source and pin crossings by itself, and under the
  fault the bench prints ``delay_error_pct = 100`` and 32767 errors at every common mode.
- **Run time.** The first cut of the bench, with 5 ps steps and the table levels 35, 50, 65, 80 and
  120 mV, took 336 s of one core at tt, of which the table run was 208 s. With 10 ps steps (as the prbs7 bench uses) and the levels 35, 65, 80 and
  120 mV the whole bench takes 227 s at tt, of which the table run is 121 s, the common-mode sweep 33 s,
  the flip-flop run 15 s, the noise deck 1 s and the comparison run 57 s. At ss_hot, ss_cold, sf_cold
  and ff_cold, where no comparison runs, it takes 167 s to 180 s.

The offset part of ``delay_error_pct`` at tt and 0.2 V, from the model bench in the sign-off run of
release 3 (its ``compare/edges.csv``, rx_input and rx_sum extracted): with +15 mV at the pins a rising edge steps from -35 mV to
+65 mV and took 542 ps to 558 ps in the transistor run, while a falling edge steps from +65 mV to -35 mV
and took 898 ps to 956 ps, the longer ones one bit after the rising edge. The model was within 0.3% on
every rising edge and within 1.4% on every falling one. A time shift of the crossing, which gives both
edges the 200 mV step's delay (675 ps), would have missed both by about 25%. In the same run the bench
took 204 s of one core at tt and 148 s to 158 s at the other corners.

Noise and transconductance
--------------------------

``benches/noise.sp`` runs ``.noise`` on the whole lane with the sparse solver (ngspice 45 refuses
``.noise`` under KLU) and refers the output noise at ``out``, integrated from 1 kHz to 1 GHz, to the pins
by the pin-to-``out`` gain at 1 kHz. Referring each frequency by its own gain would count noise above
the lane's bandwidth and gives 1117 uV instead of 583 uV at tt and 0.2 V. One run at tt and 0.2 V
(``signoff sim signoff/onda_rail.toml noise --corner tt`` with a listing of each device's share of the
output noise power, extracted core) shows that the res_high_po resistors contribute noise: ``xrcn``
4.5%, ``xrf`` 1.2% and each termination segment 0.03%. The bias lines carry about 40% (the ``vcn``
branch xmb5, xmbcn and xrcn 27.5%, the ``vcp`` branch with its master 12.7%). A bypass capacitor on
``vcn`` and ``vcp`` would remove most of that, and has not been tried.

``benches/gm.sp`` sweeps the common mode with the blocks wired directly and a zero-volt source in each
folding node. At tt the pmos pair alone gives 0.81 mS to 0.83 mS up to 0.8 V, the switch hands the
tail over between about 0.85 V and 1.15 V, and the nmos pair alone gives 1.23 mS to 1.25 mS from 1.2 V
up. At sf_cold the handover lies between about 0.45 V and 0.8 V. The switch keeps the tail current constant, not the transconductance: the nmos pair has about 1.5 times
the pmos pair's gm at the same tail current, so the total varies by 36% to 49% over the corners (one
``signoff sim`` run of the gm bench at each corner). The delay spread rows are met with that variation, so it was left as built.

Transmitter driver
------------------

tx_drv was sized with ``signoff sim`` runs of ``benches/tx_dc.sp`` and ``benches/tx_loop.sp`` on the
schematic at the five corners in both modes, and a scratch supply-ramp deck. The failures met on the way:

- **Source starved at 1.62 V.** Regular-threshold pfet_01v8 source fingers at l = 0.5 um have a threshold
  of 0.94 to 1.08 V, so the cascode gate fell to 0.05 V at ss_cold and the swing was 192 mV. The source
  and cascode fingers are low-threshold devices.
- **Main device and replica apart at the corners.** The kit shifts a device's corner threshold by its
  instance width, so a main device written as one wide instance and its one-finger replica drifted apart:
  the bottom nodes sat at 0.21 V and 0.17 V and the common mode reached 243 mV at sf_cold with ``lo``
  high, and the replica source was 3.8% off. Every matched device is now a one-finger instance repeated
  with ``m``, with the kit's ``mult`` equal to ``m`` so that its mismatch scales as it should.
- **Bottom device saturated with ``lo`` high (T3).** With a quarter of the bottom device at l = 0.15 um
  kept on in ``lo`` mode, it saturated at ff_cold (bottom node 0.357 V against 0.176 V, common mode
  386 mV). The part kept on is long (part A, l = 1.7 um as built) and stays in triode at 0.5 mA.
- **Second pole from a weak gate switch.** A 1 um regular-threshold transmission gate in series with the
  gates of part B left 31 degrees at ss_cold. It is a wider low-threshold gate.
- **Amplifier out of range or too slow.** A five-transistor amplifier could not reach the bottom gate
  voltage, so the amplifier is a folded cascode. Regular-threshold loads collapsed when cold (mirror node
  0.15 V), w16/l8 loads lowered the mirror pole to 53 degrees at ff_cold, and w4/l4 loads ran into
  triode at ss_hot with 8.9 dB of loop gain.
- **Reference cascode in triode.** The swing came out 2.8% to 9% high, and a diode cascode bias gave
  216 mV and 57.4 mV at fs, 85 C. A resistor cascode bias and a two-finger reference cascode bring it
  to -4% to +0.5%.
- **Leak through the off fingers** at fs, 85 C with ``lo`` high: +4.7% of swing while only the cascode
  gates were switched. The mirror gates of those fingers were switched too, which release 6 replaced
  (see "Transmitter mode changes and power-down").
- **Common-mode mismatch.** The first cut had a Vcm sigma of 6.6 mV at full swing and 14.9 mV with
  ``lo`` high (30 samples at tt), so the worst corner with 3 sigma left 170 to 230 mV. A sensitivity run
  (1 mV on each matched group's gate, scaled by the kit's threshold mismatch for its area) put the
  replica's own source fingers first (4.9 mV and 14.2 mV), then the amplifier loads and pair and the
  replica's bottom finger. The source fingers became w3.5/l1.75 (w/l 2, lower gm/Id), the replica keeps
  all four source fingers on in ``lo`` mode (1/10 of the bridge instead of 1/40, 37.5 uA more current in
  that mode), the amplifier pair became w60/l2 and its loads w5/l5. The estimate fell to 3.0 mV and
  3.5 mV and 200 samples gave 2.5 mV and 2.9 mV on that schematic.
- **Loop measured through ``vcmref``.** Taking the return ratio as H / (1 - H) from the closed-loop
  response to ``vcmref`` read 12 to 20 degrees more than a break of the loop in ``lo`` mode (ff_cold
  77.7 against 57.4 degrees), because only the midpoint's path through the amplifier passes the mirror
  pole. ``tx_loop`` now injects test currents at the amplifier input and at the bottom gate and takes the
  return ratio from the two-node admittance matrix. It agreed with a current break at the amplifier
  output within 0.4 degrees at tt, ff_cold, ss_cold and ss_hot in both modes.
- **Start-up with ``lo`` high.** With the switched fingers' mirror gate line (about 6 pF) charged through
  minimum switches, the common mode took 2.38 us to settle at fs, -20 C. A w4 low-threshold nfet in that
  path brought it to 0.96 us; a low-threshold pfet beside it leaked into ``vbp`` and gave 44.1 mV of
  swing at fs, 85 C, so the pfet was regular-threshold. Release 6 removed that gate line.

The ``tx_amp_inputs_swapped`` fault (the amplifier's inputs exchanged) was rehearsed on a copy at tt
before it was committed. ``tx_loop`` printed a phase margin of -180 degrees in both modes (return ratio
-106 dB at 1 Hz, negative). ``tx_dc`` found the loop latched with the bottom device off: a common mode of
1429 mV and no swing. On the first cut of the driver, with the operating point forced to the reference by
``.nodeset`` in a scratch deck, the return ratio at 1 Hz was -59 and the margin still printed -180. In
the sign-off run of release 4 the fault gave -180 degrees at every corner in both modes.

Transmitter pre-driver and the gate-drive crossing
--------------------------------------------------

tx_pre was sized with ``signoff sim`` runs of ``benches/tx_tran.sp`` (PRBS7 at 400 Mb/s into the pad legs
and 100 ohm) on the schematic, first against a stand-in bridge and then against tx_drv.

The crossing level that the plan proposed for T1, where each lower switch carries I/2 at the bottom
node's level, is the wrong target. A single 60 um switch with its drain and source held at the bridge's
resting levels carries I/2 as a lower switch at a gate voltage near 0.93 V, and as an upper switch at
1.06 to 1.13 V. Below the upper switches' level the source node loses its path, flies up and dumps its
charge into the outputs as a spike. The common mode holds best with the crossing at 1.1 to 1.3 V, just
above that level. The ripple of ``tx_tran`` at tt, ss_cold, sf_cold, ss_hot and ff_cold for four output
stages:

.. list-table::
   :header-rows: 1

   * - Output stage
     - Crossing (V)
     - Ripple at the five corners (mV)
   * - plain inverter, 24/3.5 um (simply high)
     - 1.23 to 1.58
     - 65, 33, 54, 66, 64
   * - plain inverter, 24/12 um (each lower switch at I/2)
     - 0.78 to 1.11
     - 76, 104, 62, 105, 61
   * - plain inverter, 20/5 um, tuned at tt
     - 1.06 to 1.40
     - 32, 55, 30, 31, 39
   * - as built, part of the pull-down through a follower
     - 1.09 to 1.33
     - 31, 27, 35, 34, 32

Other failures met:

- **Skew between the two paths.** The path to ``a`` has one more inverter than the path to ``ab``, and
  without cross-coupling the crossing differed by 0.18 V between rising and falling data at tt (1.15 V
  against 1.33 V, 51 mV of ripple). Weak cross-coupled inverter pairs join the paths after the first and
  the second stage.
- **Crossing proportional to the supply.** A plain ratioed output stage crosses at a fixed share of vdd
  (0.64 to 0.70). Tuned at tt it gave 55 mV at ss_cold. Part of each pull-down (6 of 11 um) is driven
  through a low-threshold follower with its gate at vdd, which turns on later at a low supply.
- **Remedies dropped.** Long-channel pull-downs (l = 0.35 and 0.5 um) did not change how the crossing
  moves with vdd. A pull-down gated by the other drive (make before break) held all four switches on and
  gave 79 to 128 mV. A two-diode clamp on the falling drive sat near 1.5 V through body effect and gave
  104 to 127 mV at tt. Driving the whole pull-down through the follower pushed the crossing to 1.57 V at
  ss_cold with 0.6 to 1.5 ns edges. A stronger second stage (4/1.5 um) lowered the crossing by 0.1 V and
  gave 64 mV at ss_cold.

The remaining dip of about 27 mV comes from the driver: the falling output undershoots through its lower
switch while the rising one is limited to the source current. On the schematic of release 4 the
pre-driver and flip-flop drew 96 uA at tt at 400 Mb/s against the 150 uA budgeted.

Loopback and start-up benches
-----------------------------

The first extracted loopback run (``benches/loopback.sp`` at ss_cold with ``lo`` high, rx_input and
rx_sum extracted, a first cut of the transmitter, run alone with ``ngspice -b``) took 177 s of one core,
over three times the 47 s of the lane's own PRBS7 transient. The 0.3 ns board line, written as a lossless
``tline``, held the time step down (112,000 time points against 41,000 with the line shorted, which took
81 s). An ``ltra`` line with no loss gave the lane's pins within 1 mV of the ``tline`` run in 86 s, and a
ladder of ten LC sections within 10 mV in 120 s, so the benches were first fixed with the ``ltra`` line.

Runs with a line element then stopped now and then with a timestep too small, ngspice naming the data
source's or a clock source's branch: start-up runs at ss_cold and sf_cold after the supply ramp, and in
the first clean-clone run of ``.ci/run`` the 600 Mb/s loopback run at tt with ``lo`` low. Four changes
made on the way did not cure it: the transmitter's clock moved to 0.4 bit after the data edge (it fell on
a data edge before), the data source behind 50 ohm, and the start-up bench's bias currents written as
ramps instead of 10 uA times min(1, v(vdd)/vdd), and gear integration, which went through in a plain
ngspice run but not with sign-off's ngspice settings; the ramps stay because they have no kink. With the
same deck and sign-off's ngspice settings, the run with the line shorted went through, as did the
``tline`` line (177 s) and a ladder of ten LC sections (62 s). The ladder's cutoff is 10.6 GHz, far above
the 100 ps edges; it gave the lane's pins within 10 mV of the ``tline`` run at ss_cold and 400 Mb/s, and
its pin crossings within 8 ps at tt and 600 Mb/s. The fixture's loopback leg is that ladder.

The start-up record is 1.77 us long and runs with a 50 ps step limit against 10 ps elsewhere. In the
extracted loopback run at ss_cold (``ltra`` line), 20 ps moved the pin crossings by up to 5 ps in 53 s of
CPU, 40 ps moved them by 12 ps in 34 s and 50 ps moved dout by 17 ps in 34 s, against 86 s at 10 ps.

The start-up allowance was first 200 ns after the ramp. The common mode settled within 10 mV 245 ns after
the ramp at ss_cold in a run with a first cut of the pre-driver, so the allowance is 400 ns
(``LEAD_BITS`` in the stimulus). In the sign-off run of release 4 the slowest corner settled 315 ns
after the ramp (ss_hot).

The lane's clock in the loopback benches is the transmitter's bench clock delayed by a fixed time. In
release 4, with the transmitter and the kit's cells as schematics, ``rxo`` changed 1.58 to 1.63 ns after
the transmitter's clock edge at 400 Mb/s and 1.56 to 1.66 ns at 600 Mb/s, so the delay was 0.36 ns and
0.78 ns, about half a bit from those edges. Release 5 chose it again on the extracted netlists (below).

Transmitter at the crossing corners
-----------------------------------

In release 4, with the transmitter built, ``make crossings`` (``signoff run crossings/crossings.toml``, every leaf as
its schematic) ran ``tx_dc`` and the loopback bench in both modes at the five crossing corners, beside the
lane's rows. The lane gave no PRBS7 error, at most 87 ps of delay spread (ff, 1.98 V, -20 C, high
resistors) and 84 to 101 degrees of loop margin, against 117 ps and 79 to 95 degrees in the run made
before the core was drawn and its schematics followed the layout. Every row held, so no block was
changed and no row was added.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing, ``lo`` low and high (mV)
     - Common mode, ``lo`` low and high (mV)
     - Loopback errors, both modes
     - Swing at the lane's pins, both modes (mV)
   * - fs, 1.62 V, -20 C
     - 198.9, 49.8
     - 200.5, 200.7
     - 0, 0
     - 392, 98
   * - fs, 1.62 V, 85 C
     - 199.5, 50.0
     - 196.5, 200.5
     - 0, 0
     - 408, 102
   * - ff, 1.62 V, 85 C
     - 199.2, 49.9
     - 199.8, 200.6
     - 0, 0
     - 408, 102
   * - ss, 1.62 V, 85 C, low resistors and capacitors
     - 197.6, 49.5
     - 210.7, 203.7
     - 0, 0
     - 349, 87
   * - ff, 1.98 V, -20 C, high resistors and capacitors
     - 200.1, 50.0
     - 185.1, 196.2
     - 0, 0
     - 445, 112

The common mode into the bench's ideal 100 ohm follows the resistor corner of the replica's load, as at
the sign-off corners; the loop's phase margin at these corners, from ``tx_loop`` runs while the driver was
sized, was 65 to 88 degrees.


Drawing every leaf
------------------

``layout/rx_term.tcl``, ``layout/rx_buf.tcl``, ``layout/tx_pre.tcl`` and ``layout/tx_drv.tcl`` draw the
remaining leaves in the style of the core. Each was brought to an LVS match and zero DRC errors with
``signoff run signoff/CELL.toml --only drawn,drc,lvs,pex,goals`` before its row was run. The failures
met on the way:

- **Termination model.** Magic extracts the 5.73 um wide res_high_po as
  ``sky130_fd_pr__res_high_po_5p73``, whose end resistance is about 68 ohm, so LVS did not match the
  generic model of the schematic. The schematic names the 5p73 model, and 2.25 um per segment gives
  100.1 ohm at tt. An operating point of the extracted rx_term at the five corners gives 84.5 ohm
  (ss_cold), 98.6 ohm (sf_cold), 116.0 ohm (ss_hot) and 84.9 ohm (ff_cold), the span that the swing row
  and the transmitter's common-mode budget already assume.
- **ibias shorted to the substrate net in tx_drv.** The first LVS reported ``ibias`` and ``vss`` as one
  net. The metal2 ``ibias`` line ran through a via2 of the ``vg`` riser, and the metal4 wire from the
  compensation capacitor's top plate crossed the strip that the kit's generator draws to bring the
  bottom plate (vss) up to metal4, so ``ibias``, ``vg`` and ``vss`` were joined. The line moved down
  0.5 um, and the top-plate wire leaves the capacitor on its far side.
- **Further opens and shorts in tx_drv.** The ``rbot`` riser's vias sat on the bottom device's ``bot``
  straps, the ``lo`` inverter's pfet drain missed the ``lob`` line by 0.5 um, the end dummies of the
  folding sinks had one strip floating and the sinks' tap bands reached vss only through the substrate.
  Each was redrawn, and the tap bands have a metal1 strap to the vss band.
- **Unused finger in the bottom device's row.** The row of part B has one finger beside the replica's
  ``xmrbb`` that shares its drain, so it can never have drain, gate and source on one net and LVS keeps
  it. The schematic lists it as ``xmrbz``, held off with its gate at vss.
- **tx_drv over its area goal.** The driver drawn in release 5 covered 8569 um2 against a goal of 3000 um2, after a
  first drawing of 9025 um2 that was compacted without changing a device. The gate area alone is about
  2040 um2 (the 164 source fingers 1011 um2, the cascodes 232 um2, the bottom devices and their replica
  274 um2, the amplifier's pair 240 um2), and the 400 um2 compensation capacitor already sits over the
  source array in metal3 and metal4. Diffusion, contact rows and the wide 2 mA straps put the smallest
  floor plan at these sizes near 5000 um2, so the goal stays open in ``signoff/pending``.
- **Wide straps for the 2 mA paths.** The kit's rule ``DCCURRENTDENSITY AVERAGE`` (at a junction
  temperature of 90 C) allows 2.8 mA/um in metal1 and metal2 and 6.8 mA/um in metal3 and metal4. The
  bridge straps are 3.4 um of metal2 (9.5 mA), the output joins 1.6 um of metal3, the top and bottom
  risers and the vdd and vss rails 1.0 um to 1.2 um of metal3, each labelled with its rule in the script.

The kit's flip-flops, clock buffer and load inverter are drawn by the kit. With ``parasitics = "c"`` and the
kit's netlist as their schematic, sign-off extracts the kit's own layout of each and matches it by LVS
before the benches run, so every cell in the lane configuration is simulated from an extracted layout.

In release 5, with every leaf and the kit's cells extracted, the full-swing loopback at ss_hot gave 8 errors in the
start-up record and the ``lo`` loopback 16 errors. ``rxo`` changed 2.21 to 2.33 ns after the lane's clock
edge and the next edge came at 2.5 ns, so the flip-flop's setup time was not met. The lane's clock phase
had been put half a bit from ``rxo`` at tt on netlists with the transmitter and the flip-flops as
schematics; extraction moved ``rxo`` at tt 0.3 ns later (1.88 to 2.00 ns after the transmitter's clock
edge at 400 Mb/s, against 1.58 to 1.63 ns before). A run with the kit's cells as schematics, and one
with rx_term and rx_buf as schematics, each gave 0 errors, so no one leaf caused it. The phase was chosen
again at tt by the same rule on the fully extracted netlists: 0.69 ns at 400 Mb/s and 1.1 ns at
600 Mb/s, in place of 0.36 ns and 0.78 ns. ``rxo`` does not depend on the lane's clock, so the start-up
records made with the old phase place it at least 0.50 ns before the new clock edge at ss_hot and at
least 0.85 ns after it at ff_cold (400 Mb/s). At 600 Mb/s the corners' spread of the loop delay (1.2 ns) is most of a
bit, so the phase chosen at tt gives 33 errors at ss_hot with ``lo`` low; that stretch row runs at tt
alone.

The first clean-clone run of release 5 with every leaf extracted missed ``tx_ripple`` at ss_cold with 53.9 mV (limit
50 mV). Runs of ``tx_tran`` at ss_cold with one leaf at a time as its schematic gave 51.7 mV with tx_drv
as schematic, 54.3 mV with the kit's cells as schematics and 27.7 mV with tx_pre as schematic, so the
drawn pre-driver caused it. Its wiring slowed the drives to 121 ps and 130 ps (20% to 80%, against
108 ps and 114 ps), and the path to ``a``, which has one more inverter, fell behind: ``a`` and ``ab``
crossed at 1.04 to 1.08 V when ``a`` rose and 1.14 V when it fell, below the level where both upper
switches still carry the source current. On the extracted netlist, twice the width in the second
stage's cross-coupled pair (0.84 um) gave 23.9 mV, twice the width in the first stage's pair 33.3 mV,
both 20.2 mV, and a stronger input inverter 40.9 mV. The second-stage pair is now 0.84 um in the
schematic and the layout script, and in release 5 ``tx_tran`` gave 23 to 37 mV of ripple over the five
corners (worst sf_cold) and 3.996 mW at tt.

The same run failed the planted fault ``tx_amp_inputs_swapped``: it patched only the schematic, so LVS of
the drawn tx_drv no longer matched, the extracted nets kept their layout names and ``tx_loop`` found no
``sense`` node to drive. The patch now exchanges the pair's gate connections in the layout script as
well, and the fault rebuilds tx_drv's layout, so LVS matches and ``tx_loop`` reads -180 degrees.

Receiver power-down
-------------------

With ``en`` low every bias line of rx_sum is parked at its off rail. A minimum inverter makes ``enb``
from ``en``. ``xmsi`` takes the bench's 10 uA from ``ibias`` to vss at about 20 mV, so no nmos mirror
conducts, minimum pfets pull ``vbp``, ``vcp`` and ``vref`` to vdd, and a minimum nfet pulls ``vcn`` to
vss. Nothing fights these pulls once the reference is shunted, so they need no width. The class-AB output
stage would rest at its trip point with about 100 uA, so a series pfet in its upper leg opens, and ``sum``
and ``out`` are both pulled to vss, which leaves the 10 kohm feedback resistor with no current. rx_buf's
first inverter has the same series pfet with its gate on vss, so it stays a copy of the output stage,
needs no ``en``, and with its input at vss holds ``mid`` high and ``rxo`` low.

- **Series pfet of the output stage.** Degenerating the output pfet lowers the stage's trip point and
  slows the edge that ``out`` drives upwards. At 16 um a DC sweep of the inverter moved the trip point by
  3 to 11 mV over the corners (ff_cold worst), and the delay bench at tt on the schematic was 10 to 12 ps
  slower on the edge that the pfet drives. At 32 um the shift is 2.5 to 5.8 mV and rx_buf's copy moves
  with it, so no offset results; the 200 mV step is 6 to 7 ps slower at tt and 11 to 14 ps slower at
  ss_hot with every leaf extracted. The low-threshold pfet cannot serve there, because the kit's model
  has no bin below 0.35 um.
- **Clock of a disabled lane.** A 400 MHz clock running into a disabled lane would cost the flip-flop
  several microamps, so the chip stops a disabled lane's clock, as it holds the transmitter's ``din`` and
  ``clk`` static, and the wake bench starts the clock as ``en`` rises.
- **Drawing the switches.** The kit's generator spaces multi-finger devices of minimum length at
  0.48 um, not l + 0.29 um, and alternates their gate contacts between the two sides, so the scripts use
  that pitch and join the series pfet's two gate rows around its end. The first DRC run of the redrawn
  rx_sum found a tap band over the guard ring's contacts, a via pad 0.115 um from the ``ibias`` shunt's
  strip, the ``en`` strap 0.13 um from the inverter's strips and a metal2 notch at the ``sum`` strap; each
  was redrawn. rx_buf's n-tap band moved up to clear the series pfet's upper gate row, which took the cell
  from 47 um2 to 97 um2 against its 100 um2 goal.
- **Off rows and the planted fault.** A planted fault reruns its row at every corner of the row, and the
  whole wake record takes about 70 s of CPU against 5 s for a copy that ends as ``en`` rises, so
  ``rx_off_current`` and ``rx_off_level`` run that short copy (the bench's ``wake = 0``). With the
  ``series_pfet_shorted`` fault (the series pfet's drain strapped to its source in the schematic and the
  layout script) the lane still works with ``en`` high (0 errors and a 152 ns wake at tt), while with
  ``en`` low the output pfet drives ``out`` from vdd against its pull-down: 296.6 uA at tt and 0.1 V when
  it was rehearsed by hand, and 182 to 447 uA over the corners in the sign-off run.

Transmitter mode changes and power-down
---------------------------------------

In release 5, ``lo`` turned the 120 switched source fingers off by parking their mirror gate line (about
6 pF) at vdd, and when ``lo`` fell that charge went to ``vbp``. The mode-change bench on that design
(every leaf extracted) found, after ``lo`` fell, the swing down to 3 to 5 mV and the common mode to 5 to
7 mV, and neither back inside the 64 judged bits at tt or ss_hot (worst bit 85% to 86% short of its swing,
common mode 42 to 64 mV). Raising ``lo`` threw the common mode to 960 mV at tt for about 30 ns.

The switched fingers' gates now stay on ``vbp`` in both modes, and their current is steered instead: with
``lo`` high ``xmsd`` takes the 1.5 mA to vss at the switched cascodes' drains (``topb``), and at full swing
``xmst`` joins ``topb`` to ``top``. Turning the fingers off at their cascodes was not chosen, for two
reasons. The switched cascode gate line (about 1.4 pF) would swing between vdd and ``vcp``, which is held
only by 12.5 uA through the 20 kohm ``xrc``, and the switched source fingers would leave saturation with
``lo`` high and draw charge from ``vbp`` when ``lo`` falls, which is the same failure on a smaller scale.
Steering keeps every bias line at its level and costs 1.5 mA only while ``lo`` is high, nothing at full
swing. With ``lo`` high at fs, 1.62 V and 85 C the swing is 49.88 mV, since no off device leaks.

With ``en`` low, ``xmoi`` takes the 10 uA reference to vss, ``xmov`` pulls ``vbp`` to vdd and ``xmog``
pulls ``vg`` to vss. ``vcp`` follows ``vbp`` through ``xrc``, ``vcn`` falls through its diode, and ``vgx``
and ``vgl`` follow through their gate switches or pulls, so the source is off and the bottom device is off,
and both pins are high-impedance at DC.

- **Return path with wire resistance (B5).** With resistance extracted, the first redraw read only
  191.4 mV of swing at tt. The source rows took vdd from one end through 0.6 um of metal2, about 5 mV of
  drop at the far end; vdd now enters at the middle, with each strap doubled in metal3 (193.6 mV). The
  rest came from the vss port, which sat on the riser 4.7 um above the substrate band behind one via
  stack: the 2 mA return raised the nmos bias's vss by 10 to 12 mV, with 1.7 mV between ``xmb0`` and
  ``xmb1``, so the reference fell 2.5% and the folding sinks rose 10.6%. The port now sits on the band
  beside a triple via stack with a metal2 overlay (199.2 mV). At ss_hot the full-swing common mode still
  moved +4.3 mV: the lower path carries about 15 mV of wiring and contact drop at tt (7.2 mV in ``outn``,
  8.3 mV in ``bot``), and ``vg`` had to rise from 0.97 V to 1.23 V, where the loop gain had fallen.
  Part B of the bottom device at l = 0.4 um (w/l 16) brings ``vg`` to 1.08 V and the shift to +1.6 mV.
- **Swing mismatch (B2).** The first cut of the swing rows gave a sigma of 3.96 mV and 1.00 mV against
  4 mV and 1 mV. A larger reference finger alone gave 3.45 mV, so the 5:4 nmos mirror was the main part;
  ``xmb0`` and ``xmb1`` are w4 l4, with the amplifier's folding sinks at w19.6 to keep 13.5 uA. Source
  fingers of a quarter the area, with a 2 by 2 series-parallel reference, read 218.5 mV of swing (+9.7%),
  so the fingers kept their length.

Wake and mode-change benches
----------------------------

``tx_wake`` runs the transmitter alone into the pad legs and 100 ohm, as ``tx_tran`` does. ``en`` is low
for the first 100 ns with ``din`` and ``clk`` static, then rises at 100 ns, when PRBS7 at 400 Mb/s starts,
and the 64 bits from 1 us after ``en`` rises are judged at the transmitter's own pins. ``tx_modes`` starts
from the operating point with ``en`` high; ``lo`` rises after 16 bits and falls 106 bits later, and 64
bits are judged from 100 ns after each change against that mode's swing. The 10 uA references are on
supplies of their own in both wake benches, so the off currents leave them out. Both transmitter records
use the 50 ps step limit.

A bit's swing is the mean of v(outp) - v(outn) over the middle half of the bit, from a quarter to three
quarters of a bit after its zero crossing, so it reads as the driven level that ``tx_dc`` gives, and its
common mode is the mean over the whole bit, as in ``tx_startup``. The bits lie on the data's grid shifted
by the mean of the zero crossings in the judged bits. The wake and mode-change times run from the change
to the first bit from which every later judged bit holds both limits.

- **tx_tran's rows from the mode-change record.** The 127 bits of ``tx_tran`` were run inside the
  mode-change record at its 50 ps step to see whether ``tx_tran``'s own runs could go. At tt the edge read
  85.5 ps against 75.7 ps at the 10 ps step, and at ss_hot the ripple read 27.8 mV against 30.4 mV and the
  dip 25.3 mV against 27.9 mV, because the coarser step puts about 2 time points on each edge against 12.
  The ripple row would be eased, so ``tx_tran`` keeps its own record at the 10 ps step.

CI time
-------

Release 6 added the wake and mode-change records and the fourth fault, and the clean-clone ``.ci/run``
went from 174 CPU minutes to 244, then to 302 in a later run of the same benches on a busier machine,
against the 190 that keep CI inside 120 minutes on 2 cores. The start-up records cost most. At tt one
took 821 s of one core run alone, the five of them took about 113 CPU minutes by file times in the
302-minute run, and in another run the one at ff_cold passed sign-off's 30 minutes a run and stopped
the check.

- **Spinning BLAS threads.** Each post script and test imported numpy, whose OpenBLAS starts a thread
  per core that spins. The test suite took 138 s of CPU against 59 s with one thread, and a post script
  1.1 s against 0.3 s. The Makefile now sets ``OPENBLAS_NUM_THREADS`` to 1.
- **Start-up time-out.** The start-up bench has 90 minutes a run, since a record that takes 12 to 15
  minutes on a quiet machine took over 30 on a busy one.
- **Step-limit trials.** Decks from the sign-off run were run again alone, one core each, with a coarser
  step limit, against their own sign-off figures. ``delay`` at 20 ps in place of 5 ps took 11 s against
  38 s, and moved the edges by up to 0.6 ps at tt and 3.4 ps at ss_hot, where the spread fell from 86.7 ps
  to 84.5 ps. ``duty`` at 20 ps took 15 s against 29 s, at 51.33% against 51.32%. ``cm_sweep`` at 20 ps
  took 87 s against 145 s, and its spread moved from 65.4 ps to 66.8 ps at tt and from 87.9 ps to
  86.6 ps at ss_hot. ``tx_tran`` at 20 ps took 159 s against 189 s, and the ripple at ss_hot fell from
  30.9 mV to 30.4 mV. ``tx_wake`` at 100 ps in place of 50 ps took 159 s against 188 s and moved the
  common mode at tt from 196.2 mV to 194.0 mV. ``tx_modes`` at 100 ps took 80 s against 118 s, within
  0.6 mV. The model bench with its lane runs at 50 ps took 129 s of simulation at tt and moved the
  fitted pin capacitance from 831 fF to 858 fF. The start-up record at 100 ps took 1110 s against 821 s,
  because the coarser step failed more often. Together these would save about 25 CPU minutes, each moves
  a figure and some ease a row, so no step was changed, and the overrun stays in ``signoff/pending``.
