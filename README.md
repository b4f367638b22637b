# HOADS

HOADS is a Tcl sizing tool that turns a wideband amplifier specification into a sized, laid out and signed-off distributed low-noise amplifier on IHP SG13G2.
It is proved on one block, `distributed_lna`, a two-section distributed LNA for a 3.1 to 10.6 GHz UWB receiver, built from npn13G2 cascode gain cells, MOS bias mirrors, rppd terminations, cap_cmim decoupling and TopMetal2 spirals.

## Required tools

| tool | used for |
| --- | --- |
| tclsh 8.6 with tcllib | the tool itself and its tests |
| xschem | schematics and their netlists |
| ngspice 45 | every simulation |
| Magic 8.3 | layout generators and the wiring extraction |
| KLayout with the kit's PCells (library SG13_dev) | every device of a layout |
| OpenVAF | the Verilog-A model of the block |
| `signoff` | sign-off of DRC, LVS, extraction and the specification |

The kit is read from `$PDK_ROOT/ihp-sg13g2`.
Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Commands

| command | what it does |
| --- | --- |
| `make` | builds every view from source and runs the sign-off |
| `make test` | runs the tests, ending with a line `N passed, N failed` |

The views can be built one by one with `make views`, `make layout` (the same as `make gds`), `make netlists` and `make extract`.
Everything built goes to build/.

## Cells

| cell | contents | ports |
| --- | --- | --- |
| `gain_cell` | common-emitter and common-base npn13G2 with the same emitter count | `in`, `out`, `casc` (cascode base), `vss` |
| `spiral_full` | one `inductor2` TopMetal2 spiral of a full line section, 1.6 nH | `LA`, `LB` on TopMetal1, `sub` |
| `distributed_lna` | the block | `in`, `out`, `vcc`, `vss` (not laid out yet) |

The layout of each cell is a Magic Tcl file in layout/ that places KLayout PCells written to build/pcells/ and read with `gds readonly true`.
Each generator also writes a record of its devices (build/record/), which the own extraction uses.

## Extraction

Magic can't extract an `inductor2`, and it finds one unconnected emitter in an npn13G2, so the netlist that is signed off is the project's own (`make extract`, build/extract/CELL.spice).
Magic extracts the wiring capacitance of the cell with every spiral reduced to its TopMetal1 ports.
Each npn13G2 is then written from the record with its emitter count, and each spiral as a three-terminal `inductor2` (models/spiral.lib) with its shunt capacitance switched off by `shunt=0`.
The generator also records a point at the middle of each HBT terminal's pin (build/record/CELL.taps). Magic's resistance extraction runs on a copy of the cell with those points labelled, and every HBT terminal is connected to the network node at its point, so the wiring resistance between the ports and the devices stays in the netlist.
The shunt capacitance of each spiral end is written as a plain capacitor to an inner node, which reaches the substrate through the model's substrate resistance and capacitance, so that the substrate loss and its noise stay in the netlist.

## Specification

signoff/distributed_lna.limits.toml is a copy of the locked specification, made with `rsync -rl --exclude pending ../shared/lock/ .`.
signoff/pending lists every row, cell, view and fault not met or not built yet, and the own test cases that fail (`miss:FILE:CASE`).
