onda-rail SLVS-400 receiver lane and loopback transmitter
=========================================================

onda-rail receives SLVS-400 data at 400 Mb/s on SKY130 1.8 V devices, at any input common mode from
0.1 V to 0.3 V below the supply. A 100 ohm res_high_po termination feeds a complementary input stage.
Its tail current is steered between a PMOS and an NMOS pair by a current switch whose reference comes
from a replica of the PMOS tail, so the tail current stays constant while the common mode moves from
one pair's range to the other's. A folded stage adds the four drain currents on a summing node that is
closed into a transimpedance stage by a class-AB inverter and a 10 kohm res_high_po feedback resistor.
An inverter buffer, whose first inverter copies the class-AB inverter, drives a sky130_fd_sc_hd__dfxtp_1
flip-flop clocked by the system.
A replica-biased H-bridge transmitter on the same devices loops back into the lane, so that a lane can
be tested with PRBS data on chip (see Loopback transmitter).

Every figure in this document comes from one run of ``signoff run signoff/onda_rail.toml`` made by
``.ci/run`` in a clean clone on 2026-12-25, except the 1 Gb/s row and the 600 Mb/s loopback row, which
come from ``make stretch`` (``signoff run stretch/stretch.toml``) on the same commit, outside CI. In
each run every leaf of the receiver and the transmitter (rx_term, rx_input, rx_sum, rx_buf, tx_pre and
tx_drv) and the kit's cells (sky130_fd_sc_hd__dfxtp_1, clkbuf_1 and inv_2) are simulated from their
extracted layouts, with devices and wiring capacitance but no wire resistance. Rows marked "model" come
from the lane model fitted in the first run, the others from ngspice runs of the lane and the
transmitter. The offset sigma is a mismatch figure of the
extracted netlists over 30 fixed-seed samples.

Block diagram
-------------

::

    per leg: 50R --- 2 nH ---+-- inp --+------+--[pmos pair]-- fpp,fpn --+
                           0.5 pF      | 100R |  [nmos pair]-- fnp,fnn --+--[folded summing]--sum--[class-AB inverter]--out--[rx_buf]--rxo--D dfxtp_1 Q-- dout
             50R --- 2 nH ---+-- inn --+------+  [current switch]        |          |____ 10 kohm ____|                        CLK <-- clk
                           0.5 pF                   ^ vbp, vref          |
                                                    +--------------------+-- bias master <-- ibias (10 uA)

The source, bond wire and pad of each leg belong to the test setup and set the input conditions below.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - inp, inn
     - analog input
     - differential data; 100 ohm termination between them
   * - ibias
     - analog input
     - 10 uA bias current, sourced into the pin from vdd
   * - clk
     - digital input
     - sampling clock, data stored on the rising edge
   * - en
     - digital input
     - high to operate; low powers the lane down and holds rxo low
   * - rxo
     - digital output
     - received data ahead of the flip-flop, high when v(inp) > v(inn)
   * - dout
     - digital output
     - data stored by the flip-flop
   * - vdd
     - supply
     - 1.62 V to 1.98 V
   * - vss
     - ground
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
   * - Supply vdd
     - 1.62 V to 1.98 V, typical 1.80 V
   * - Temperature
     - -20 C to 85 C, typical 27 C
   * - Input common mode
     - 0.1 V to vdd - 0.3 V
   * - Input swing at the pins
     - 100 mV peak-to-peak differential
   * - Data rate
     - 400 Mb/s (stretch figures: 600 Mb/s met at tt, 1 Gb/s met at every corner)
   * - Input source, each leg
     - 50 ohm with 100 ps edges, 2 nH bond wire, 0.5 pF pad to vss
   * - Bias
     - 10 uA into ibias
   * - Clock
     - 400 MHz through a sky130_fd_sc_hd__clkbuf_1; its rising edge starts 1.95 ns after the source's
       bit boundary
   * - Load
     - dout drives a sky130_fd_sc_hd__inv_2

Electrical characteristics
--------------------------

Each limit holds at the five corners tt (1.80 V, 27 C), ss_cold (1.62 V, -20 C, low resistors and
capacitors), sf_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C, high resistors and capacitors) and ff_cold
(1.98 V, -20 C, low resistors and capacitors), except where the row names one corner. The worst figure
is given with its corner.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - Worst
     - Where
     - Source
   * - PRBS7 errors, 400 Mb/s, 100 mV, common mode 0.1, 0.2, 0.9 V and vdd - 0.3 V, 127 bits
     - 0
     - 0
     - every corner
     - transistors, extracted
   * - PRBS7 errors, 100 mV, common mode 0.3 V to 1.2 V in 0.1 V steps, vdd - 0.5 V and vdd - 0.4 V
     - 0
     - 0
     - every corner
     - transistors, extracted
   * - Delay spread over those four common modes, 200 mV step
     - 300 ps
     - 87 ps
     - ss_hot
     - transistors, extracted
   * - Delay spread, 0.1 V to vdd - 0.3 V in 50 mV steps, 200 mV step
     - 300 ps
     - 88 ps
     - ss_hot
     - transistors, extracted
   * - Duty cycle of rxo, 200 MHz clock pattern, 100 mV, 0.2 V, devices without mismatch
     - 45% to 55%
     - 51.8%
     - ss_hot
     - transistors, extracted
   * - Input offset sigma, untrimmed, 30 samples
     - 5 mV
     - 3.71 mV at 0.2 V, 2.46 mV at 1.2 V
     - tt
     - mismatch, extracted
   * - Supply power, PRBS7 at 400 Mb/s, bias included
     - 1.8 mW
     - 1.21 mW
     - tt, 0.1 V
     - transistors, extracted
   * - Received swing at the pins for 100 mV data
     - at least 98 mV
     - 100 mV
     - every corner
     - transistors, extracted
   * - Phase margin of the transimpedance loop
     - at least 45 degrees
     - 78.5 degrees
     - sf_cold, vdd - 0.3 V
     - transistors, extracted
   * - PRBS15 errors, 400 Mb/s, 100 mV, +15 mV (3 sigma) offset, 32767 bits at each of the four
       common modes and the slowest one of the model's own sweep
     - 0
     - 0
     - every corner
     - model
   * - Model against transistors, worst per-edge delay error at 0.2 V
     - 15%
     - 2.0%
     - tt
     - model against transistors
   * - PRBS7 errors at 600 Mb/s (stretch)
     - 0
     - 0
     - tt
     - transistors, extracted
   * - PRBS7 errors at 1 Gb/s, 100 mV, common mode 0.1, 0.2, 0.9 V and vdd - 0.3 V, one sampling
       phase 1.25 ns after the source's bit boundary, chosen at tt and 0.2 V (stretch)
     - 0
     - 0
     - every corner
     - transistors, extracted

With mismatch, the duty cycle moves with the input offset, and some mismatch samples fall outside 45% to
55%.

Propagation delay from the pin crossing to rxo, 200 mV step, is 715 ps to 778 ps at tt and 934 ps to
1037 ps at ss_hot over the four common modes. With 100 mV data and +15 mV of offset at 0.2 V the lane's
edges are no longer alike. At tt a rising edge (-35 mV to +65 mV at the pins) takes 590 ps to 606 ps and
a falling edge (+65 mV to -35 mV) 946 ps to 1005 ps, the longer ones one bit after the edge before.

Input-referred noise
--------------------

The noise is an estimate from ngspice's ``.noise`` at the lane's operating point, since ngspice has no
periodic noise analysis and its devices are silent in transient. The output noise at ``out`` is
integrated from 1 kHz to 1 GHz and referred to the pins by the low-frequency gain from the pins to
``out``. The model bench runs this deck at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.2 V common mode
     - 1.2 V common mode
   * - tt
     - 573 uV
     - 347 uV
   * - ss_cold
     - 480 uV
     - 295 uV
   * - sf_cold
     - 476 uV
     - 300 uV
   * - ss_hot
     - 595 uV
     - 389 uV
   * - ff_cold
     - 524 uV
     - 344 uV

Typical curves
--------------

Delay against common mode at every corner, 200 mV step, from the cm_sweep bench:

.. image:: delay_vs_cm.png

Eye of rxo at tt and 0.2 V, and at the corner and common mode with the slowest step delay, with the
clock edge at the flip-flop marked:

.. image:: eye_tt.png

.. image:: eye_slow.png

Input offset of the 30 mismatch samples at 0.2 V and 1.2 V:

.. image:: offset_histogram.png

Total transconductance of the two input pairs against common mode at tt and sf_cold, from the gm bench,
which runs in the same sign-off run for the ``gm_variation`` row (36% to 49% over the corners). The
switch holds the tail current constant, and the transconductance rises by about half where the NMOS
pair takes over (0.81 mS to 1.25 mS at tt, 0.89 mS to 1.33 mS at sf_cold):

.. image:: gm_vs_cm.png

Each plot is written by ``make plots`` (``python3 -m onda_rail.plots``) from the sign-off run's raw files.

Lane model
----------

The model (``onda_rail/model.py``) predicts every edge of a long record at one corner and common mode:

- the pad network in closed form, the half circuit of source resistor, bond wire, pad and half the
  termination, with the lane's input capacitance fitted to the source-to-pin lag;
- the front end's delay from the pin crossing to the trip point of ``out``, and the slope of ``out``
  there, tabulated against the settled pin level before and after each step (35, 65, 80 and 120 mV) and
  interpolated in the reciprocal of the level, plus a term for a step that follows the previous one by
  one bit;
- rx_buf's delay as t0 + k / slope of ``out``;
- the bench clock path and the flip-flop's window, a data edge inside it counting as an error;
- jitter from the larger noise figure over the pins' slope, drawn with a fixed seed; this leaves out
  the lane's bandwidth, so it understates the noise jitter at ``out``.

Its command bench (``python3 -m onda_rail.model_bench``) makes every simulation it uses at the corner
through the netlists that sign-off hands it: a common-mode sweep in 50 mV steps that finds the slowest
common mode, one table run with all steps at the five common modes, one run of the flip-flop with data
edges swept across the clock, and the noise deck. At tt it also runs a whole-lane transient of its own,
a 200 mV step each way and a PRBS7 record at 100 mV with +15 mV of offset, and compares every edge with
the model. A common mode at which a block bench finds no edge counts every bit there as an error.

Its runs are plain decks in ``benches/``: ``model_lane.sp`` for the sweep, the tables and the
comparison, ``model_sampler.sp`` for the buffer and the flip-flop, and ``noise.sp``. The bench writes
each run's sources into a ``stimulus.inc`` beside the deck in the run folder and fits what the runs
return.

.. list-table:: Fitted parameters at 0.2 V
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - sf_cold
     - ss_hot
     - ff_cold
   * - Termination divider
     - 0.500
     - 0.458
     - 0.496
     - 0.537
     - 0.459
   * - Capacitance at each pin, pad included
     - 831 fF
     - 816 fF
     - 819 fF
     - 837 fF
     - 827 fF
   * - Front end, rising offset edge (-35 to +65 mV)
     - 414 ps
     - 487 ps
     - 468 ps
     - 538 ps
     - 337 ps
   * - Front end, falling offset edge (+65 to -35 mV)
     - 728 ps
     - 765 ps
     - 705 ps
     - 905 ps
     - 640 ps
   * - Pin to rxo, rising and falling offset edge
     - 591 ps, 961 ps
     - 796 ps, 1124 ps
     - 698 ps, 961 ps
     - 783 ps, 1237 ps
     - 466 ps, 801 ps
   * - Clock path, source edge to clk
     - 133 ps
     - 175 ps
     - 157 ps
     - 167 ps
     - 111 ps
   * - Flip-flop setup and hold, rising data
     - 32 ps, -22 ps
     - 53 ps, -42 ps
     - 26 ps, -16 ps
     - 65 ps, -55 ps
     - 25 ps, -15 ps
   * - Flip-flop setup and hold, falling data
     - 75 ps, -65 ps
     - 129 ps, -119 ps
     - 182 ps, -172 ps
     - 117 ps, -107 ps
     - 46 ps, -36 ps
   * - Slowest common mode of the sweep
     - 0.85 V
     - 0.55 V
     - 0.50 V
     - 0.65 V
     - 1.05 V
   * - Least timing margin to the flip-flop window, PRBS15
     - 889 ps
     - 695 ps
     - 799 ps
     - 594 ps
     - 993 ps
   * - CPU time of the model bench
     - 245 s
     - 188 s
     - 191 s
     - 190 s
     - 211 s

The least timing margin is taken over the five common modes. At tt the worst edge error against the
whole-lane transient is 2.0%, on the falling 200 mV step (model 729 ps, transistors 715 ps). On the
offset record the rising edges (590 ps to 606 ps) agree within 0.3% and the falling edges (946 ps to
1005 ps) within 1.7%.

Loopback transmitter
--------------------

The transmitter is a current-mode SLVS-400 driver. A PMOS source of 160 cascoded fingers feeds 2 mA
into an H-bridge of four nfet_01v8 switches (w = 60 um, l = 0.15 um), and the 100 ohm termination at
the far end turns the steered current into the differential swing. With ``lo`` high, the current of 120
source fingers is steered to vss at their cascode drains and the bridge carries 0.5 mA. The bridge
returns to vss through a bottom NMOS in triode, whose gate sets the output common mode.

The common mode is held by a replica of one path of the bridge: four source fingers, one upper and one
lower switch of 1/40 width with their gates at vdd, one finger of each part of the bottom device, and a
4 kohm res_high_po load in two halves whose midpoint is the replica's common mode. A folded-cascode
error amplifier with a PMOS input pair compares the midpoint with ``vcmref`` and drives the bottom gates
of the bridge and of the replica, with its dominant pole at those gates (a 0.8 pF MIM capacitor). The
bottom device has a long part A, always on, and a part B that ``lo`` turns off in the bridge and the
replica alike, so the bottom device stays in triode and the loop keeps its margin in both modes. With
``lo`` high the replica keeps its four source fingers and three more fingers of part A on, and the
amplifier reads the lowest quarter of the replica's lower half, which gives the same common mode at
1/10 of the bridge current. A first cut, with a 1/40 replica in both modes and shorter source fingers,
had 15 mV of common-mode sigma with ``lo`` high.

The pre-driver makes ``a`` and ``ab`` from the flip-flop's output through two matched paths, joined
after the first and the second stage by cross-coupled inverters weaker than the stage they join. The
second pair is twice as wide as the first (0.84 um against 0.42 um), because a narrower pair did not
hold the crossing of the two drives together once the drawn wiring was added. Each output's pull-down
turns on later than the other output's pull-up, so the two drives cross where both upper switches
still carry the source current and the common mode holds through an edge. Part of each pull-down is driven through a low-threshold
follower, so the crossing follows the nfet threshold and the supply.

::

    din --D dfxtp_1 Q-- q --[tx_pre]-- a, ab --[tx_drv]-- outp, outn
          clk --> CLK                            ^ ibias, vcmref, lo

.. list-table:: Transmitter pins (tx_lane)
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - din
     - digital input
     - data, stored on the rising edge of clk
   * - clk
     - digital input
     - transmit clock
   * - lo
     - digital input
     - the bridge carries 0.5 mA with lo high, for 50 mV of swing, and 2 mA with lo low, for 200 mV.
       lo may change while data runs.
   * - en
     - digital input
     - high to operate; low turns the driver off
   * - ibias
     - analog input
     - 10 uA bias current, sourced into the pin from vdd
   * - vcmref
     - analog input
     - output common-mode reference, 0.2 V
   * - outp, outn
     - analog outputs
     - current-mode outputs, outp high when the stored bit is 1
   * - vdd, vss
     - supply, ground
     - 1.62 V to 1.98 V

Operating conditions are the lane's (supply, temperature, bias, clock through a
sky130_fd_sc_hd__clkbuf_1). The transmitter's own benches load each output with a 0.5 pF pad and a 2 nH
bond wire and then an ideal 100 ohm termination between the legs. The loopback channel runs each leg
through a 0.5 pF pad and a 2 nH bond wire, a 50 ohm board line of 0.3 ns (ten LC sections), and the
lane's own 2 nH bond wire and 0.5 pF pad; the lane's res_high_po termination is the only one. The lane's
flip-flop takes the transmitter's bench clock delayed by 0.69 ns at 400 Mb/s and 1.1 ns at 600 Mb/s.

.. list-table:: Transmitter characteristics
   :header-rows: 1

   * - Characteristic
     - Limit
     - Worst
     - Where
   * - Differential output into 100 ohm, ``lo`` low
     - 180 mV to 220 mV
     - 197.1 mV
     - ss_cold
   * - Differential output into 100 ohm, ``lo`` high
     - 45 mV to 55 mV
     - 49.4 mV
     - ss_cold
   * - Output common mode into 100 ohm, both data states and modes
     - 170 mV to 230 mV
     - 183.0 mV (215.2 mV at the other end)
     - ss_hot (ss_cold), ``lo`` low
   * - Output common-mode sigma, 30 fixed-seed samples
     - none
     - 2.88 mV with ``lo`` low, 2.51 mV with ``lo`` high
     - tt
   * - Phase margin of the common-mode loop
     - at least 45 degrees
     - 58.1 degrees
     - ff_cold, ``lo`` high
   * - 20% to 80% transition across 100 ohm, PRBS7 at 400 Mb/s
     - at most 250 ps
     - 83 ps
     - ss_hot
   * - Common-mode ripple peak-to-peak, PRBS7 at 400 Mb/s
     - at most 50 mV
     - 36.5 mV
     - sf_cold
   * - Common-mode dip and spike
     - none
     - 28.2 mV and 8.9 mV
     - ss_hot and sf_cold
   * - Supply power, PRBS7 at 400 Mb/s, bias, replica, pre-driver and flip-flop included
     - at most 4.4 mW (goal 4.0 mW)
     - 3.992 mW
     - tt
   * - Common mode once settled after a 0 to vdd ramp in 1 us
     - 170 mV to 230 mV
     - 181.1 mV
     - ss_hot
   * - Settling of the common mode to within 10 mV after the 1 us ramp. After a faster ramp, or once
       ``en`` rises, the common mode takes longer: tx_wake_ns, the time from ``en`` rising to the first
       bit from which every later bit holds its swing within 10% and its common mode within 170 mV to
       230 mV, is 719 ns to 800 ns.
     - none
     - 317.5 ns
     - ss_hot
   * - Loopback PRBS7 errors, 400 Mb/s, 127 bits, full swing after the ramp and ``lo`` high
     - 0
     - 0
     - every corner
   * - Loopback PRBS7 errors at 600 Mb/s, both modes (stretch)
     - 0
     - 0
     - tt

The common mode into the ideal 100 ohm moves with the resistor corner (183 mV with high resistors at
ss_hot, 212 mV to 215 mV with low ones), because the replica's load is res_high_po and the bench's
termination is not; into the lane's own res_high_po termination the two track, and the loopback keeps
199 mV to 202 mV at the lane's pins. There the lane sees 84 mV to 114 mV from high to low with ``lo``
high, as the termination moves, and 337 mV to 456 mV at full swing.

.. list-table:: Transmitter figures at each corner
   :header-rows: 1

   * - Corner
     - Swing, ``lo`` low and high (mV)
     - Common mode, ``lo`` low and high (mV)
     - Loop phase margin, ``lo`` low and high (degrees)
     - Transition (ps)
     - Ripple (mV)
     - Settling after the ramp (ns)
   * - tt
     - 199.1, 49.8
     - 200.2, 200.5
     - 77.6, 70.0
     - 74
     - 27.9
     - 120
   * - ss_cold
     - 197.1, 49.4
     - 215.2, 204.6
     - 66.0, 60.0
     - 71
     - 23.0
     - 242.5
   * - sf_cold
     - 197.7, 49.5
     - 201.3, 201.0
     - 71.8, 61.4
     - 82
     - 36.5
     - 127.5
   * - ss_hot
     - 197.3, 49.4
     - 183.0, 196.9
     - 86.8, 78.8
     - 83
     - 30.9
     - 317.5
   * - ff_cold
     - 200.0, 50.0
     - 212.1, 203.1
     - 62.3, 58.1
     - 79
     - 33.1
     - 112.5

At tt with PRBS7 at 400 Mb/s the transmitter draws 3.992 mW from the 1.8 V supply. This total includes
the bridge, the replica, the error amplifier and its bias with ``ibias``, the pre-driver and the
flip-flop. At the dc operating point of the tx_dc bench (tt) the driver and its bias draw 2.09 mA,
the same in both modes, since the switched fingers' current is steered to vss.

Transmitter output across 100 ohm at tt, from the tx_tran bench, and the loopback at the lane's pins at
tt after the supply ramp, from the tx_startup bench (extracted layouts):

.. image:: tx_eye.png

.. image:: loopback_eye.png

The overshoot at the lane's pins comes from the pad and bond-wire resonance at the lane and from the
driver, which is a current source and does not terminate the line's reflection.

Layout
------

All six leaves are drawn by Magic Tcl scripts (``layout/*.tcl``) from the kit's device generators. Each
leaf has its own analog configuration (``signoff/LEAF.toml``), and in the runs of these made by the same
``.ci/run`` every leaf passes Magic's DRC and the kit's KLayout deck with no violation and matches its
schematic in LVS. The wiring capacitance is the total extracted from the layout.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Area (um2)
     - Area goal (um2)
     - Wiring capacitance (fF)
   * - rx_term
     - 109
     - 150
     - 6.9
   * - rx_input
     - 1626
     - 2500
     - 254
   * - rx_sum
     - 2042
     - 3500
     - 295
   * - rx_buf
     - 97
     - 100
     - 21.6
   * - tx_pre
     - 262
     - 300
     - 60.0
   * - tx_drv
     - 7219
     - 3000
     - 1587

tx_drv is over its area goal, which stands open in ``signoff/pending``. The 164 source fingers needed
for the replica's match, their cascodes, the bottom devices and the amplifier pair put the smallest
floor plan near 5000 um2 at these sizes.

In rx_input and rx_sum the input pairs are common-centroid in two-finger units with dummies at every
row end, the PMOS pair and the current switch share an n-well at their common source, and guard rings
separate the NMOS and PMOS groups. rx_term places its two 5p73 res_high_po segments side by side in one
p-tap ring, symmetric about the axis between inp and inn. The first inverter of rx_buf is drawn as
rx_sum's output inverter. tx_pre mirrors its two drive paths about the input inverter.

In tx_drv the four switches are mirrored about the bridge's axis. The source fingers and the replica's
fingers are interdigitated 40:1 with the replica in the centre and dummies at the ends, and the bottom
device and its replica are placed the same way. The amplifier's input pair is common-centroid (ABBA
with end dummies), and the two halves of the replica load are placed side by side. The 2 mA paths are
sized by the kit's DCCURRENTDENSITY AVERAGE rule (2.8 mA/um in met1 and met2, 6.8 mA/um in met3 and
met4), which gives 3.4 um met2 straps in the bridge.

.. image:: rx_term.png

.. image:: rx_input.png

.. image:: rx_sum.png

.. image:: rx_buf.png

.. image:: tx_pre.png

.. image:: tx_drv.png

Every picture is written by ``make pictures`` from the GDS that ``make layout`` draws.
