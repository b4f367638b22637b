Design review table
===================

The findings of the reviews of the plan, of the first cells, of the signed-off block and of the damped block are listed below with the test or run that shows each fix.
Where the part that will show a fix is not built yet, the row names that part, and the matching row of signoff/pending stays open until it is built.
Test names are tcltest cases run by ``make test`` (file and case).
A sign-off run named here is ``signoff run signoff/distributed_lna.toml`` as run by .ci/run on a clean clone of the commit that added the row.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - finding
     - fix
     - shown by
   * - DR1 own extraction breaks every HBT and miscounts the spiral's pins
     - every npn13G2 is written from the generator's record, on the wiring nodes at its terminals, and every spiral as a three-terminal ``inductor2``
     - extract.test: extract-gain-devices, extract-spiral-line, extract-device-count, extract-foreign-net, wired-terminals, wired-wrong-net. Sign-off run of the first cells: lvs and pex of ``gain_cell`` and ``spiral_full`` pass on the own netlists. In the local sign-off run of e7af7df (in the working tree, not a clean clone), lvs and pex of ``distributed_lna`` pass on its own netlist, which writes its seven spirals as ``inductor2`` and its fifteen npn13G2 from the record, each terminal on the wiring network.
   * - DR2 the device rule of the reference design breaks the power row
     - cell current from the power row, padding with ``cap_cmim``
     - size.test: sizing-power-row holds the cells and the bias within 0.9 of the power row at 2.2 V and 125 C and both paddings positive. doc/sizing.md gives 26.38 mW predicted and 28.68 mW at the worst acceptance run (fast corner, 125 C, 2.2 V, where the reference resistor is 10 % low), with a cell input capacitance of 157 fF against a section of 500 fF.
   * - DR3 the noise budget at 125 C
     - sizing at 125 C, TopMetal2 coefficient in the spiral resistance
     - spiral_model.test: model-resistance-temperature shows the 3800 ppm/K coefficient. size.test: sizing-hot-search shows that the gate termination is chosen by its noise at the slow corner, 125 C and 1.8 V. doc/sizing.md prints equation 3 term by term at 27 and 125 C.
   * - DR4 the bandwidth fault reaches no bench
     - ``bandedge`` bench and the own row ``band_edge``
     - The row ``band_edge`` holds the upper 3 dB edge within 9.54 to 15.9 GHz, 25 % either side of the sized cutoff of 12.72 GHz, and is met after extraction at every corner and point, 11.90 to 13.55 GHz in the sign-off run of d7844e1. benches.test: bandedge-lowpass holds the bench to a hand figure. The fault ``bandwidth_as_written`` halves the section inductance only, as equation 5 as printed gives it, remakes everything from the sizing to the own extracted netlist and is judged by ``band_edge``. The sizing's gate termination search finds no candidate for the 35 ohm line that this leaves (S11 at best -7.72 dB against a bound of -11 dB, in the search runs of the fault's build on 441b7e9), so the fault's build stops and it stands in signoff/pending with its analysis. ngspice runs of the search's netlists of 441b7e9 to 30 GHz at the typical corner, -40 C and 2.2 V and 125 C and 1.8 V, outside the tests and outside signoff, put the edge of those lines at 16.63 to 17.18 GHz, past the row. The same runs of the clean pick gave 12.75 and 12.47 GHz against 12.84 and 12.49 GHz after extraction. The whole relation as printed, half L and half C, is the own fault ``line_as_written``, which the sizing refuses because the halved section of 250.2 fF cannot hold the cell, the spiral ends and the wiring. It is caught in the sign-off run of d7844e1.
   * - DR5 halving the emitter length changes nothing the model sees
     - the fault halves Nx in both generators
     - The fault ``emitter_halved`` halves the common-emitter Nx of the last section's cell (10 to 5) after the sizing, in what ``hoads schematic`` writes and in the block layout through a variant of the gain cell, and is judged by ``s21_avg`` on the extracted block. With the servo bias of the issue "A robust bias" the other cells take up most of the lost current. In the clean-clone CI run of 1e43a2c the least S21 fell by 0.60 dB to 12.31 dB, 3.31 dB above the row (1.84 dB to 10.65 dB with the mirror bias of 9280240). With the damped lines it fell by 0.89 dB to 10.43 dB, 1.43 dB above the row, in the clean-clone CI run of be3c3c3. It is not caught and stands in signoff/pending with its analysis. size.test: sizing-halved-drop still holds the sizing report's drop between 1.5 and 2.5 dB. It now reads 0.17 dB at the typical corner, 27 C and 2 V, so the case fails and is listed as a miss. The sizing-level fault ``emitter_halved_sizing`` is still caught by the sizing's refusal.
   * - DR6 the noise bench reads low
     - noiseless source and load, NF from the input noise
     - benches.test: noise-pad runs the sign-off noise bench on a matched 6.02 dB pad and holds its noise figure within 0.05 dB of the hand figures 5.330, 6.133 and 7.092 dB at -40, 27 and 125 C. size.test: deck-pad does the same for the sizing's own deck.
   * - DR7 the locked pending list could not carry the layout phase
     - the lock holds every unbuilt row
     - ``signoff lock`` passes in every sign-off run. The block is laid out, and its drc, lvs, pex and lef pass in the local sign-off run of e7af7df, so none of those rows stands in signoff/pending.
   * - DR8 S11 and ripple sized at one point
     - 20 corner runs before a sizing is accepted
     - size.test: sizing-accepted shows the 20 runs and their verdict, and target-just-inside and target-just-past hold each target at its bound. doc/sizing.md lists every run.
   * - DR9 spiral capacitance under-counted
     - Magic's TopMetal2 coefficients in the model, capacitance counted once
     - spiral_model.test: model-shunt-capacitance, model-shunt-spiral-full. extract.test: extract-spiral-shunt, extract-built-sparameters, extract-built-noise. Sign-off run of the review repairs, described under Spiral capacitance. On the block, each end of each of its seven spirals gets the model's shunt once, and pex of ``distributed_lna`` passes with 2270 fF of wiring in the local sign-off run of e7af7df.
   * - DR10 the compression bench could take half of CI
     - one transient per corner, at most 8 steps
     - benches/compression.sp drives 8 levels of 20 periods in one transient, and the row ``op1db`` runs once per corner. In the sign-off run of the commit that added it, the spec check with all seven benches took 37 s on 8 cores. benches.test: compression-limiter holds the bench to a tanh limiter within 1 dB. doc/ci_times.md gives the time of each part of CI on 2 cores from the benchmark run of 6c4beb6, in a fresh clone beside a copy of the shared lock with nothing else running: 20.4 minutes in all, of which the spec check took 743 s and the faults 278 s. The run of 1c7c9d6 before the startup bench saved only its vectors took 22.2 minutes, 916 s of it the spec check.

Review of the first cells
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - finding
     - fix
     - shown by
   * - RV1 the spiral model counts twice the shunt capacitance that the substrate sees
     - the oxide capacitance of ``spiral_shunt`` and ``hoads::spiral::shunt`` is the solid octagonal annulus under the turns with the perimeter coefficient on its two rims
     - spiral_model.test: model-shunt-spiral-full holds ``spiral_full`` at 42.94 fF against 42.94 fF by hand, within 2 %, and model-shunt-capacitance holds the two-turn hand geometry at 24.25 fF. extract.test: extract-built-sparameters and extract-built-noise compare the built extraction with the schematic form. ``make probe-nofill`` shows the cause of Magic's figure. The block's own netlist carries the same shunt for every spiral, and its pex passes in the local sign-off run of e7af7df.
   * - RV2 the bias rule drops the devices that the request names
     - ``sg13_lv_nmos`` and ``sg13_lv_pmos`` mirrors, each within 1.5 V between any two terminals at 2.2 V and during a supply ramp of 1 us or longer, hv devices only where that can't hold, named in the sizing report
     - The bias uses lv PMOS mirrors and no hv device, which doc/sizing.md states. The own row ``mos_vmax`` (1.5 V) is met on the schematic in the sign-off run of the commit that added the bias, as given under the second review's case 1. No mirror needed an NMOS device, so none is used.
   * - RV3 three code changes pass every test
     - a hand figure for the track length, cases for one and zero emitters, net names resolved within a count of steps
     - spiral.test: hand-track-length. views.test: views-one-emitter, views-zero-emitters. extract.test: equiv-self, equiv-cycle, equiv-shared-alias, equiv-loop-refused.
   * - RV4 a pending row for the block could hide a regression of a signed-off cell
     - the lock holds layout-phase rows for the block's own items only
     - ``signoff lock`` passes against the new lock in the sign-off run of the review repairs. ``gain_cell`` and ``spiral_full`` stand in the configuration with no pending row, and their drc, lvs and pex pass.

Before the repairs of RV3, equiv-cycle failed, because the two names of a cycle resolved to two different nets.
equiv-shared-alias, added with them, failed too, because a name written in two equiv lines kept only the last.
The other new cases passed before the change.
Net names are now joined as a forest in which every name points at one that Magic wrote earlier, and a table that loops is refused after as many steps as it has entries.

Review of the signed-off block
------------------------------

The block was signed off on a clean clone of b00a67a, and its review found SB1 to SB11.
Rows whose fix belongs to a later issue name that issue by its title, and the locked rows of signoff/pending that cover them stay open until it is done.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - finding
     - fix
     - shown by
   * - SB1 a second size that ends at 8 GHz puts the line peaking inside the rows' band
     - the second size is 3.1 to 12 GHz, and each size's ``band_edge`` row follows its own cutoff
     - The issue "A second size signed off: the 3.1 to 12 GHz spec". The locked limits of the second size are copied into signoff/distributed_lna_wide_band.limits.toml, and ``signoff lock`` passes with them. Every item of the second size stands in signoff/pending under ``distributed_lna_wide_band:*``.
   * - SB2 a second size in CI can pass the 45 minutes with 2 workers
     - every step measures CI with 2 workers in its own commit, and the benches write only what their figures read
     - doc/ci_times.md from the benchmark run of b30d4f5: 38.5 minutes on 2 cores for the one size with the damped lines and the stability_lead bench, 6.5 minutes inside the budget of 45 minutes. The benchmark run of 14deb1a gave 43.0 minutes before (20.4 minutes in the benchmark run of 6c4beb6). The stability, stability_lead and compression decks now step at 2 ps. ``signoff sim`` of the compression bench on the extraction of 4b3fa79 at the typical corner gave op1db 4.127 dBm at 0.5 ps, 4.074 dBm at 1 ps and 4.043 dBm at 2 ps, in 222 s, 126 s and 77 s. On the damped block at the slow corner, 125 C, 1.8 V the ring decay read 41.904 and 41.570 dB at 1 ps against 41.912 and 41.580 dB at 2 ps (stability and stability_lead, the 1 ps run by hand with ``signoff sim``, the 2 ps one from the clean-clone CI run of 84ca560). With 45 more runs of stability_lead the spec check took 1395 s against 1614 s, and the schematic rows 219 s against 287 s. The spec check grew from 743 s to 1614 s with the larger block and the 50 ns step of the startup bench's slow ramp, and a second size does not fit beside it without cutting the time. The second size is measured by the issue "A second size signed off: the 3.1 to 12 GHz spec".
   * - SB3 ``pdc_mismatch`` at the typical corner can't fail
     - 20 samples at the fast corner, 125 C and 2.2 V, and the power share from the extracted worst figure plus that spread
     - The own row ``pdc_mismatch`` runs 20 samples at the fast corner, 125 C and 2.2 V and holds mean plus three sigma at 30 mW (``statistic = "3sigma"``). ``hoads rows`` reads the statistic for the schematic column (rows.test: rows-3sigma-*, rows-statistic-*). The sizing's power target is the row less three sigma of the spread (sigma/mean 0.019) and less the power that extraction adds there, and a lower power after extraction is not taken as room. The clean-clone CI run of 1e43a2c gave sigma/mean 0.0188 there and extraction took 0.60 mW off. The sizing report prints the spread and the offset of the record layout/power_spread.tcl, which ``make power-spread`` writes from a sign-off run and its schematic rows. The figure after extraction stands in doc/datasheet.md.
   * - SB4 the whole-grid search picks terminations whose ring decay nothing checks
     - each candidate held to the step response and to mu with the lead, with 2 dB of margin for extraction
     - The issue "General generators, and the sizing across specs".
   * - SB5 a stretch row can't stand under a signoff key in the pending list
     - the project row ``unmet:stretch:flat_to``
     - signoff/pending held ``unmet:stretch:flat_to`` with the figure of the sign-off run of d7844e1, 8.45 GHz at the slow corner, -40 C, against 9.4 GHz, and CI printed it. With the damped lines of SB7 the row is met after extraction at every point, at least 9.75 GHz (slow_low_res corner, 125 C, 1.8 V) in the clean-clone CI run of 84ca560, so the project row is gone.
   * - SB6 the stability figure is read where it holds nothing
     - ``mu_min`` leaves out the points where both ports are passive and reflect at least 0.99, and the post log names the frequency of the least value
     - measure.test: mu-just-under, mu-just-over, mu-reflector-left-out, mu-reflector-edge, mu-active-ports-kept, mu-two-kept-minima, mu-only-reflectors. figures.test: stability-just-over, stability-just-under, stability-garbled. In the sign-off run of d7844e1 the least mu is 1.005 at 288 GHz (fast corner, -40 C, 1.8 V, and 1.00504 at every point of the fast and fast_high_res corners), against 1.000004 at 1 MHz before. At that point the 82 sweep points from 1 to 42 MHz are left out. At 288 GHz S11 is 0.986, S22 0.995 and S21 about -86 dB, so the figure is again set by a nearly lossless port and says little about the band, where the rows with a ground lead of SB7 will judge stability. A port that reflects more than it receives is active and always kept, so an oscillating port can't be left out.
   * - SB7 a few tens of pH of shared ground make the block conditionally stable
     - own rows ``stability_lead`` and ``ring_decay_lead`` with 50 pH, met by damping the lines' peaking
     - The bench ``stability_lead`` puts both ports on the bench ground and joins the block's ground to it through 50 pH. On the extraction of 4b3fa79 it gave mu_min from -0.127 (fast corner, -40 C, 2.2 V) to 0.477, least at 11 to 12 GHz at all 45 points (``signoff sim`` of that extraction). Port 1 set the least value: above the base line's cutoff S11 reached 0.96 while S21 was still 14 dB. The sizing now puts 4 times the source impedance across Lb1 and a resistor under each collector padding capacitor with its corner at the upper band edge, and takes DC blocks of 0.35 of the port impedance (sizing report, Damping and the ground lead, and the attempts in Design attempts). In the clean-clone CI run of 84ca560 both rows are met at all 45 points: mu_min at least 1.0016 (fast_high_res corner, -40 C, 1.8 V), least at 288 GHz at every point, where both ports nearly reflect, and ring_decay_lead at least 41.55 dB (slow corner, 125 C, 2 V). The locked pending rows of both are left out of signoff/pending, because nothing fails under them. The lead sweep of the sizing report gives mu 0.115 at 50 pH before and 1.002 after at the typical corner, 27 C and 2 V, and 0.530 at 100 pH after. benches.test: stability-lead, stability-lead-zero and stability-lead-reversed hold the bench's mu on a one-way stage whose only feedback is the common lead to a hand calculation within 1e-3. The damping costs 1.58 dB of the least S21 (11.32 dB against 12.90 dB) and 0.46 dB of the worst NF (4.299 dB against 3.841 dB), both after extraction.
   * - SB8 the bias spreads 11 % under mismatch
     - a bias whose current spread is a few per cent, with the requested NMOS mirror
     - A comparator holds the drop across Rd at the drop across a sense reference Rx. An ``sg13_lv_nmos`` mirror of the core current sinks that current through Rx and sets the comparator's tail and the drive node's sink. The core is made of separate devices, 4 of Nx=1 against 16 of Nx=10. ``hoads spread`` on the extracted block at the typical corner, 27 C and 2.2 V gave a supply current sigma/mean of 10.60 % before (9280240) and 2.03 % after (1e43a2c), each with the share of every device group (sizing report, Bias section). The core current agrees with delta VBE over Rp within 2.3 % at 27 C and 3.8 % at 125 C (the same section).
   * - SB9 one sign-off run writes 5.4 GB of waveforms
     - the startup bench saves only the supply current and the lv MOS terminal voltages
     - figures.test: startup-save-lv, startup-save-none, startup-save-missing, startup-save-garbled. In ``signoff sim signoff/distributed_lna.toml startup --corner typical`` on the extracted block, run with the deck before and after the change on d092f5d, one run folder (27 C, 2.0 V) fell from 124.5 MB to 2.1 MB, and values.csv and every post log of the nine points were the same. build/ held 5.8 GB after the CI run of b00a67a, 5.4 GB of it the spec check, and 332 MB after the sign-off run of d7844e1, 192 MB of it the spec check.
   * - SB10 the two sizing faults are caught by a route the specification does not name
     - ``bandwidth_as_written`` halves the inductors only and is judged by ``band_edge``, ``emitter_halved`` is built into the drawn block and judged by S21, and the sizing's refusals stay as the own faults ``line_as_written`` and ``emitter_halved_sizing``
     - Since the review of the damped block, ``bandwidth_as_written`` is built from the refused sizing and caught by ``band_edge`` and by ``line_delay`` (MR1 below). Before that, neither brief fault was caught by its row, and both stood in signoff/pending with their analysis. The sizing refuses the halved inductors at its gate termination search (S11 at best -7.72 dB over the 12 drawn candidates, against -11 dB, in the search runs of the fault's build on 441b7e9), so no block is built for ``band_edge`` to judge. Halving the common-emitter Nx of the last section's cell drops the least S21 by 1.84 dB to 10.65 dB, 1.65 dB above the row, in signoff's fault check of 16df1e2. ``line_as_written`` and ``emitter_halved_sizing`` are caught in the sign-off run of d7844e1. With the damped lines of SB7 the search still finds no candidate for the halved inductors (S11 at best -7.95 dB, in the search runs of the fault's build on the tree of 8a11d95, read by hand). The halved first-section cells of ``emitter_halved_sizing`` now pass the search and are refused at the sizing's acceptance runs, where NF reaches 4.40 dB at the slow corner, 125 C, 1.8 V against the target of 4.2 dB (``hoads size`` with the fault's patch on the tree of 8a11d95, run by hand), so the fault's expected message is that of this refusal.
   * - SB11 the coupling of neighbouring spirals is in no netlist
     - the mutual inductance of each neighbouring pair, and the stability benches run once with it
     - ``hoads coupling`` (``make coupling``) draws the centre lines of the spirals by the PCell's own vertex rule at the placements read from the block's GDS, checks 2247 probe points against the drawn metal, and sums the Neumann integral over straight segments. Neighbours along each line couple by -6.83 pH (k -0.0077), Lb3 and Lg1 by -7.55 pH, and the spirals across the channel by 0.59 to 4.53 pH (k at most 0.0036). At the far pairs Ld1 to Ld3 and Ld1 to Lb3 a dipole figure with its second-order term agrees with the sum over the same closed paths within 0.3 %, with the same sign. coupling.test holds the sum to hand cases. With the pairs as K elements in the extraction of 99b4bd7, both stability benches at all 45 points give the least mu_min unchanged (1.00467 and 1.00160) and the least ring decay 0.05 dB lower (41.843 and 41.500 dB, slow corner, 125 C, 2 V), so no row fails and the layout stays (record of that run in layout/coupling.tcl, printed in the sizing report). The first run of the record, on the block of 4b3fa79, showed that stability.sp at two points did not start from its operating point. signoff's own run at slow_low_res, 125 C, 2 V on the damped block did not either, and read 44.02 dB against 43.32 dB from the same deck with reltol 1e-4, run by hand. The stability decks now take reltol 1e-4, and measure.test: ring-decay-settled-inside, ring-decay-settled-past and ring-decay-settled-falling hold the refusal of an output that moves by more than 1 % of its peak before the step.

Review of the damped block and of the margin steps
--------------------------------------------------

The damped block of c381ad2 was read and simulated as for a tape-out review (TR1 to TR5), and the plan that follows it was read by a reviewer with no part in it (MR1 to MR5).
The repairs below came with the issue "Repairs from the review of the damped block".
The clean-clone CI run of 5548877 named here ran .ci/run on six cores. Its sign-off verdict was SIGNOFF OPEN, with the area row and emitter_halved on signoff/pending, and its datasheet check failed only because doc/datasheet.md had not been written from its figures, which the commit that added this section did.
The clean-clone CI run of 355a431 named in the rows TR1 to TR3 and MR2 also ran on six cores, beside the benchmark of the same commit on the other two. Its sign-off verdict was SIGNOFF OPEN, with the area row, emitter_halved and the band_edge entry of bandwidth_as_written on signoff/pending, 649 tests passed with two listed misses, and its datasheet check failed only because doc/datasheet.md had not yet been written from its figures, which the next commit did.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - finding
     - fix
     - shown by
   * - TR1 the block is stable only to about 57 pH of shared ground
     - the least mu from 3.1 to 40 GHz is printed beside each stability row, and the largest tolerated lead is recorded
     - The stability benches print ``mu_band``, the least mu from 3.1 to 40 GHz with every point kept, and its frequency, and doc/datasheet.md shows it beside both stability rows (measure.test: mu-band-*, figures.test: stability-band, stability-band-none, datasheet.test: sheet-stability-*). In the clean-clone CI run of 5548877 the least ``mu_band`` after extraction is 1.0297 (stability) and 1.0354 (stability_lead), both at 39.81 GHz at the slow corner, -40 C, 1.8 V, so mu is still falling at the top of that band. Below 3.1 GHz the DC blocks make both ports near lossless reflectors, where mu read 0.999993 at 3.47 MHz in three runs of the stability_lead bench, so the band starts at the rows' lower edge. With the issue "Noise margin with the ground lead held" the damping across Lb1 became a resistor of the source impedance in series with a capacitor that the sizing searches against the lead (size.test: damping-*, benches.test: sizing-lead-deck), and ``make lead-sweep`` records the largest lead that keeps mu_min at 1 or above to 5 pH (lead.test: lead-bracket-*, lead-next-*, lead-largest-*). On the extracted block of 1ed43b4, which 355a431 builds unchanged, it is 85 pH at the fast corner, -40 C, 2.2 V (mu 0.954 at 88 pH) and 119 pH at the typical corner, 27 C, 2 V; doc/datasheet.md prints both beside the stability rows with mu at 100 pH, 0.731 and 1.001, which binds nothing (datasheet.test: datasheet-leads*). In the clean-clone CI run of 355a431 stability_lead and ring_decay_lead are met at all 45 points after extraction, the least 1.0017 and 41.56 dB.
   * - TR2 the damping took most of the noise margin
     - NF at most 4.0 dB after extraction as a design target
     - Not reached. In the clean-clone CI run of 355a431 the worst NF after extraction is 4.30 dB at slow_low_res, 125 C, 1.8 V, as with the 200 ohm resistor (clean-clone CI run of be660d1), while the lead held rose from about 57 to 85 pH. The same extraction without any damping, by hand, gives 3.90 dB and mu -0.34 at 75 pH. The sizing report, section Noise with the ground lead held, records three attempts: a wider Lb1, which the PCell's least diameter rules out; the series resistor and capacitor, taken; and the collector damping moved above the band edge, 0.013 dB gained at 40 ohm before 75 pH is lost. doc/noise_split.md splits the worst point by device group from the .noise summary of each device (``make noise-split``, noise.test: noise-divider*, noise-sum-*): the common-emitter HBTs give 49 % of F - 1, the base line spirals 14 %, Rg2 and Rg1 20 %, the wiring 7 % and the resistor across Lb1 2.3 %.
   * - TR3 above 8 GHz the noise is far worse than the rows show
     - stretch row ``nf_upper``
     - The noise bench sweeps to the spec's upper band edge, which ``hoads size`` writes to build/size/band.spice, and prints ``nf_upper_db`` from 8 GHz to that edge (benches.test: noise-pad-upper, noise-upper-low-edge). In the clean-clone CI run of 355a431 it reads 6.02 dB after extraction and 4.79 dB on the schematic at slow_low_res, 125 C, 1.8 V, against 4.5 dB, so ``unmet:stretch:nf_upper`` stands in signoff/pending with its figure.
   * - TR4 an lv PMOS of the bias follows the supply
     - no lv device above 1.32 V
     - The issue "Bias headroom and a compact floorplan".
   * - TR5 one long bias strip sets a third of the area
     - a folded bias and an own row ``area`` of 0.8 mm2
     - The own row ``area`` holds the figure distributed_lna.area_um2 at 800000 um^2. It fails at 1016184 um^2 in the clean-clone CI run of 5548877 and stands in signoff/pending under ``distributed_lna:spec:area*``. ``hoads rows`` reports it as a figure of the layout and does not look for it on the schematic (rows.test: rows-layout, rows-layout-printed, rows-layout-bench-missing), and the datasheet takes it from the sign-off report (datasheet.test: sheet-area-row, sheet-area-row-none). The folded bias comes with the issue "Bias headroom and a compact floorplan".
   * - MR1 the halved inductors barely reach ``band_edge``
     - ``hoads size --keep-refused`` builds the refused design for the fault, and an own row ``line_delay`` holds the mean group delay of S21 within 15 % of the sized block's
     - A refused sizing writes nothing and exits 1, and with ``--keep-refused`` it writes the design with the refusals on the report's first line and its last line (size.test: command-refused, command-refused-kept, termination-none, termination-nearest-*, termination-kept-within). The fault's build runs ``make rebuild SIZE_OPTIONS=--keep-refused``. The sizing writes the delay of the sized block, 62.19 ps at the typical corner, 27 C, 2 V, against 56.38 ps for the two sections by hand, and the row holds 52.9 to 71.5 ps (size.test: sizing-line-delay-row, deck-pad). delay.test holds the bench's delay to an ideal two-section ladder by hand within 2 %, reads a wrapping phase, and judges curves 0.5 % inside and past each bound. In the clean-clone CI run of 5548877 both entries of the fault are caught: the halved inductors put the 3 dB edge at 14.39 to 16.11 GHz (9 of 45 points past 15.9 GHz, the worst at fast_high_res, -40 C, 2.2 V) and the delay at 43.74 to 46.11 ps (all 45 points under 52.9 ps, the worst at the slow corner, -40 C, 2.2 V). The clean block gives 10.64 to 11.92 GHz and 60.74 to 65.79 ps after extraction, and 53.08 to 58.27 ps on the schematic, which has no wiring, so the schematic's least delay at fast_high_res, -40 C, 2.2 V is 0.18 ps inside the row.
   * - MR2 a 100 pH row and a 4.0 dB noise target can't both be met by damping
     - the 100 pH case is printed and not binding, and other fixes than damping are tried
     - doc/datasheet.md prints mu at 100 pH from the lead record of 1ed43b4 and binds nothing; no row of CI holds it. The series resistor and capacitor across Lb1 hold 85 pH at the same worst NF as the 200 ohm resistor did at about 57 pH (clean-clone CI run of 355a431), so the damping's trade improved, but the three attempts of the sizing report show that damping alone still can't bring NF to 4.0 dB with 75 pH held. Separate ground returns for the input and output halves were not tried: the benches, their leads and their port references stay as they are.
   * - MR3 the stability figure is decided at a lossless through
     - ``mu_min`` also leaves out passive lossless points, and ``mu_band`` is printed
     - ``mu_min`` leaves out the points where both power sums of the columns of S lie from 0.98 to 1 and keeps every point where either is above 1 (measure.test: mu-through-*, figures.test: stability-band). In the clean-clone CI run of 5548877 the least ``mu_min`` after extraction is 1.005 at 57.5 MHz (stability, fast corner, -40 C, 2.0 V), at the edge of the DC blocks' reflecting region, and 1.002 at 275.4 GHz (stability_lead, fast corner, -40 C, 1.8 V), where the power sums have only just fallen under 0.98, so with the lead the row is still read near a lossless through.
   * - MR4 the margin steps use up the time that the second size needs
     - no 100 pH row in CI, and each step costs its benches
     - The second entry of ``bandwidth_as_written`` rebuilds the whole block once more. doc/ci_times.md gives the time of each part on 2 cores from the benchmark run of 7e01eb0: 35.9 minutes in all, against 38.5 minutes in the benchmark run of b30d4f5. The two entries of the fault took 184 and 187 s, side by side with the other faults, and the two faults of the own extraction, which now run extract.test alone through the test runner instead of the whole suite, took 3 s each against 139 and 134 s, so the faults took 427 s against 527 s. That benchmark ran in a fresh clone of 7e01eb0 on two cores while a clean-clone CI run of 7e01eb0 used six others of the machine for its first 896 s, that is the build, the tests, the schematic rows and about the first 9 minutes of the sign-off run; those parts may read long. That CI run of .ci/run, on six cores beside the benchmark, ended with exit status 0 after 896 s (661 s of sign-off, 81 s of the schematic rows), 616 tests passed and two listed misses, with SIGNOFF OPEN for the area row and emitter_halved, which signoff/pending holds. Neither run had the 100 pH lead, which no row of CI holds. With the issue "Noise margin with the ground lead held" the benchmark run of 355a431, on two cores while its clean-clone CI run used six others for its first 766 s, took 75 + 93 + 164 + 1458 s = 29.8 minutes against 35.9: the stability decks step their transients at 5 ps instead of 2 ps (ring_decay moved by 0.063 dB at the slow corner, 125 C, 2 V in hand runs on the extraction of be660d1) and carry a shunt of 1e12 ohm from every node, while the noise bench's sweep to 10.6 GHz, the damping search of the sizing and the lead deck's tests came in.
   * - MR5 a lower inner rail can't take Mn4 under 1.32 V
     - an hv cascode device or a series drop, at 1.32 V
     - The issue "Bias headroom and a compact floorplan".

emitter_halved was built with three more choices, each from c381ad2 by the fault's own build and judged at all 45 points of the extracted block: both units of the first section, one unit of the last section, and both devices of that unit (tests/faults/emitter_halved_choices). None takes ``s21_avg`` past 9 dB. signoff/pending gives the least S21 of each, its point and margin, and the collector currents of the four cells from an operating point.

Spiral capacitance
------------------

The spiral's shunt capacitance is counted once in each netlist.
The schematic uses ``inductor2`` from models/spiral.lib with ``shunt=1``, so the model holds the oxide capacitance of both ends and their substrate branches.
The own extraction deletes the PCell before Magic extracts the cell, so Magic sees only the drawn TopMetal1 leads.
It writes the spiral as ``inductor2`` with ``shunt=0``, and writes each end's branch as plain elements: the oxide capacitor from the port to an inner node, then the substrate resistor and capacitor from that node to ``sub``.
The values come from ``hoads::spiral::shunt``, which follows ``spiral_shunt`` in the model.

The oxide capacitance is that of a solid octagonal annulus from the inner diameter to the outer one, 3.233 aF/um² over its area and 31.175 aF/um on its outer and inner rims.
The gaps between turns (2.1 um) are narrow against the oxide under TopMetal2 (about 10.7 um), so the fringe of the inner edges ends on the next turn and the substrate sees the annulus.
For ``spiral_full`` (w 5 um, s 2.1 um, d 84.87 um, 3 turns) the figures are:

.. list-table::
   :header-rows: 1

   * - figure
     - total
     - run
   * - model before RV1, full fringe on every track edge
     - 81.3 fF
     - review of the first cells
   * - annulus with rim fringe, by hand and in the model
     - 42.94 fF
     - spiral_model.test: model-shunt-spiral-full
   * - Magic, the PCell as drawn
     - 20.90 fF
     - ``make probe-nofill``
   * - Magic, the PCell with TopMetal2.nofill (134/23) removed
     - 66.38 fF
     - ``make probe-nofill``

Magic's figure has no TopMetal2 fringe, because of the PCell's TopMetal2.nofill layer.
The kit's Magic technology reads 134/23 as ``obsm7`` wherever there is no TopMetal2, and ``obsm7`` is an obstruction of the TopMetal2 plane, so every track edge borders ``obsm7`` instead of empty space and none gets perimeter capacitance.
The tracks themselves stay ``metal7`` with their full area.
The 20.90 fF is area capacitance only: the TopMetal2 not over TopMetal1 (4671 um², 15.10 fF), the TopMetal1 underpass and leads (811 um², 4.58 fF) and about 1.2 fF of fringe on the lead stubs.
Its nearness to the annulus area term (21.43 fF) is a coincidence.
With 134/23 removed Magic gives 45.5 fF more, which is fringe on edges partly shielded by the next turn.
These figures come from ``make probe-nofill`` on the commit that added RV1, with the areas measured in KLayout in the same probe.

In that commit's ``make test`` run the own netlist of ``spiral_full`` holds 71.3 fF: 2 x 1.20 fF of Magic's leads, 2 x 21.47 fF of oxide and 2 x 12.99 fF of substrate.
The pex item passes, because that is more than half of Magic's 21.03 fF for the whole cell.
The substrate capacitance is in series with the oxide capacitance, so the total overstates what the spiral loads the line with.
The pex bar therefore checks little for a spiral cell, and the model's capacitance stands on the hand figure of the annulus.

The built extraction of ``spiral_full`` is simulated against its schematic form in extract.test.
In the same run the two-port parameters differed by at most 0.0297 dB and 0.435 degrees from 1 to 12 GHz, and the output noise by at most 0.0162 dB at 27 C and 0.0159 dB at 125 C.
Plain capacitors to the substrate, the form that the second review rejected, differ from the schematic form by 0.238 dB, 4.93 degrees and 0.093 dB in noise (spiral_model.test: model-plain-caught).
The noise comparisons hold 0.05 dB, half of that last figure, so that the fault ``spiral_substrate_dropped`` stays visible with the smaller shunt.

Second review of the plan
-------------------------

Five cases were raised by a second reading of the plan. Each is listed with what was done here.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - case
     - verdict
     - what was done
   * - 1 MOS devices in the bias see up to 2.2 V
     - fixed in the schematic
     - The mirrors are ``sg13_lv_pmos`` as requested, and Rs2 and Rs3 take up the supply beyond them, so that no lv device sees more than 1.5 V between two terminals (the largest drain-source voltage in the kit's cornerMOSlv library). No hv device is used. The own row ``mos_vmax`` holds the largest voltage between two terminals of every lv device at the operating point and during a fast and a slow ramp. In the sign-off run of the commit that added the bias it was met on the schematic at every corner and point, at most 1.248 V (slow_low_res, 125 C, 2.2 V). figures.test: startup-fast-lower and startup-slow-spread find the largest voltage in either ramp, and startup-hv refuses an hv device while no row covers it. The bias is not laid out.
   * - 2 the self-biased reference has no start-up branch
     - fixed in the schematic
     - Qs pulls the PMOS mirror on from zero current until Qk, a copy of the core's diode with four emitters, takes its base away. The own row ``startup`` compares the supply current at the end of a 1 us and a 100 us ramp from zero charge with that of the operating point. In the same sign-off run it was met on the schematic at every corner and point, at least 0.99994. figures.test: startup-slow-lower and startup-fast-lower take the lower of the two ramps. A netlist with Qs removed, run at the typical corner only, started too, and two of its nine runs stopped on a time step too small. So the row does not show that the branch is needed in simulation, only that the block starts.
   * - 3 nothing checks stability
     - met on the schematic
     - benches/stability.sp runs S-parameters from 1 MHz to 300 GHz and a current step at the input, with 1 nH in the supply lead and 0.1 nH in the ground lead, and the ports referenced to the block's own ground. The own rows ``stability`` (least mu above 1) and ``ring_decay`` (40 dB down 2 ns after the step) are met on the schematic at every corner and point, ring_decay at 41.8 dB at worst (slow, 125 C, 1.8 V). With the ports behind the ground lead the block oscillated (mu down to -0.54 near 11 GHz, and -0.017 with 30 pH), so it must share its ground with the stages around it, and doc/sizing.md records it. The cascode base lead lies inside the block and is not modelled until the layout's extraction. benches.test: stability-pad (mu of a matched pad, 4) and stability-decay (a coupling capacitor's decay by hand). The mechanism of the case was probed on the gain cell alone, as described below.
   * - 4 HBTs written from the record bypass the extracted wiring resistance
     - fixed
     - The generator records a point at the middle of every HBT terminal's pin. The own extraction labels each point on a copy of the cell reduced to metal and vias, so that Magic's resistance extraction puts a node there, and writes the HBT on those nodes with the resistor network between them and the ports. extract.test holds the built gain cell's emitter wire (built-emitter-resistance) and cascode base wire (built-cascode-base-resistance) to hand figures and requires the simulated gain to fall by the emitter wire (built-emitter-gain). The fault ``emitter_wiring_dropped`` plants the old form and must be caught by these tests.
   * - 5 the extracted netlist drops the spirals' substrate loss and noise
     - fixed
     - The own extraction writes each end's oxide capacitor to an inner node followed by the substrate resistor and capacitor. extract.test compares the built extraction with the schematic form in two-port parameters and noise, and spiral_model.test shows that plain capacitors to the substrate fail the same comparison. The fault ``spiral_substrate_dropped`` plants the old form and must be caught by these tests.

Wiring resistance of the gain cell
----------------------------------

The gain cell takes the emitter count of the sizing, 10. The figures below come from the ``make test`` run of the commit that set it.

.. list-table::
   :header-rows: 1

   * - wire
     - extracted
     - by hand
     - hand figure
   * - ``vss`` port to the emitter point of XQ1
     - 0.8107 ohm
     - 0.8107 ohm
     - Metal2 at 88 mohm/sq over 14.325 um of a 1.555 um wide plate
   * - ``casc`` port to the base point of XQ2
     - 0.6586 ohm
     - 0.6586 ohm
     - Metal1 at 110 mohm/sq over 13.65 um of a 2.28 um wide plate

With four emitters the same wires were 0.4966 ohm and 0.3908 ohm. The cascode base was fed through 3.87 ohm of Metal1 0.24 um wide before that.
Base resistance in the common-base device moves its emitter impedance toward the inductive side, which works against stability, so the feed is a plate under the whole base strip of XQ2, between the collector metal of XQ1 and the strip.
The plate lies under the Metal2 of the ``mid`` net.

The same run gave a transconductance 0.875 dB lower than with every wire shorted, at 6.70 mA and 1 GHz with the typical HBT models, inside the bound of 1.661 dB for an ideal device with the whole emitter wire in its emitter.
The emitter plate is fed from one end, so its wire grows with the emitter count; feeding it from both ends would halve it and is left for the block's layout.
The emitter point sits at the middle of the emitter plate, so the whole plate current is taken to flow from there.
With equal current in the emitters along the plate, the effective resistance is lower, so the extraction overstates the loss somewhat. This was not simulated.
Wiring resistance of the terminations
-------------------------------------

The own extraction also gives ``rppd``, ``cap_cmim`` and lv MOS devices a terminal point at each of their terminals.
The generator writes each point where the PCell draws the terminal: the middle of each resistor head, the middle of each capacitor plate and the middle of each source and drain strip.
The copy for the resistance network has the bodies of these devices erased as well, so that no device joins two nets.
Magic's capacitance on a resistor body is left out, because the kit's ``rppd`` model holds it.

The first run with these points showed 4.5 ohm in series with Rg1, Rg2 and the supply damping resistor.
The kit's ``via_stack`` PCell draws a single TopVia1 unless told otherwise, and Magic's technology gives 2.2 ohm for one TopVia1 and 9 ohm for each cut of Via1 to Via4.
Every Metal1 to TopMetal1 stack at a resistor head is now as wide as the head, with six rows of Via1 to Via4 and three rows of TopVia1.
The Rg2 tap and the vcc rail of the collector termination were widened in the same change.
Each figure below is the resistance of the extracted wires from the port to the terminal point, with a 1 A source in ngspice. The wires from Rg2 to ``ref`` and from the first unit of Ct to ``ref`` after the change are printed by the ``make test`` run of the commit that made it. The other figures come from the same deck run outside the tests, on the layout of that commit and on the layout before it.

.. list-table::
   :header-rows: 1

   * - wire
     - before
     - after
   * - Rg2 lower head to ``ref``
     - 4.57 ohm
     - 0.465 ohm, 0.445 ohm by hand
   * - Rg1 upper head to ``line``
     - 4.59 ohm
     - 0.513 ohm
   * - Rg2 upper head to ``tap``
     - 1.01 ohm
     - 0.610 ohm
   * - damping resistor to the decoupling
     - 4.56 ohm
     - 0.290 ohm
   * - damping resistor to ``vcc``
     - 1.42 ohm
     - 0.270 ohm
   * - first unit of Ct to ``ref``
     - 0.224 ohm
     - 0.216 ohm, 0.202 ohm by hand

wiring.test holds the Rg2 wire and the Ct wire to their hand figures within 10 %.
In the same run the DC resistance from ``line`` to ``ref`` rose by 1.016 ohm with the wiring, against 1.075 ohm in the wires of Rg2's two heads, and the real part of the impedance at ``ref`` at 5 GHz rose by 0.394 ohm.
The damping resistor of 5.41 ohm still carries about 0.56 ohm of wiring, 10 % of its value, and the sizing does not subtract it. Its effect on ring_decay is seen only once the block is extracted.

Cascode base inductance
-----------------------

``make probe-cascode`` runs benches/cascode_base_probe.sp, which drives a current into the node between the two HBTs of a gain cell (schematic devices, Nx = 4, typical HBT models, 27 C, 5.52 mA) and reads the real part of the impedance there from 1 to 300 GHz, with an inductance between the cascode base and an ideal ground.
Its run on the commit that added it gave these figures:

.. list-table::
   :header-rows: 1

   * - base lead inductance
     - least resistance
     - where it is negative
   * - 1 fH (none)
     - 11.0 ohm at 8.1 GHz
     - nowhere
   * - 50 pH
     - 3.33 ohm at 118 GHz
     - nowhere
   * - 200 pH
     - -13.7 ohm at 74 GHz
     - from 48.5 GHz up

The 50 pH of the case leaves the resistance positive in this probe, but a longer lead turns it negative well inside the devices' gain, so the case holds in kind.
The block's stability rows must therefore include the inductance of the cascode base lead and its decoupling.
The probe uses the schematic devices alone, so the change of the cascode base feed does not move these figures.
