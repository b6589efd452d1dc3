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
NMOS switches fed by a 2 mA PMOS source (0.5 mA with `lo` high), and a 1/40 replica of one bridge path
with an error amplifier holds the output common mode at `vcmref` (0.2 V). Every block is hand-written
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

Each row has two figures, from two runs of the same benches, limits and corners on 2026-12-24:

- **extracted**: `signoff run signoff/onda_rail.toml` (the run of `make` in the clean-clone `.ci/run`
  timed below; file `build/signoff/onda_rail/spec/table.md`), with rx_input and rx_sum drawn and their
  extracted netlists (devices and wiring capacitance) simulated, and rx_term, rx_buf, tx_pre, tx_drv and
  the flip-flops as schematics.
- **schematic**: `make prelayout` (`signoff run prelayout/onda_rail.toml`, outside CI, on the same
  commit), the same lane and transmitter with every leaf as its schematic.

Both keep the estimated wire loads between blocks in `circuits/rx_lane.spice` and `circuits/tx_lane.spice`.
The transmitter is not drawn, so its own rows (tx_vod to tx_power) are schematic figures in both
columns; the loopback rows run the transmitter into the lane, whose core is extracted in the extracted
column. The two model rows come from the model bench, which takes its parameters from its own block
benches on the netlists of that run, so their columns say which netlists the model was fitted to. The datasheet (`doc/datasheet.rst`)
gives every figure with its corner and the model's parameters. The corners are tt (1.80 V,
27 C), ss_cold (1.62 V, -20 C), sf_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -20 C);
the worst corner follows each figure. Sign-off's table marks every row "met on the schematic" because
rx_term, rx_buf, tx_pre and tx_drv are not drawn; its notes list the leaves simulated without a layout.

| row | limit | schematic | extracted | status |
|---|---|---|---|---|
| PRBS7, 400 Mb/s, 100 mV, at 0.1, 0.2, 0.9 V and vdd - 0.3 V (errors in 127 bits) | 0 | 0, every corner | 0, every corner | met |
| delay spread over those four common modes, 200 mV step | 300 ps | 58 ps, sf_cold | 89 ps, ss_hot | met |
| duty cycle, 200 MHz clock, 100 mV, 0.2 V | 45% to 55% | 49.8% to 51.9% | 49.8% to 51.7% | met |
| input offset sigma, 30 fixed-seed samples at tt | 5 mV | 3.63 mV at 0.2 V, 2.40 mV at 1.2 V | 3.42 mV at 0.2 V, 2.63 mV at 1.2 V | met |
| supply power, PRBS7 at 400 Mb/s, tt | 1.8 mW | 1.20 mW, 0.1 V | 1.20 mW, 0.1 V | met |
| PRBS15 through the model, +15 mV (3 sigma) offset, five common modes (model) | 0 | 0, every corner | 0, every corner | met |
| model against transistors, worst edge delay at 0.2 V, tt (model) | 15% | 1.8% | 1.9% | met |
| PRBS7 at 600 Mb/s (stretch) | 0 | 0, tt | 0, tt | met |
| delay spread, 0.1 V to vdd - 0.3 V in 50 mV steps (project row) | 300 ps | 60 ps, sf_cold | 91 ps, ss_hot | met |
| PRBS7 at 100 mV between the specified common modes (project row) | 0 | 0, every corner | 0, every corner | met |
| received swing at the pins (project row) | at least 98 mV | 100 mV | 100 mV | met |
| transimpedance loop phase margin (project row) | at least 45 degrees | 84.6 degrees, tt, vdd - 0.3 V | 79.2 degrees, sf_cold, vdd - 0.3 V | met |
| transmitter swing into 100 ohm, `lo` low (project row) | 180 to 220 mV | 197.8 mV, ss_cold | 197.8 mV, ss_cold | met |
| transmitter swing into 100 ohm, `lo` high (project row) | 45 to 55 mV | 49.5 mV, ss_hot | 49.5 mV, ss_hot | met |
| transmitter common mode, both modes (project row) | 170 to 230 mV | 183.2 mV, ss_hot, `lo` low | 183.2 mV, ss_hot, `lo` low | met |
| common-mode loop phase margin, both modes (project row) | at least 45 degrees | 60.5 degrees, ff_cold, `lo` high | 60.5 degrees, ff_cold, `lo` high | met |
| 20% to 80% transition into 100 ohm (project row) | at most 250 ps | 75 ps, ss_hot | 75 ps, ss_hot | met |
| common-mode ripple, PRBS7 at 400 Mb/s (project row) | at most 50 mV | 34.9 mV, sf_cold | 34.9 mV, sf_cold | met |
| transmitter power, PRBS7 at 400 Mb/s, tt (project row) | 4.4 mW (goal 4.0 mW) | 3.94 mW | 3.94 mW | met |
| common mode once settled after a 0 to vdd ramp in 1 us (project row) | 170 to 230 mV | 188.0 mV, ss_hot | 187.7 mV, ss_hot | met |
| loopback PRBS7 at 400 Mb/s, full swing, after the ramp (project row) | 0 | 0, every corner | 0, every corner | met |
| loopback PRBS7 at 400 Mb/s, `lo` high (project row) | 0 | 0, every corner | 0, every corner | met |
| loopback PRBS7 at 600 Mb/s, both modes (stretch) | 0 | 0, tt | 0, tt | met |

Extraction adds 40 to 100 ps to the 200 mV step delay (tt: 626 to 666 ps on the schematic, 675 to 742 ps
extracted; ss_hot: 814 to 880 ps and 882 to 983 ps), most at vdd - 0.3 V, where the nmos pair's folding
nodes carry the most wiring. The extracted run, made by `.ci/run` in a clean clone, ends in
`SIGNOFF PASS`. Its three planted faults were caught: `nmos_drains_swapped` by `prbs7_typical` (63 errors at
tt, vdd - 0.3 V), `vcn_vss` (the lower cascode gates of rx_sum on vss, in its schematic and layout
script) by `model_delay` (100%, no edge) and `tx_amp_inputs_swapped` (the error amplifier's inputs
exchanged in tx_drv) by `tx_loop` (-180 degrees at every corner in both modes, the return ratio at 1 Hz
being negative). The same run records unbounded stretch rows: at every corner the input-referred noise
estimate (488 to 612 uV at 0.2 V, 302 to 398 uV at 1.2 V), the variation of the input pairs' total
transconductance over common mode (36% to 49%), the transmitter's common-mode dip (20.7 to 30.5 mV) and
spike (3.2 to 7.8 mV) and its settling after the supply ramp (0 to 315 ns, ss_hot slowest); at tt the
transmitter's common-mode sigma over 30 fixed-seed mismatch samples (1.79 mV with `lo` low, 2.71 mV with
`lo` high). Through the loopback channel the lane's pins see 84 to 114 mV from high to low with `lo`
high at the five corners and 398 mV at full swing (tt, 600 Mb/s), at 199 to 202 mV of common mode. What is not built stands in `signoff/pending`:
rx_term, rx_buf, tx_pre and tx_drv are not drawn.

Each drawn leaf also has an analog configuration of its own, run by `make` and CI, with only that leaf
drawn and the other leaves as schematics. From `signoff run signoff/rx_input.toml` and
`signoff run signoff/rx_sum.toml` on 2026-12-24, both `SIGNOFF PASS`:

| leaf | DRC (Magic, KLayout) | LVS | delay spread, five corners (limit 300 ps) | area (goal) | wiring capacitance | fault |
|---|---|---|---|---|---|---|
| rx_input | 0 errors | match | 34 to 61 ps, worst sf_cold | 1626 um2 (at most 2500) | 254 fF | `pmos_well_vdd` caught by LVS |
| rx_sum | 0 errors | match | 59 to 84 ps, worst ss_hot | 2042 um2 (at most 3500) | 264 fF | none here; `vcn_vss` is planted in the lane's configuration |

## Blocks

| block | file | ports | function |
|---|---|---|---|
| rx_term | circuits/rx_term.spice | inp inn vss | 100 ohm differential termination, two 5.73 um x 2.25 um res_high_po in parallel |
| rx_input | circuits/rx_input.spice | inp inn fnp fnn fpp fpn vbp vref vdd vss | PMOS and NMOS pairs, PMOS tail, current switch and the mirror into the NMOS tail |
| rx_sum | circuits/rx_sum.spice | fnp fnn fpp fpn out ibias vbp vref vdd vss | bias master, folded summing stage, class-AB output inverter with 10 kohm feedback |
| rx_buf | circuits/rx_buf.spice | in out vdd vss | two inverters; the first is a copy of the rx_sum output inverter |
| rx_lane | circuits/rx_lane.spice | inp inn ibias clk rxo dout vdd vss | top level with the kit flip-flop and estimated wire loads between blocks |
| tx_pre | circuits/tx_pre.spice | d a ab vdd vss | the two gate drives of the bridge from the flip-flop's output, crossing at 1.1 to 1.3 V |
| tx_drv | circuits/tx_drv.spice | a ab outp outn ibias vcmref lo vdd vss | 2 mA PMOS source (0.5 mA with `lo`), four NMOS bridge switches, bottom device, 1/40 replica with its load and the error amplifier |
| tx_lane | circuits/tx_lane.spice | din clk lo ibias vcmref outp outn vdd vss | transmitter top level with the kit flip-flop and estimated wire loads |

rx_input and rx_sum are drawn (see Layout); their schematics carry no wire loads of their own, since
extraction gives them. rx_term, rx_buf, tx_pre and tx_drv are not drawn. The lane's and the
transmitter's top levels are not sign-off cells; the benches include them, and sign-off supplies the
leaves.

## Layout

rx_input and rx_sum are drawn by one Magic Tcl script each, `layout/rx_input.tcl` and `layout/rx_sum.tcl`,
which place the kit's device generators (`sky130::sky130_fd_pr__pfet_01v8_lvt_draw` and its kin, and the
res_high_po generator for the two resistors of rx_sum) and wire them by fixed coordinates. `make layout`
runs them in Magic in batch mode with the kit's rcfile and writes `build/layout/rx_input.gds` and
`build/layout/rx_sum.gds`; no GDS, .mag or extracted netlist is kept in the repository.

- rx_input: both input pairs common-centroid in two rows of two-finger units (ABBAAB over BAABBA), each
  row ending on the common source and closed by a dummy whose drain, gate and source are on that source
  net; the PMOS pair and the current switch in one n-well at `csp` with its own tap; the PMOS tail in its
  own well; a tap ring around each group.
- rx_sum: upper folding sources and lower folding sinks interdigitated in two-finger units with dummy
  fingers at both ends, cascodes beside them, the switch reference replica (one tail unit and its pair device,
  the latter in its own well) beside the PMOS bias master that the tail units copy, the output inverter
  next to the cascodes that drive it, an n-tap ring around the PMOS half and a p-tap ring around the
  NMOS half.

![rx_input, 1626 um2](doc/rx_input.png)

![rx_sum, 2042 um2](doc/rx_sum.png)

The pictures are written by `make pictures` (KLayout in batch mode running `layout/picture.py` on the GDS
from `make layout`, with implant and marker layers hidden).

## Building and signing off

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice,
Magic, Netgen, KLayout and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS`
is signed off. A run that ends in `SIGNOFF OPEN` has failed only on the rows listed in `signoff/pending`.

On a fresh machine:

    make             # stimuli, the two layouts, then `signoff run` on every configuration in signoff/
    make test        # the tests of the Python measures (pytest)
    make prelayout   # the lane and transmitter on their schematics alone, for the schematic column (outside CI)
    make crossings   # the crossing corners (outside CI; see the design notes)
    make plots       # the datasheet's curves from the last sign-off run

`.ci/run` installs the Python packages, runs `make test` and `make`, and prints `signoff/pending`.

`.ci/run` on a clean clone with an empty HOME (tests, stimuli, both layouts and the three sign-off runs
with their four planted faults, rx_input and rx_sum extracted, the model bench and the transmitter's
benches at every corner) took 1376 s of wall time and 152 minutes of CPU time (9026 s user and 90 s
system) on this machine with 8 cores on 2026-12-24, of which the spec check of
`signoff/onda_rail.toml` took 1082 s and its three faults 207 s. A last clean-clone run, after commits
that changed only comments, documents and tests, gave the same figures in every row and took 1455 s
and 164 CPU minutes (9764 s user and 94 s system), which leaves 26 of the 190 CPU minutes free. Within
CI's 120 minutes a machine with 2 cores has about 82 minutes of wall time for 164 CPU minutes; it has
not been run on one. The first clean-clone run with the transmitter took 168 CPU minutes, with the
board line as an ltra element.
Release 3 took 112 and 136 CPU minutes in two clean-clone runs. In the run above the model bench took
208 s of one core at tt and 152 s to 159 s at the other corners.

One PRBS7 transient at ss_cold and 0.2 V (the bench deck that sign-off wrote, run alone with
`ngspice -b` on an idle machine) takes 47 s of one core with rx_input and rx_sum extracted and 17 s with
every leaf as its schematic; release 1 recorded 19 s for its schematic. Extraction writes one device per
finger, so the two drawn leaves hold 146 MOSFET and resistor instances in place of 30. One extracted
loopback run (`benches/loopback.sp` at ss_cold with `lo` high, 143 bits), timed before the transmitter's
benches were fixed, took 177 s of one core with the board line as a lossless `tline` element, against
81 s with the line shorted and 120 s with the ten-section LC ladder that the fixture now uses. A start-up record (1.77 us, 50 ps step limit) takes
about 4 minutes of one core at each corner. On the same commit, `make prelayout` took 648 s of wall time
and 66 CPU minutes, and `make crossings` 286 s and 16 CPU minutes, both run beside each other after
`.ci/run`.

## Budgets

Supply current at tt, 1.80 V, from the operating point and the sign-off run's power figure:

| part | current |
|---|---|
| input stage tail, steered between the pairs | 120 uA |
| upper folding sources, two of 200 uA (the nmos tail is drawn through them) | 400 uA |
| bias master and its four branches | 49 uA |
| class-AB output inverter at rest | about 100 uA |
| buffer and flip-flop, 400 Mb/s | about 15 uA |
| total, measured in the PRBS7 runs of both runs above | 648 to 669 uA (1.17 to 1.20 mW) |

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
| 30 fixed-seed samples, schematic (`make prelayout`) | 3.63 mV | 2.40 mV |
| 30 fixed-seed samples, rx_input and rx_sum extracted (`make`) | 3.42 mV | 2.63 mV |

Transmitter supply current at tt, 1.80 V, from the operating point of `tx_dc` and the power figure of
`tx_tran` in the sign-off run (schematic):

| part | current |
|---|---|
| bridge, from the 2 mA source | 1.99 mA |
| replica, 1/40 of the bridge | 50 uA |
| error amplifier and bias, `ibias` included | 52 uA |
| pre-driver and flip-flop at 400 Mb/s | 96 uA |
| total, PRBS7 at 400 Mb/s | 2.19 mA (3.94 mW, against 4.4 mW and a goal of 4.0 mW) |
| total with `lo` high, driver alone | 0.60 mA |

