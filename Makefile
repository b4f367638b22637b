PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT := $(PDK_ROOT)/ihp-sg13g2
export OMP_NUM_THREADS := 1
export OMP_WAIT_POLICY := PASSIVE

MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
# xschem keeps only the last --tcl option, so every setting goes into one; the project's
# symbols and sub-schematics are found through the library path
XSCHEM := xschem --rcfile $(KIT)/libs.tech/xschem/xschemrc -n -s -q -x \
    --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'

CELLS := gain_cell spiral_full
PARTS := gate_termination drain_termination bias distributed_lna line_full line_half dc_block pad_base pad_collector
VIEWS := $(CELLS:%=xschem/%.sch)
CAPACITORS := dc_block pad_base pad_collector
LAID := $(CELLS) gate_termination drain_termination bias line_full line_half $(CAPACITORS)
GDS := $(LAID:%=build/gds/%.gds)
NETLISTS := $(LAID:%=build/netlists/%.spice) build/netlists/distributed_lna.spice
EXTRACTED := $(LAID:%=build/extract/%.spice) build/extract/distributed_lna.spice

.PHONY: all views layout gds lef netlists extract test signoff clean size
all: signoff

# the sizing report, from the default spec; a sizing that misses a step 8 target exits 1
size:
	tclsh hoads size

# the sized netlist and sizes for the views and tests; the committed report is left alone
build/size/sizes.tcl build/size/distributed_lna.spice build/size/band.spice &: hoads lib/hoads/*.tcl specs/uwb.spec signoff/distributed_lna.limits.toml models/spiral.lib \
    layout/wiring.tcl layout/spread_before.tcl layout/spread.tcl layout/lead_sweep.tcl layout/coupling.tcl layout/power_spread.tcl
	tclsh hoads size --report build/size/sizing.md

# generated views land in build/views and are compared with the committed ones by signoff
views: build/sizes.tcl
build/sizes.tcl: hoads lib/hoads/*.tcl layout/sizes.tcl
	tclsh hoads views

# Everything again from the spec file, for the faults that change the sizing or a generator.
# SIZE_OPTIONS=--keep-refused goes on with a design that the sizing refuses, which only a fault's
# build asks for; a refusal without it writes no sizes, so the build stops.
SIZE_OPTIONS ?=
.PHONY: rebuild
rebuild:
	rm -rf build/size build/sizes.tcl build/views build/pcells build/record build/gds build/lef build/netlists build/extract
	tclsh hoads size --report build/size/sizing.md $(SIZE_OPTIONS) || test -s build/size/sizes.tcl
	$(MAKE) update-views
	$(MAKE) netlists extract

# the block's schematics and symbols, from the sizing
views: build/views/distributed_lna.sch
build/views/distributed_lna.sch: build/size/sizes.tcl hoads lib/hoads/*.tcl xschem/gain_cell.sym
	tclsh hoads schematic

# after a change of the sizes: take the generated schematics and symbols into xschem/ and the LEF into lef/
.PHONY: update-views
update-views: views build/lef/distributed_lna.lef
	cp $(CELLS:%=build/views/%.sch) xschem/
	cp build/lef/distributed_lna.lef lef/
	for view in $(PARTS:%=%.sch) $(PARTS:%=%.sym); do \
	    if [ -f build/views/$$view ]; then cp build/views/$$view xschem/; fi; \
	done

layout gds: $(GDS) build/gds/distributed_lna.gds
build/gds/gate_termination.gds build/gds/drain_termination.gds build/gds/bias.gds build/gds/line_full.gds build/gds/line_half.gds \
    $(CAPACITORS:%=build/gds/%.gds): build/size/sizes.tcl lib/hoads/netlist.tcl
# the block places every part as built
build/gds/distributed_lna.gds: $(filter-out build/gds/spiral_full.gds,$(GDS)) build/size/sizes.tcl lib/hoads/netlist.tcl
build/gds/%.gds: layout/%.tcl layout/common.tcl layout/pcells.py build/sizes.tcl
	@mkdir -p build/gds build/log
	echo 'if {[catch {source build/sizes.tcl; source $<} message]} { puts stderr "magic: $$message"; exit 1 }; quit -noprompt' \
	    | $(MAGIC) > build/log/$*.layout.log 2>&1 || (tail -20 build/log/$*.layout.log; exit 1)
	@test -s $@ || (echo "no GDS written for $*"; tail -20 build/log/$*.layout.log; exit 1)

lef: build/lef/distributed_lna.lef
build/lef/%.lef: build/gds/%.gds xschem/%.sym layout/lef.tcl
	@mkdir -p build/lef build/log
	echo 'set cell $*; if {[catch {source layout/lef.tcl} message]} { puts stderr "magic: $$message"; exit 1 }; quit -noprompt' \
	    | $(MAGIC) > build/log/$*.lef.log 2>&1 || (tail -20 build/log/$*.lef.log; exit 1)
	@test -s $@ || (echo "no LEF written for $*"; tail -20 build/log/$*.lef.log; exit 1)

netlists: $(NETLISTS)
build/netlists/distributed_lna.spice: $(PARTS:%=xschem/%.sch) $(PARTS:%=xschem/%.sym) xschem/gain_cell.sch xschem/gain_cell.sym
build/netlists/%.spice: xschem/%.sch
	@mkdir -p build/netlists $(HOME)/.xschem
	$(XSCHEM) -o build/netlists -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || (echo "xschem wrote no .subckt $* in $@"; exit 1)

extract: $(EXTRACTED)
build/extract/%.spice: build/gds/%.gds build/netlists/%.spice layout/extract.tcl layout/flat_capacitance.tcl hoads lib/hoads/extract.tcl lib/hoads/files.tcl
	@mkdir -p build/extract build/log
	rm -f build/extract/$*/magic.spice
	echo 'set cell $*; if {[catch {source layout/extract.tcl} message]} { puts stderr "magic: $$message"; exit 1 }; quit -noprompt' \
	    | $(MAGIC) > build/log/$*.extract.log 2>&1 || (tail -20 build/log/$*.extract.log; exit 1)
	tclsh hoads extract $*

# the supply current's spread under mismatch by device group, on the extracted block, for the sizing report
.PHONY: spread
spread: build/extract/distributed_lna.spice
	tclsh hoads spread build/extract/distributed_lna.spice layout/spread.tcl "the extracted block of $$(git rev-parse --short HEAD)"

# pdc_mismatch and pdc at its point on the extracted block and the schematic, from the last sign-off
# run and schematic rows in build/, recorded in layout/power_spread.tcl for the sizing report; not part of CI
.PHONY: power-spread
power-spread:
	tclsh hoads power-spread "the sign-off run of commit $$(git rev-parse --short HEAD)" \
	    build/signoff/distributed_lna/spec/values.csv build/signoff/distributed_lna.sim.dc/spec/values.csv

# the shortest bench of each row at the corners where the ranges cross, outside CI
CROSSING := slow_cold:-40:1.8 fast_hot_low:125:1.8 fast_devices_high_passives:125:1.8 \
    slow_devices_low_passives:-40:2.2 fast_mos_slow_hbt:125:1.8 slow_mos_fast_hbt:-40:2.2
.PHONY: crossing
crossing: extract netlists build/size/band.spice
	for point in $(CROSSING); do \
	    corner=$${point%%:*}; rest=$${point#*:}; \
	    signoff sim benches/crossing.toml dc startup sparam noise bandedge stability stability_lead --corner $$corner \
	        --at temp=$${rest%%:*} --at vdd=$${rest#*:} --samples 0 --out build/crossing/$$corner > build/log/crossing.$$corner.log 2>&1 \
	        || { tail -20 build/log/crossing.$$corner.log; exit 1; }; \
	done
	tclsh benches/crossing_table.tcl "the extracted block of $$(git rev-parse --short HEAD)" \
	    $(foreach point,$(CROSSING),build/crossing/$(firstword $(subst :, ,$(point)))/spec/values.csv)

# the NF of the extracted block by device group at the point of the worst nf_avg of the last
# sign-off run, into doc/noise_split.md; not part of CI
.PHONY: noise-split
noise-split: extract
	tclsh hoads noise-split build/signoff/distributed_lna/spec/values.csv doc/noise_split.md \
	    "the extracted block of $$(git rev-parse --short HEAD), against the sign-off run of the same commit"

# the lead bench on the extracted block against the inductance of the shared ground lead, at the
# fast corner, -40 C, 2.2 V and at the typical corner, 27 C, 2 V: the leads of LEADS, then the
# largest lead that keeps mu at 1 or above to LEAD_RESOLUTION in at most LEAD_STEPS more runs at
# each point, into layout/lead_sweep.tcl, which the sizing report and the datasheet print; not part of CI
LEADS := 0 25p 50p 75p 100p 150p
LEAD_POINTS := fast:-40:2.2 typical:27:2.0
LEAD_RESOLUTION := 5p
LEAD_STEPS := 4
.PHONY: lead-sweep
lead-sweep: extract netlists build/size/band.spice
	@mkdir -p build/log
	tclsh hoads lead-sweep layout/lead_sweep.tcl "the extracted block of $$(git rev-parse --short HEAD)" \
	    $(LEAD_RESOLUTION) $(LEAD_STEPS) "$(LEADS)" "$(LEAD_POINTS)"

# the wiring capacitance of the line nodes, which the sizing takes off the padding; it is
# committed, and taken again by hand after a change of the block layout
.PHONY: wiring
wiring: build/extract/distributed_lna.spice
	tclsh hoads wiring

# the spirals' mutual inductance from the block's GDS and extraction, and both stability benches
# at every corner with and without it as K elements, recorded in layout/coupling.tcl; the record
# is committed, and the benches take about half an hour on two cores
.PHONY: coupling
coupling: build/gds/distributed_lna.gds build/extract/distributed_lna.spice
	tclsh hoads coupling

# the Verilog-A model, fitted to the block's netlist at the typical corner; only the .va is committed
.PHONY: model
model: build/netlists/distributed_lna.spice
	tclsh hoads model
	@mkdir -p build/model
	openvaf models/distributed_lna_model.va -o build/model/distributed_lna_model.osdi

test: views extract netlists build/size/sizes.tcl
	tclsh tests/all.tcl

signoff: extract netlists views lef
	signoff run signoff/distributed_lna.toml

clean:
	rm -rf build

# the rows before extraction on the schematic at every corner and point, by signoff sim, held to
# their limits by hoads rows; binding once the block's layout ends signoff's ROW/schematic items
BENCHES := dc startup sparam bandedge noise stability stability_lead compression
.PHONY: schematic-rows
schematic-rows: netlists build/size/band.spice
	@mkdir -p build/log
	for bench in $(BENCHES); do \
	    signoff sim signoff/distributed_lna.toml $$bench --schematic > build/log/sim.$$bench.log 2>&1 \
	        || { tail -20 build/log/sim.$$bench.log; exit 1; }; \
	done
	tclsh hoads rows $(BENCHES:%=build/signoff/distributed_lna.sim.%/spec/values.csv)

# second review case 3: the common-base input resistance with inductance in the cascode base lead
.PHONY: probe-cascode
probe-cascode:
	@mkdir -p build/probe
	ln -sfn $(KIT)/libs.tech/ngspice/models build/probe/models
	cp benches/cascode_base_probe.sp build/probe/
	cd build/probe && ngspice -b cascode_base_probe.sp

# spiral capacitance in magic with and without the PCell's TopMetal2.nofill layer
.PHONY: probe-nofill
probe-nofill: build/gds/spiral_full.gds
	@mkdir -p build/probe/nofill
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz -r layout/strip_nofill.py \
	    -rd source=build/gds/spiral_full.gds -rd target=build/probe/nofill/stripped.gds
	for run in drawn stripped; do \
	    gds=build/gds/spiral_full.gds; [ $$run = drawn ] || gds=build/probe/nofill/stripped.gds; \
	    echo "set gds $$gds; set cell spiral_full; set folder build/probe/nofill/$$run; \
	        if {[catch {source layout/probe_capacitance.tcl} message]} { puts stderr \"magic: \$$message\"; exit 1 }; quit -noprompt" \
	        | $(MAGIC) > build/probe/nofill/$$run.log 2>&1 || { tail -20 build/probe/nofill/$$run.log; exit 1; }; \
	    awk -v run=$$run -f layout/capacitance.awk build/probe/nofill/$$run/probe.spice || exit 1; \
	done

# the block's S-parameters at the typical corner, from its own extracted netlist
.PHONY: touchstone
touchstone: build/extract/distributed_lna.spice
	tclsh hoads touchstone

# every part of CI on 2 cores from a clean build, one after the other, into doc/ci_times.md
BENCH_CORES ?= 0,1
.PHONY: benchmark-ci
benchmark-ci:
	rm -rf build
	@mkdir -p build/benchmark
	: > build/benchmark/times.txt
	for part in build tests schematic-rows signoff; do \
	    case $$part in \
	        build) command="make extract netlists views lef" ;; \
	        tests) command="make test" ;; \
	        schematic-rows) command="make schematic-rows" ;; \
	        signoff) command="signoff run signoff/distributed_lna.toml" ;; \
	    esac; \
	    start=$$(date +%s.%N); status=0; taskset -c $(BENCH_CORES) $$command > build/benchmark/$$part.log 2>&1 || status=$$?; \
	    end=$$(date +%s.%N); echo "$$part $$(echo "$$end - $$start" | bc)" >> build/benchmark/times.txt; \
	    [ $$status = 0 ] || [ $$part = signoff ] || { tail -20 build/benchmark/$$part.log; exit 1; }; \
	done
	tclsh hoads ci-times build/benchmark/times.txt build/signoff/distributed_lna/report.json \
	    build/signoff/distributed_lna/faults "the benchmark run of commit $$(git rev-parse --short HEAD)"

# wall time of the sizing on the default spec, three runs, report to a scratch file
.PHONY: benchmark-size
benchmark-size:
	@mkdir -p build/benchmark
	for run in 1 2 3; do \
	    start=$$(date +%s.%N); tclsh hoads size --report build/benchmark/sizing.md > /dev/null || exit 1; \
	    end=$$(date +%s.%N); echo "hoads size run $$run: $$(echo "$$end - $$start" | bc) s on $$(env -u OMP_NUM_THREADS nproc) cores"; \
	done
