# onda-rail

onda-rail is an SLVS-400 receiver lane for SKY130 that recovers 400 Mb/s data at any input common mode
from 0.1 V to 0.3 V below the supply, with a replica-biased H-bridge transmitter that loops back into it
for self-test. In the lane, a 100 ohm on-chip termination feeds a complementary input stage whose tail
current is steered between an NMOS and a PMOS pair by a current switch. The switch holds the tail current
constant, not the transconductance: where the NMOS pair takes over, the pairs' total transconductance
rises, and it varies by 36% to 49% over the common-mode range at the five corners (the `gm_variation`
figure below). A folded summing stage adds the four drain currents and closes them into a transimpedance
stage with a class-AB output, which drives an inverter buffer and a sky130_fd_sc_hd__dfxtp_1 flip-flop
clocked by the system. In the transmitter, a dfxtp_1 flip-flop and a pre-driver switch an H-bridge of four
NMOS switches fed by a 2 mA PMOS source (the bridge carries 0.5 mA with `lo` high), and a 1/40 replica
of one bridge path with an error amplifier holds the output common mode at `vcmref` (0.2 V). Every block is hand-written
SPICE on the kit's 1.8 V devices.

```
  receiver lane, per leg: 50R --- 2 nH ---+-- inp --+------+--[pmos pair]-- fpp,fpn --+
                                        0.5 pF      | 100R |  [nmos pair]-- fnp,fnn --+--[folded summing]--sum--[class-AB inverter]--out--[rx_buf]--rxo--D dfxtp_1 Q-- dout
                          50R --- 2 nH ---+-- inn --+------+  [current switch]        |          |____ 10 kohm ____|                        CLK <-- clk
                                        0.5 pF                   ^ vbp, vref          |
                                                                 +--------------------+-- bias master <-- ibias (10 uA)

  loopback transmitter:
  din --D dfxtp_1 Q-- q --[tx_pre]-- a, ab --[tx_drv: 2 mA source, H-bridge, bottom device]-- outp, outn --[0.5 pF, 2 nH, 0.3 ns line, 2 nH, 0.5 pF]-- inp, inn of the lane
        clk --> CLK                          [1/40 replica and error amplifier]
                                               ^ ibias (10 uA), vcmref (0.2 V), lo
```

## Results

Each row has two figures, from two runs of the same benches, limits and corners on 2026-12-25:

- **extracted**: `signoff run signoff/onda_rail.toml` (the run of `make` in the clean-clone `.ci/run`
  timed below; file `build/signoff/onda_rail/spec/table.md`), with all six leaves of both lanes
  (rx_term, rx_input, rx_sum, rx_buf, tx_pre and tx_drv) and the kit's cells (the two dfxtp_1
  flip-flops, the clkbuf_1 clock buffers and the inv_2 load) simulated from their extracted layouts
  (devices and wiring capacitance).
- **schematic**: `make prelayout` (`signoff run prelayout/onda_rail.toml`, outside CI, on the same
  commit), the same lane and transmitter with every leaf and kit cell as its schematic.

The 1 Gb/s row and the 600 Mb/s loopback row are the project's stretch rows in `stretch/stretch.toml`.
Their extracted figures come from `make stretch` on the same commit, outside CI, and they have no
schematic run.

Both keep the estimated wire loads between blocks in `circuits/rx_lane.spice` and `circuits/tx_lane.spice`.
The two model rows come from the model bench, which takes its parameters from its own block benches on
the netlists of that run, so their columns say which netlists the model was fitted to. The datasheet
(`doc/datasheet.rst`) gives every figure with its corner and the model's parameters. The corners are tt
(1.80 V, 27 C), ss_cold (1.62 V, -20 C), sf_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C) and ff_cold
(1.98 V, -20 C, low resistors and capacitors); the worst corner follows each figure.

| row | limit | schematic | extracted | status |
|---|---|---|---|---|
| PRBS7, 400 Mb/s, 100 mV, at 0.1, 0.2, 0.9 V and vdd - 0.3 V (errors in 127 bits) | 0 | 0, every corner | 0, every corner | met |
| delay spread over those four common modes, 200 mV step | 300 ps | 60 ps, sf_cold | 87 ps, ss_hot | met |
| duty cycle, 200 MHz clock, 100 mV, 0.2 V, devices without mismatch | 45% to 55% | 49.8% to 51.8% | 49.7% to 51.8% | met |
| input offset sigma, 30 fixed-seed samples at tt | 5 mV | 2.95 mV at 0.2 V, 2.19 mV at 1.2 V | 3.71 mV at 0.2 V, 2.46 mV at 1.2 V | met |
| supply power, PRBS7 at 400 Mb/s, tt | 1.8 mW | 1.20 mW, 0.1 V | 1.21 mW, 0.1 V | met |
| PRBS15 through the model, +15 mV (3 sigma) offset, five common modes (model) | 0 | 0, every corner | 0, every corner | met |
| model against transistors, worst edge delay at 0.2 V, tt (model) | 15% | 1.6% | 2.0% | met |
| PRBS7 at 600 Mb/s (stretch) | 0 | 0, tt | 0, tt | met |
| PRBS7 at 1 Gb/s, four common modes, one sampling phase chosen at tt (stretch) | 0 | not run | 0, every corner | met |
| delay spread, 0.1 V to vdd - 0.3 V in 50 mV steps (project row) | 300 ps | 62 ps, sf_cold | 88 ps, ss_hot | met |
| PRBS7 at 100 mV between the specified common modes (project row) | 0 | 0, every corner | 0, every corner | met |
| received swing at the pins (project row) | at least 98 mV | 100 mV | 100 mV | met |
| transimpedance loop phase margin (project row) | at least 45 degrees | 84.2 degrees, tt, vdd - 0.3 V | 78.5 degrees, sf_cold, vdd - 0.3 V | met |
| transmitter swing into 100 ohm, `lo` low (project row) | 180 to 220 mV | 197.1 mV, ss_cold | 197.1 mV, ss_cold | met |
| transmitter swing into 100 ohm, `lo` high (project row) | 45 to 55 mV | 49.4 mV, ss_cold | 49.4 mV, ss_cold | met |
| transmitter common mode, both modes (project row) | 170 to 230 mV | 182.9 mV, ss_hot, `lo` low | 183.0 mV, ss_hot, `lo` low | met |
| common-mode loop phase margin, both modes (project row) | at least 45 degrees | 59.8 degrees, ff_cold, `lo` high | 58.1 degrees, ff_cold, `lo` high | met |
| 20% to 80% transition into 100 ohm (project row) | at most 250 ps | 77 ps, sf_cold | 83 ps, ss_hot | met |
| common-mode ripple, PRBS7 at 400 Mb/s (project row) | at most 50 mV | 39.0 mV, sf_cold | 36.5 mV, sf_cold | met |
| transmitter power, PRBS7 at 400 Mb/s, tt (project row) | 4.4 mW (goal 4.0 mW) | 3.943 mW | 3.992 mW | met |
| common mode once settled after a 0 to vdd ramp in 1 us (project row) | 170 to 230 mV | 182.5 mV, ss_hot | 181.1 mV, ss_hot | met |
| loopback PRBS7 at 400 Mb/s, full swing, after the ramp (project row) | 0 | 0, every corner | 0, every corner | met |
| loopback PRBS7 at 400 Mb/s, `lo` high (project row) | 0 | 0, every corner | 0, every corner | met |
| loopback PRBS7 at 600 Mb/s, both modes (stretch) | 0 | not run | 0, tt | met |

With mismatch, the duty cycle moves with the input offset, and some mismatch samples fall outside 45% to
55%.

Extraction adds 86 to 158 ps to the 200 mV step delay (tt: 624 to 664 ps on the schematic, 715 to 778 ps
extracted; ss_hot: 812 to 879 ps and 934 to 1037 ps), most at vdd - 0.3 V, where the nmos pair's folding
nodes carry the most wiring. The extracted clock buffer and flip-flop also lengthen the lane's clock
path, which the model bench measures as 111 to 175 ps over the corners against 92 to 135 ps in the
previous run, where the kit's cells were schematics. The schematic run ends in `SIGNOFF PASS` as well. The extracted run, made by `.ci/run` in a clean clone, ends in
`SIGNOFF PASS`. Its four planted faults were caught: `nmos_drains_swapped` by `prbs7_typical` (63 errors at
tt, vdd - 0.3 V), `vcn_vss` (the lower cascode gates of rx_sum on vss, in its schematic and layout
script) by `model_delay` (100%, no edge), `tx_amp_inputs_swapped` (the error amplifier's inputs
exchanged in tx_drv's schematic and layout script) by `tx_loop` (-180 degrees at every corner in both
modes, the return ratio at 1 Hz being negative) and `series_pfet_shorted` (rx_sum's output-stage series
pfet strapped, in its schematic and layout script) by `rx_off_current` (182 to 447 uA at every corner).
The same run records unbounded stretch rows: at every corner the input-referred noise estimate (476 to
595 uV at 0.2 V, 295 to 389 uV at 1.2 V), the variation of the input pairs' total transconductance over
common mode (36% to 49%), the transmitter's common-mode dip (16.4 to 28.2 mV) and spike (2.7 to 8.9 mV)
and its settling after the 1 us supply ramp (112.5 to 317.5 ns, ss_hot slowest); at tt the
transmitter's common-mode sigma over 30 fixed-seed mismatch samples (2.88 mV with `lo` low, 2.51 mV with
`lo` high). After a faster ramp, or once `en` rises, the common mode takes longer: `tx_wake_ns`, from
`en` rising to the first bit from which every later bit holds the `tx_wake` limits, is 719 to 800 ns. Through the loopback channel
the lane's pins see 84 to 114 mV from high to low with `lo` high, at 199 to 202 mV of common mode, and
337 to 456 mV at full swing, at the five corners. The lane's clock in the loopback benches is the
transmitter's bench clock delayed by 0.69 ns at 400 Mb/s and 1.1 ns at 600 Mb/s, chosen at tt on the
extracted netlists (see the design notes). What is not met stands in `signoff/pending`: tx_drv's area goal and the CPU time of `.ci/run`.

Each drawn leaf also has an analog configuration of its own, run by `make` and CI, with only that leaf
drawn and the other leaves as schematics. From the runs of `signoff/LEAF.toml` in the same `.ci/run`,
each ending in `SIGNOFF PASS` except tx_drv's, which ends in `SIGNOFF OPEN` on its area goal alone:

| leaf | DRC (Magic, KLayout) | LVS | row, five corners | area (goal) | wiring capacitance | fault |
|---|---|---|---|---|---|---|
| rx_term | 0 errors | match | delay spread 37 to 60 ps, worst sf_cold (limit 300 ps) | 109 um2 (at most 150) | 6.9 fF | none |
| rx_input | 0 errors | match | delay spread 34 to 63 ps, worst sf_cold (limit 300 ps) | 1626 um2 (at most 2500) | 254 fF | `pmos_well_vdd` caught by LVS |
| rx_sum | 0 errors | match | delay spread 60 to 89 ps, worst ss_hot (limit 300 ps) | 2042 um2 (at most 3500) | 295 fF | none here; `vcn_vss` and `series_pfet_shorted` are planted in the lane's configuration |
| rx_buf | 0 errors | match | duty 49.6% to 51.9%, worst ss_hot (45% to 55%) | 97 um2 (at most 100) | 21.6 fF | none |
| tx_pre | 0 errors | match | tx_edges 71 to 81 ps, worst sf_cold (at most 250 ps) | 262 um2 (at most 300) | 60 fF | none here; `tx_amp_inputs_swapped` patches tx_drv in the lane's configuration |
| tx_drv | 0 errors | match | tx_vcm 183.0 to 215.2 mV, both modes (170 to 230 mV) | 7219 um2 (at most 3000, open) | 1587 fF | `tx_sense_off_centre` (the amplifier reads the replica load's lowest tap with `lo` low, in the schematic and the layout script) caught by tx_vcm, 268 to 277 mV at every corner |

## Blocks

| block | file | ports | function |
|---|---|---|---|
| rx_term | circuits/rx_term.spice | inp inn vss | 100 ohm differential termination, two 5.73 um x 2.25 um res_high_po in parallel |
| rx_input | circuits/rx_input.spice | inp inn fnp fnn fpp fpn vbp vref vdd vss | PMOS and NMOS pairs, PMOS tail, current switch and the mirror into the NMOS tail |
| rx_sum | circuits/rx_sum.spice | fnp fnn fpp fpn out ibias en vbp vref vdd vss | bias master, folded summing stage, class-AB output inverter with 10 kohm feedback |
| rx_buf | circuits/rx_buf.spice | in out vdd vss | two inverters; the first is a copy of the rx_sum output inverter |
| rx_lane | circuits/rx_lane.spice | inp inn ibias clk en rxo dout vdd vss | top level with the kit flip-flop and estimated wire loads between blocks |
| tx_pre | circuits/tx_pre.spice | d a ab vdd vss | the two gate drives of the bridge from the flip-flop's output, crossing at 1.1 to 1.3 V |
| tx_drv | circuits/tx_drv.spice | a ab outp outn ibias vcmref lo en vdd vss | 2 mA PMOS source (the bridge carries 0.5 mA with `lo` high), four NMOS bridge switches, bottom device, 1/40 replica with its load and the error amplifier |
| tx_lane | circuits/tx_lane.spice | din clk lo en ibias vcmref outp outn vdd vss | transmitter top level with the kit flip-flop and estimated wire loads |

Every leaf is drawn (see Layout), and no leaf's schematic carries a wire load of its own, since
extraction gives it. The lane's and the transmitter's top levels are not sign-off cells; they keep their
estimated wire loads between blocks, the benches include them, and sign-off supplies the leaves.

## Layout

Each leaf is drawn by one Magic Tcl script, `layout/LEAF.tcl`, which places the kit's device generators
(`sky130::sky130_fd_pr__pfet_01v8_lvt_draw` and its kin, the res_high_po generators and the MIM capacitor)
and wires them by fixed coordinates. `make layout` runs the six scripts in Magic in batch mode with the
kit's rcfile and writes `build/layout/LEAF.gds`; no GDS, .mag or extracted netlist is kept in the
repository.

- rx_input: both input pairs common-centroid in two rows of two-finger units (ABBAAB over BAABBA), each
  row ending on the common source and closed by a dummy whose drain, gate and source are on that source
  net; the PMOS pair and the current switch in one n-well at `csp` with its own tap; the PMOS tail in its
  own well; a tap ring around each group.
- rx_sum: upper folding sources and lower folding sinks interdigitated in two-finger units with dummy
  fingers at both ends, cascodes beside them, the switch reference replica (one tail unit and its pair device,
  the latter in its own well) beside the PMOS bias master that the tail units copy, the output inverter
  next to the cascodes that drive it, an n-tap ring around the PMOS half and a p-tap ring around the
  NMOS half.
- rx_term: the two res_high_po_5p73 segments side by side in one p-tap ring to vss, symmetric about the
  axis between `inp` (top ends) and `inn` (bottom ends).
- rx_buf: the first inverter drawn with the same devices and orientation as rx_sum's output inverter, so
  that the two trip points match, and the second inverter beside it.
- tx_pre: the input inverter on the axis and the two drive paths mirrored about it, so that `a` and `ab`
  see the same wiring.
- tx_drv: the four bridge switches mirrored about the bridge's axis; the 160 source fingers and the
  replica's four interdigitated 40:1 with the replica in the centre and dummy units at the row ends, their
  cascodes likewise; the bottom device's rows with the replica's fingers in the centre; the error
  amplifier's pair common-centroid (ABBA between end dummies); the replica load's two halves side by
  side; the compensation capacitor over the source array. The 2 mA paths are sized by the kit's
  `DCCURRENTDENSITY AVERAGE` rule (2.8 mA/um in metal1 and metal2, 6.8 mA/um in metal3), for example
  3.4 um of metal2 for the bridge straps; the script gives the rule and the width beside each wire.

![rx_input](doc/rx_input.png)

![rx_sum](doc/rx_sum.png)

![rx_term](doc/rx_term.png)

![rx_buf](doc/rx_buf.png)

![tx_pre](doc/tx_pre.png)

![tx_drv](doc/tx_drv.png)

The pictures are written by `make pictures` (KLayout in batch mode running `layout/picture.py` on the GDS
from `make layout`, with implant and marker layers hidden).

## Building and signing off

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice,
Magic, Netgen, KLayout and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS`
is signed off. A run that ends in `SIGNOFF OPEN` has failed only on the rows listed in `signoff/pending`.

On a fresh machine:

    make             # stimuli, the six layouts, then `signoff run` on every configuration in signoff/
    make test        # the tests of the Python measures (pytest)
    make prelayout   # the lane and transmitter on their schematics alone, for the schematic column (outside CI)
    make crossings   # the crossing corners (outside CI; see the design notes)
    make plots       # the datasheet's curves from the last sign-off run

`.ci/run` installs the Python packages, runs `make test` and `make`, and prints `signoff/pending`.

`.ci/run` in a clean clone with an empty HOME (tests, stimuli, the six layouts and the seven sign-off
runs with their six planted faults, every leaf and kit cell extracted in `signoff/onda_rail.toml`, the
model bench and the transmitter's benches at every corner) took 2929 s of wall time and 302 minutes of
CPU time (17991 s user and 154 s system) on this machine with 8 cores on 2026-12-25, of which the spec
check of `signoff/onda_rail.toml` took 2419 s and its four faults 287 s. That is 112 CPU minutes over
the budget of 190, and a machine with 2 cores would need about 150 minutes of wall time, more than
CI's 120. It has not been run on one. The overrun stands in `signoff/pending`. Every sign-off table of
this run equals that of an earlier clean-clone run of the same benches on the same day, which took
2284 s and 244 CPU minutes. Between the two, a run stopped when one start-up record passed sign-off's
30 minutes a run, so that bench now has 90. This machine's speed moved that much within the day: the
same `tx_modes` deck took 96 s to 130 s of one core in five runs made two or four at a time.

Extraction writes one device per finger, so the extracted tx_drv holds 416 devices in place of the
schematic's 60 instances, and the transmitter's records cost most. By the file times of the run
folders, which also count any wait for a core, the timed run spent about 113 CPU minutes in the five
start-up records (1.77 us each, 50 ps step limit, 1330 s at tt and 1360 s at ss_hot), 26 in
`tx_wake`, 26 in `tx_tran` and 20 in the loopback records with `lo` high. The start-up record at tt
took 821 s of one core when run alone. The model bench took 245 s of one core at tt and 188 s to
211 s at the other corners. The trials that looked for a cheaper CI are in the design notes.
`make prelayout` and `make stretch` ran side by side after the earlier clean-clone run, on its commit,
whose circuits and decks are the ones timed here. They took 577 s of wall time and 61 CPU minutes, and
345 s and 12 CPU minutes.

## Budgets

Supply current at tt, 1.80 V, from the operating point and the sign-off run's power figure:

| part | current |
|---|---|
| input stage tail, steered between the pairs | 120 uA |
| upper folding sources, two of 200 uA (the nmos tail is drawn through them) | 400 uA |
| bias master and its four branches | 49 uA |
| class-AB output inverter at rest | about 100 uA |
| buffer and flip-flop, 400 Mb/s | about 15 uA |
| total, measured in the PRBS7 runs of both runs above | 645 to 666 uA (1.16 to 1.20 mW on the schematic), 654 to 674 uA (1.18 to 1.21 mW) extracted |

Input offset sigma at tt from a sensitivity run (1 mV on each gate in turn, scaled by the kit's threshold
mismatch), with the 30-sample result of the sign-off run beside it:

| contributor | 0.2 V (pmos pair) | 1.2 V (nmos pair) |
|---|---|---|
| input pair | 1.68 mV | 1.84 mV |
| lower folding sinks, 64 um2 | 1.67 mV | 0.85 mV |
| upper folding sources, 150 um2 | 1.51 mV | 0.94 mV |
| lower cascodes | 1.13 mV | under 0.3 mV |
| output inverter against its copy in rx_buf | 0.9 mV | 0.6 mV |
| total | 3.23 mV | 2.34 mV |
| 30 fixed-seed samples, schematic (`make prelayout`) | 2.95 mV | 2.19 mV |
| 30 fixed-seed samples, every leaf extracted (`make`) | 3.71 mV | 2.46 mV |

Transmitter supply current at tt, 1.80 V, from the operating point of `tx_dc` on the schematic and the
power figure of `tx_tran` in the extracted sign-off run; the pre-driver's share is the difference:

| part | current |
|---|---|
| bridge, from the 2 mA source | 1.99 mA |
| replica, 1/40 of the bridge | 50 uA |
| error amplifier and bias, `ibias` included | 52 uA |
| pre-driver and flip-flop at 400 Mb/s | about 130 uA |
| total, PRBS7 at 400 Mb/s | 2.22 mA (3.992 mW, against 4.4 mW and a goal of 4.0 mW) |
| total with `lo` high, driver alone | the same in both modes, since the switched fingers' current is steered to vss |

