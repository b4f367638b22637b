# Review table

The findings of the design review of the plan are listed below with the test or run that shows each fix.
Where the part that will show a fix is not built yet, the row names that part, and the matching row of signoff/pending stays open until it is built.
Test names are tcltest cases run by `make test` (file and case).
A sign-off run named here is `signoff run signoff/distributed_lna.toml` as run by .ci/run on a clean clone of the commit that added the row.

| finding | fix | shown by |
| --- | --- | --- |
| DR1 own extraction breaks every HBT and miscounts the spiral's pins | every npn13G2 is written from the generator's record, on the wiring nodes at its terminals, and every spiral as a three-terminal `inductor2` | extract.test: extract-gain-devices, extract-spiral-line, extract-device-count, extract-foreign-net, wired-terminals, wired-wrong-net; sign-off run of the first cells: lvs and pex of `gain_cell` and `spiral_full` pass on the own netlists. The block itself is not laid out yet. |
| DR2 the device rule of the reference design breaks the power row | cell current from the power row, padding with `cap_cmim` | not built: `hoads size` |
| DR3 the noise budget at 125 C | sizing at 125 C, TopMetal2 coefficient in the spiral resistance | spiral_model.test: model-resistance-temperature shows the 3800 ppm/K coefficient. The sizing at 125 C is not built. |
| DR4 the bandwidth fault reaches no bench | `bandedge` bench and the own row `band_edge` | not built: the sizing code and the benches |
| DR5 halving the emitter length changes nothing the model sees | the fault halves Nx in both generators | not built: the block's schematic and benches. The gain cell's generators take Nx from one sizes file. |
| DR6 the noise bench reads low | noiseless source and load, NF from the input noise | not built: the noise bench |
| DR7 the locked pending list could not carry the layout phase | the lock holds every unbuilt row | signoff lock passes in the sign-off run of the first cells. Note that the layout-phase rows of the block (drc, lvs, pex, lef, rebuilt, faults) had to be dropped in that landing, because nothing failed under them while the block has no layout. |
| DR8 S11 and ripple sized at one point | 20 corner runs before a sizing is accepted | not built: `hoads size` |
| DR9 spiral capacitance under-counted | Magic's TopMetal2 coefficients in the model, capacitance counted once | spiral_model.test: model-shunt-capacitance; extract.test: extract-spiral-shunt, extract-built-sparameters; sign-off run of the first cells, described below |
| DR10 the compression bench could take half of CI | one transient per corner, at most 8 steps | not built: the compression bench and the time table |

## Spiral capacitance

The spiral's shunt capacitance is counted once in each netlist.
The schematic uses `inductor2` from models/spiral.lib with `shunt=1`, so the model holds the oxide capacitance of both ends and their substrate branches.
The own extraction deletes the PCell before Magic extracts the cell, so Magic sees only the drawn TopMetal1 leads.
It writes the spiral as `inductor2` with `shunt=0`, and writes each end's branch as plain elements: the oxide capacitor from the port to an inner node, then the substrate resistor and capacitor from that node to `sub`.
The values come from `hoads::spiral::shunt`, which follows `spiral_shunt` in the model.

The sign-off run of the first cells decided this placement.
For `spiral_full` (w 5 um, s 2.1 um, d 84.87 um, 3 turns), that run gave these figures:

| figure | value |
| --- | --- |
| Magic's capacitance of the whole cell, spiral included (its own extraction in the pex check) | 21.03 fF |
| capacitance of the own netlist that pex counts | 109.6 fF |
| of which Magic's leads | 2 x 1.20 fF |
| of which oxide, each end | 40.6 fF |
| of which substrate, each end | 13.0 fF |

The pex item passes, because the own netlist holds more than half of Magic's figure.
Magic's figure is far below the model's. The cause was not traced.
The pex bar therefore checks little for a spiral cell, and the model's capacitance stands on the Magic coefficients alone (model-shunt-capacitance).
The substrate capacitance is in series with the oxide capacitance, so the 109.6 fF counts more than the spiral loads the line with.

The built extraction of `spiral_full` is simulated against its schematic form in extract.test.
In the CI run of the first cells, the two-port parameters differed by at most 0.030 dB and 0.44 degrees from 1 to 12 GHz, and the output noise by at most 0.016 dB at 27 and 125 C.

## Second review of the plan

Five cases were raised by a second reading of the plan. Each is listed with what was done here.

| case | verdict | what was done |
| --- | --- | --- |
| 1 thin-oxide MOS devices in the bias see up to 2.2 V | not built yet | The bias is not drawn. Its rule: every bias device that can see `vcc` must be a thick-oxide device (`sg13_hv_nmos`, `sg13_hv_pmos`), and an own binding row must hold the largest MOS terminal voltage to the kit's rating at 2.2 V and during power-up. The case stands with `unbuilt:cell:bias` in signoff/pending. |
| 2 the self-biased reference has no start-up branch | not built yet | The bias is not drawn. Its rule: a start-up branch that releases once the reference runs, and an own binding row from a `vcc` ramp that starts with every capacitor discharged, fast and slow, at every corner and temperature, checking the final supply current. The case stands with `unbuilt:cell:bias`. |
| 3 nothing checks stability | not built yet | The block and its benches are not built. Its rule: own binding rows on the extracted netlist for the stability factor above 1 from 1 MHz to fT and for a disturbed transient that decays, with estimated lead inductance in the cascode base, emitter and supply. The case stands with `unbuilt:view:pre_extraction`. The mechanism was probed on the gain cell alone, as described below. |
| 4 HBTs written from the record bypass the extracted wiring resistance | fixed | The generator records a point at the middle of every HBT terminal's pin. The own extraction labels each point on a copy of the cell reduced to metal and vias, so that Magic's resistance extraction puts a node there, and writes the HBT on those nodes with the resistor network between them and the ports. extract.test holds the built gain cell's emitter wire to the hand figure (built-emitter-resistance) and requires the simulated gain to fall by it (built-emitter-gain). The fault `emitter_wiring_dropped` plants the old form and must be caught by these tests. |
| 5 the extracted netlist drops the spirals' substrate loss and noise | fixed | The own extraction writes each end's oxide capacitor to an inner node followed by the substrate resistor and capacitor. extract.test compares the built extraction with the schematic form in two-port parameters and noise, and spiral_model.test shows that plain capacitors to the substrate fail the same comparison. The fault `spiral_substrate_dropped` plants the old form and must be caught by these tests. |

## Wiring resistance of the gain cell

In the CI run of the wired extraction, the built gain cell held 0.4966 ohm from the `vss` port to the emitter point of XQ1, against 0.4966 ohm by hand (Metal2 at 88 mohm/sq over 8.775 um of a 1.555 um wide plate).
The same run gave a transconductance 0.372 dB lower than with every wire shorted, at 5.52 mA and 1 GHz with the typical HBT models, inside the bound of 0.879 dB for an ideal device with the whole wire in its emitter.

The point sits at the middle of the emitter plate, so the whole plate current is taken to flow from there.
With equal current in the four emitters along the plate, the effective resistance is lower, about 0.43 ohm by an estimate that was not simulated, so the extraction overstates the loss slightly.
The cascode base of XQ2 is fed through 3.87 ohm of narrow Metal1, which the block's layout can widen.
Only cells with HBTs get a resistance network. The copy for it has the HBT, tie and diffusion layers erased, which would also cut MOS and resistor devices, so cells that hold those need their own terminal points before the same method serves them.

## Cascode base inductance

`make probe-cascode` runs benches/cascode_base_probe.sp, which drives a current into the node between the two HBTs of a gain cell (schematic devices, Nx = 4, typical HBT models, 27 C, 5.52 mA) and reads the real part of the impedance there from 1 to 300 GHz, with an inductance between the cascode base and an ideal ground.
Its run on the commit that added it gave these figures:

| base lead inductance | least resistance | where it is negative |
| --- | --- | --- |
| 1 fH (none) | 11.0 ohm at 8.1 GHz | nowhere |
| 50 pH | 3.33 ohm at 118 GHz | nowhere |
| 200 pH | -13.7 ohm at 74 GHz | from 48.5 GHz up |

The 50 pH of the case leaves the resistance positive in this probe, but a longer lead turns it negative well inside the devices' gain, so the case holds in kind.
The block's stability rows must therefore include the inductance of the cascode base lead and its decoupling.
