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

Every figure below comes from the sign-off run `signoff run signoff/onda_rail.toml` (file
`build/signoff/onda_rail/spec/table.md`), on the schematic netlists with estimated wire loads, at the
corners tt (1.80 V, 27 C), ss_cold (1.62 V, -20 C), sf_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C) and
ff_cold (1.98 V, -20 C). No block is drawn yet, so no figure is from an extracted layout.

| row | limit | worst | where | status |
|---|---|---|---|---|
| PRBS7, 400 Mb/s, 100 mV, at 0.1, 0.2, 0.9 V and vdd - 0.3 V (errors in 127 bits) | 0 | 0 | every corner | met, schematic |
| delay spread over those four common modes, 200 mV step | 300 ps | 97 ps | ss_hot | met, schematic |
| duty cycle, 200 MHz clock, 100 mV, 0.2 V | 45% to 55% | 51.5% | ss_hot | met, schematic |
| input offset sigma, 30 samples | 5 mV | 3.30 mV | tt, 0.2 V (2.35 mV at 1.2 V) | met, schematic |
| supply power, PRBS7 at 400 Mb/s | 1.8 mW | 1.19 mW | tt, 0.1 V | met, schematic |
| PRBS15 through the model with +3 sigma offset | 0 | | | not built (pending) |
| model against transistors, delay at 0.2 V | 15% | | | not built (pending) |
| PRBS7 at 600 Mb/s (stretch) | 0 | 0 | tt | met, schematic |
| delay spread, 0.1 V to vdd - 0.3 V in 50 mV steps (project row) | 300 ps | 104 ps | ss_hot | met, schematic |
| PRBS7 at 100 mV between the specified common modes (project row) | 0 | 0 | every corner | met, schematic |
| received swing at the pins (project row) | at least 98 mV | 100 mV | every corner | met, schematic |
| transimpedance loop phase margin (project row) | at least 45 degrees | 78 degrees | sf_cold, vdd - 0.3 V | met, schematic |

The run ends in `SIGNOFF OPEN`, not `SIGNOFF PASS`: the model rows and the parts listed in
`signoff/pending` are not built yet.

## Blocks

| block | file | ports | function |
|---|---|---|---|
| rx_term | circuits/rx_term.spice | inp inn vss | 100 ohm differential termination, two 5.73 um x 2.25 um res_high_po in parallel |
| rx_input | circuits/rx_input.spice | inp inn fnp fnn fpp fpn vbp vref vdd vss | PMOS and NMOS pairs, PMOS tail, current switch and the mirror into the NMOS tail |
| rx_sum | circuits/rx_sum.spice | fnp fnn fpp fpn out ibias vbp vref vdd vss | bias master, folded summing stage, class-AB output inverter with 10 kohm feedback |
| rx_buf | circuits/rx_buf.spice | in out vdd vss | two inverters; the first is a copy of the rx_sum output inverter |
| rx_lane | circuits/rx_lane.spice | inp inn ibias clk rxo dout vdd vss | top level with the kit flip-flop and estimated wire loads between blocks |

## Building and signing off

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice
and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run
that ends in `SIGNOFF OPEN` has failed only on the rows listed in `signoff/pending`.

On a fresh machine:

    make          # writes the bench stimuli, then runs `signoff run signoff/onda_rail.toml`
    make test     # the tests of the Python measures (pytest)

`.ci/run` installs the Python packages, runs both and prints `signoff/pending`.

`.ci/run` on a clean clone (tests, stimuli, the whole sign-off run with its planted fault) took 5 minutes of wall time and 36 minutes of CPU time on this machine with 8 cores, of which `signoff run` took 288 s. It has not been timed on fewer cores. One PRBS7 transient at ss_cold
takes 19 s of one core.

## Budgets

Supply current at tt, 1.80 V, from the operating point and the sign-off run's power figure:

| part | current |
|---|---|
| input stage tail, steered between the pairs | 120 uA |
| upper folding sources, two of 200 uA (the nmos tail is drawn through them) | 400 uA |
| bias master and its four branches | 49 uA |
| class-AB output inverter at rest | about 100 uA |
| buffer and flip-flop, 400 Mb/s | about 15 uA |
| total, measured in the PRBS7 run | 640 to 661 uA (1.16 to 1.19 mW) |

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
| sign-off run, 30 fixed-seed samples | 3.30 mV | 2.35 mV |
