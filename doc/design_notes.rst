Design notes
============

Each entry is a failure met while the lane was designed, with its cause and the fix. Figures come from
schematic transients and DC sweeps in ngspice with the kit's continuous models, run outside sign-off on
scratch decks that use the same source network as the benches (50 ohm, 2 nH, 0.5 pF per leg).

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
now matches the nmos region, so the spread over the four common modes in the sign-off run is 50 to 97 ps.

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
found delay spreads of 86 ps (sf_cold, slowest at 1.30 V) and 62 ps (ss_cold, slowest at 1.00 V) over
0.1 V to 1.32 V in 50 mV steps.

Crossing corners
----------------

Before the core was drawn, ``make crossings`` (``signoff run crossings/crossings.toml``) ran the delay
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
direction at 1.5 V. In the sign-off run of the lane with both blocks drawn, ``prbs7_typical`` caught it
with 63 errors at vdd - 0.3 V.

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
``.ci/run`` (its ``compare/edges.csv``): with +15 mV at the pins a rising edge steps from -35 mV to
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
