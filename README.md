# onda-rail

onda-rail is an SLVS-400 receiver lane for SKY130 that recovers 400 Mb/s data at any input common mode
from 0.1 V to 0.3 V below the supply. A 100 ohm on-chip termination feeds a complementary input stage
whose tail current is steered between an NMOS and a PMOS pair by a constant-gm current switch. A folded
summing stage adds the four drain currents and closes them into a transimpedance stage with a class-AB
output, which drives an inverter buffer and a sky130_fd_sc_hd__dfxtp_1 flip-flop clocked by the system.
Every block is hand-written SPICE on the kit's 1.8 V devices.

```
  per leg: 50R --- 2 nH ---+-- inp --+------+--[pmos pair]-- fpp,fpn --+
                         0.5 pF      | 100R |  [nmos pair]-- fnp,fnn --+--[folded summing]--sum--[class-AB inverter]--out--[rx_buf]--rxo--D dfxtp_1 Q-- dout
           50R --- 2 nH ---+-- inn --+------+  [current switch]        |          |____ 10 kohm ____|                        CLK <-- clk
                         0.5 pF                   ^ vbp, vref          |
                                                  +--------------------+-- bias master <-- ibias (10 uA)
```

## Results

Each row has two figures, from two runs of the same benches, limits and corners on 2026-12-24:

- **extracted**: `signoff run signoff/onda_rail.toml` (the run of `make` and CI; file
  `build/signoff/onda_rail/spec/table.md`), with rx_input and rx_sum drawn and their extracted netlists
  (devices and wiring capacitance) simulated, and rx_term, rx_buf and the flip-flop as schematics.
- **schematic**: `make prelayout` (`signoff run prelayout/onda_rail.toml`, outside CI), the same lane with
  every leaf as its schematic.

Both keep the estimated wire loads between blocks in `circuits/rx_lane.spice`. The two model rows come
from the model bench, which takes its parameters from its own block benches on the netlists of that
run, so their columns say which netlists the model was fitted to. The datasheet (`doc/datasheet.rst`)
gives every figure with its corner and the model's parameters. The corners are tt (1.80 V,
27 C), ss_cold (1.62 V, -20 C), sf_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -20 C);
the worst corner follows each figure. Sign-off's table marks every row "met on the schematic" because
rx_term and rx_buf are not drawn; its notes list the leaves simulated without a layout.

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

Extraction adds 40 to 100 ps to the 200 mV step delay (tt: 626 to 666 ps on the schematic, 675 to 742 ps
extracted; ss_hot: 814 to 880 ps and 882 to 983 ps), most at vdd - 0.3 V, where the nmos pair's folding
nodes carry the most wiring. The extracted run, made by `.ci/run` in a clean clone, ends in
`SIGNOFF PASS`. Its two planted faults were caught: `nmos_drains_swapped` by `prbs7_typical` (63 errors at
tt, vdd - 0.3 V) and `vcn_vss` (the lower cascode gates of rx_sum on vss, in its schematic and layout
script) by `model_delay` (100%, no edge). The same run records three unbounded stretch rows at every
corner: the input-referred noise estimate (488 to 612 uV at 0.2 V, 302 to 398 uV at 1.2 V) and the
variation of the input pairs' total transconductance over common mode (36% to 49%). What is not built
stands in `signoff/pending`: rx_term and rx_buf are not drawn, and there is no transmitter.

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

rx_input and rx_sum are drawn (see Layout); their schematics carry no wire loads of their own, since
extraction gives them. rx_term and rx_buf are not drawn.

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
    make prelayout   # the lane on its schematics alone, for the schematic column above (outside CI)
    make crossings   # the crossing corners (outside CI; see the design notes)
    make plots       # the datasheet's curves from the last sign-off run

`.ci/run` installs the Python packages, runs `make test` and `make`, and prints `signoff/pending`.

`.ci/run` on a clean clone with an empty HOME (tests, stimuli, both layouts and the three sign-off runs
with their three planted faults, rx_input and rx_sum extracted, the model bench at every corner) took
1031 s of wall time and 112 minutes of CPU time on this machine with 8 cores on 2026-12-24, of which the
spec check of `signoff/onda_rail.toml` took 791 s and its two faults 178 s. A later clean-clone run,
whose commit changed only documents, took 1207 s and 136 minutes of CPU time. The model bench took 204 s of
one core at tt, where it also runs its comparison transient, and 148 s to 158 s at the other corners.
Before the core was drawn the whole run took 5 minutes, and with the core drawn but no model 1044 s. It
has not been timed on fewer cores.

One PRBS7 transient at ss_cold and 0.2 V (the bench deck that sign-off wrote, run alone with
`ngspice -b` on an idle machine) takes 47 s of one core with rx_input and rx_sum extracted and 17 s with
every leaf as its schematic; release 1 recorded 19 s for its schematic. Extraction writes one device per
finger, so the two drawn leaves hold 146 MOSFET and resistor instances in place of 30.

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
