# gomatt: sizing, layout and sign-off of the 5-bit step attenuator on IHP SG13G2

ifeq ($(origin PDK_ROOT),undefined)
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
JOBS ?= 2

CELLS := switch_finger switch_array rppd_unit rppd_array rppd_bias_unit
GDS := $(CELLS:%=build/gds/%.gds)
TOOL := $(wildcard tool/*.tcl) tool/gomatt
DESIGN := design/step_attenuator.tcl
PARAMS := build/sizing/step_attenuator.params.tcl
# the sizing's port spiral, "w W s S d D nr_r N", and the four numbers of such a line
PARAMS_SPIRAL = echo 'puts [dict get [read [open $(PARAMS)]] inductor]' | tclsh /dev/stdin
SPIRAL_NUMBERS = sed -n 's/^$(1)w \(\S*\) s \(\S*\) d \(\S*\) nr_r \(\S*\)$$/\1 \2 \3 \4/p'
SHELLS := $(wildcard layout/stage_*.tcl)

# stage GDS under the netlist writer's names, known once the sizing has run
STAGE_GDS = $(if $(wildcard $(PARAMS)),$(shell tclsh checks/stage_gds.tcl $(PARAMS) build/gds))

.PHONY: all layout stage-layouts sizing band-case bench-sizing netlist stages switch-compare stage-compare stage-extracted sparam-agreement prediction return-inductance substrate-ties fill-keepout inductor-model-check build/em/port_inductor.md docs test tool-tests check-tests signoff clean
.DELETE_ON_ERROR:

all: layout sizing

# The stage list comes from the params file, so a second make reads it after
# the sizing has written it. The decoder row takes its count of bits from there too.
layout: $(GDS) $(PARAMS)
	@$(MAKE) --no-print-directory stage-layouts

stage-layouts: $(STAGE_GDS) build/gds/decoder_row.gds build/gds/step_attenuator.gds build/gds/port_inductor.gds \
		build/own_extracted/port_inductor.spice build/own_extracted/step_attenuator.spice

# tiled cells need their leaf's .mag first
build/gds/switch_array.gds: build/gds/switch_finger.gds
build/gds/rppd_array.gds: build/gds/rppd_unit.gds

# Magic leaves EXTBlock (111/0) off rppd, so it is added to the GDS afterwards.
# Magic exits 0 after an error in a layout script, so the old GDS is removed
# first and the size test finds none.
build/gds/%.gds: layout/%.tcl layout/build.tcl layout/common.tcl
	@mkdir -p build/log
	@rm -f $@
	GOMATT_CELL=$* $(MAGIC) layout/build.tcl < /dev/null > build/log/layout_$*.log 2>&1 \
	  || { tail -20 build/log/layout_$*.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "layout: no GDS written for $*"; tail -20 build/log/layout_$*.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# a stage from its pad's shell and the sizing, on the leaf cells' .mag
build/gds/stage_%.gds: $(PARAMS) $(SHELLS) layout/build.tcl layout/common.tcl \
		build/gds/switch_finger.gds build/gds/rppd_unit.gds build/gds/rppd_bias_unit.gds
	@mkdir -p build/log
	@rm -f $@
	GOMATT_CELL=stage_$* GOMATT_PARAMS=$(PARAMS) $(MAGIC) layout/build.tcl < /dev/null > build/log/layout_stage_$*.log 2>&1 \
	  || { tail -20 build/log/layout_stage_$*.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "layout: no GDS written for stage_$*"; tail -20 build/log/layout_stage_$*.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# one nor2b_1 and one and2_1 of the kit for each bit of the sizing, placed from the kit's GDS
# the whole block from the drawn stages and decoder row
build/gds/step_attenuator.gds: $(PARAMS) $(STAGE_GDS) build/gds/decoder_row.gds build/gds/port_spiral.gds build/sizing/step_attenuator.devices.tcl $(DESIGN) \
		layout/step_attenuator.tcl layout/stage_common.tcl layout/build.tcl layout/common.tcl layout/keepout.py $(TOOL)
	@mkdir -p build/log
	@rm -f $@
	GOMATT_CELL=step_attenuator GOMATT_PARAMS=$(PARAMS) GOMATT_DESIGN=$(DESIGN) GOMATT_DEVICES=build/sizing/step_attenuator.devices.tcl \
	  $(MAGIC) layout/build.tcl < /dev/null > build/log/layout_step_attenuator.log 2>&1 \
	  || { tail -20 build/log/layout_step_attenuator.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "layout: no GDS written for step_attenuator"; tail -20 build/log/layout_step_attenuator.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@
	$(PYTHON_EXE) layout/keepout.py $@ step_attenuator

build/gds/decoder_row.gds: $(PARAMS) layout/decoder_row.tcl layout/build.tcl layout/common.tcl
	@mkdir -p build/log
	@rm -f $@
	GOMATT_CELL=decoder_row GOMATT_PARAMS=$(PARAMS) $(MAGIC) layout/build.tcl < /dev/null > build/log/layout_decoder_row.log 2>&1 \
	  || { tail -20 build/log/layout_decoder_row.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "layout: no GDS written for decoder_row"; tail -20 build/log/layout_decoder_row.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# the port inductor's spiral from the sizing: its polygons and schematic by the
# tool, drawn by KLayout, since Magic draws no octagon
build/layout/port_inductor.drawing build/netlist/port_inductor.spice &: $(PARAMS) $(TOOL)
	tclsh tool/gomatt port-inductor $(PARAMS) build/layout/port_inductor.drawing build/netlist/port_inductor.spice

build/gds/port_inductor.gds: build/layout/port_inductor.drawing layout/port_inductor.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/port_inductor.py $< $@

# the same spiral without its tie ring, as the block places it: the block's
# own substrate ties take its substrate to vss
build/layout/port_spiral.drawing: $(PARAMS) $(TOOL)
	tclsh tool/gomatt port-inductor -ringless port_spiral $(PARAMS) $@

build/gds/port_spiral.gds: build/layout/port_spiral.drawing layout/port_inductor.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/port_inductor.py $< $@

# Magic shorts a spiral's pins, so signoff takes our own netlist of the cell:
# Magic's "rc" extraction without the spiral, the inductor2 line and its oxide
# shunts as elements, at the schematic's sizes once the drawn ones match them
build/own_extracted/port_inductor.spice: build/gds/port_inductor.gds build/netlist/port_inductor.spice layout/own_extracted.py models/inductor2.lib $(TOOL)
	$(PYTHON_EXE) layout/own_extracted.py --sizes schematic build/gds/port_inductor.gds port_inductor build/netlist/port_inductor.spice $@

# the block's own netlist the same way, against the schematic as built, so
# that every build that redraws the block or resizes it rewrites this netlist
build/own_extracted/step_attenuator.spice: build/gds/step_attenuator.gds build/netlist/step_attenuator.spice layout/own_extracted.py models/inductor2.lib $(TOOL)
	$(PYTHON_EXE) layout/own_extracted.py --sizes schematic build/gds/step_attenuator.gds step_attenuator build/netlist/step_attenuator.spice $@

# the port inductor's model, committed as models/inductor2.lib by make docs
build/models/inductor2.lib: $(DESIGN) $(TOOL)
	tclsh tool/gomatt inductor-model $(DESIGN) $@

# device sweeps at every corner, then the choice of stages
sizing: build/sizing/step_attenuator.params.tcl

# the phase times go to size.log and not to the report, which is held to a rebuilt copy
build/sizing/step_attenuator.params.tcl: build/sizing/step_attenuator.devices.tcl $(DESIGN) $(TOOL)
	tclsh tool/gomatt size $(DESIGN) $< build/sizing > build/sizing/size.log 2>&1; \
	  status=$$?; cat build/sizing/size.log; exit $$status

build/sizing/step_attenuator.devices.tcl: $(DESIGN) $(TOOL)
	tclsh tool/gomatt characterise $(DESIGN) build/sizing $(JOBS)

# the default design moved to 1 to 3 GHz, sized for the band tests. It is
# written from the design file, so it keeps every other setting as it is.
BAND_CASE := build/band_case/band_1_to_3_ghz.tcl
band-case: build/band_case/band_1_to_3_ghz.params.tcl

$(BAND_CASE): $(DESIGN)
	@mkdir -p $(@D)
	sed -e 's/^set band_hz .*/set band_hz {1.0e9 3.0e9}/' $(DESIGN) > $@.partial
	@grep -qx 'set band_hz {1.0e9 3.0e9}' $@.partial || { echo "band-case: $(DESIGN) has no band_hz line"; rm -f $@.partial; exit 1; }
	mv $@.partial $@

build/band_case/band_1_to_3_ghz.params.tcl: build/band_case/band_1_to_3_ghz.devices.tcl $(BAND_CASE) $(TOOL)
	tclsh tool/gomatt size $(BAND_CASE) $< build/band_case

build/band_case/band_1_to_3_ghz.devices.tcl: $(BAND_CASE) $(TOOL)
	tclsh tool/gomatt characterise $(BAND_CASE) build/band_case $(JOBS)

# gomatt size on the default design BENCH_RUNS times on core BENCH_CORE, each
# run's wall time and the median. The device fits must exist already, and are
# no prerequisite, so an edit to the tool does not start the sweeps again.
BENCH_CORE ?= 0
BENCH_RUNS ?= 3

bench-sizing:
	@test -r build/sizing/step_attenuator.devices.tcl || { echo "bench-sizing: no device fits, run make sizing"; exit 1; }
	@rm -rf build/bench/sizing
	@mkdir -p build/bench/sizing
	@for run in $$(seq $(BENCH_RUNS)); do \
	  start=$$(date +%s.%N); \
	  taskset -c $(BENCH_CORE) tclsh tool/gomatt size $(DESIGN) build/sizing/step_attenuator.devices.tcl build/bench/sizing/run_$$run \
	    > build/bench/sizing/run_$$run.log 2>&1 || { cat build/bench/sizing/run_$$run.log; exit 1; }; \
	  end=$$(date +%s.%N); \
	  awk -v start=$$start -v end=$$end 'BEGIN { printf "%.2f\n", end - start }' >> build/bench/sizing/seconds; \
	  echo "bench-sizing: run $$run on core $(BENCH_CORE): $$(tail -1 build/bench/sizing/seconds) s"; \
	done
	@sort -n build/bench/sizing/seconds | awk '{ value[NR] = $$1 } \
	  END { if (NR == 0) { print "bench-sizing: no runs"; exit 1 } \
	        median = NR % 2 ? value[(NR + 1) / 2] : (value[NR / 2] + value[NR / 2 + 1]) / 2; \
	        printf "bench-sizing: median %.2f s over %d runs\n", median, NR }'

build/sizing/switch_characterisation.md: build/sizing/step_attenuator.devices.tcl
	tclsh tool/gomatt report-devices $(DESIGN) $< $@

# whole block from the sizing
netlist: build/netlist/step_attenuator.spice

build/netlist/step_attenuator.spice: build/sizing/step_attenuator.params.tcl build/sizing/step_attenuator.devices.tcl $(DESIGN) $(TOOL)
	tclsh tool/gomatt netlist $(DESIGN) build/sizing/step_attenuator.devices.tcl build/sizing/step_attenuator.params.tcl $@

# extracted switch_array against its schematic
switch-compare: build/switch_compare/switch_finger.md

build/switch_compare/switch_finger.md: build/extracted/switch_array.spice benches/switch_array.sp benches/switch_compare.tcl benches/switch_finger.md.in
	tclsh benches/switch_compare.tcl

build/extracted/switch_array.spice: build/gds/switch_array.gds layout/switch_array.spice signoff/step_attenuator.toml
	signoff extract signoff/step_attenuator.toml switch_array

# each stage's subcircuit and the decoder row on their own, the schematics of their layouts
stages: build/netlist/stages.done

build/netlist/stages.done: build/sizing/step_attenuator.params.tcl $(DESIGN) $(TOOL)
	tclsh tool/gomatt stages $(DESIGN) build/sizing/step_attenuator.params.tcl build/netlist
	touch $@

# each sized stage in the tool's model against ngspice on its schematic
stage-compare: build/stage_compare/stage_compare.md

build/stage_compare/stage_compare.md: build/sizing/step_attenuator.params.tcl build/sizing/step_attenuator.devices.tcl $(DESIGN) $(TOOL)
	tclsh tool/gomatt compare-stages $(DESIGN) build/sizing/step_attenuator.devices.tcl build/sizing/step_attenuator.params.tcl build/stage_compare

# each drawn stage, extracted, against the tool's model of the drawn stage
stage-extracted: build/stage_extracted/stage_extracted.md

build/stage_extracted/stage_extracted.md: $(STAGE_GDS) build/netlist/stages.done build/sizing/step_attenuator.devices.tcl $(DESIGN) $(TOOL) signoff/step_attenuator.toml
	signoff extract signoff/step_attenuator.toml $(notdir $(basename $(STAGE_GDS)))
	tclsh tool/gomatt compare-extracted $(DESIGN) build/sizing/step_attenuator.devices.tcl $(PARAMS) build/extracted build/stage_extracted

comma := ,

# signoff sim exits 1 where a row misses on the schematic as well as where a
# run fails. Only the written figures are wanted here, and the readers after
# it fail on any that are missing, so its status is printed and not acted on.
simulate = signoff sim signoff/step_attenuator.toml $(1) --schematic --samples 0 -j $(JOBS) --out $(2); \
	status=$$?; [ $$status -eq 0 ] || echo "signoff sim exited $$status: rows missed on the schematic are judged by signoff run"

# the same on the extracted block
simulate_extracted = signoff sim signoff/step_attenuator.toml $(1) --samples 0 -j $(JOBS) --out $(2); \
	status=$$?; [ $$status -eq 0 ] || echo "signoff sim exited $$status: rows missed on the extracted block are judged by signoff run"

# the sparam bench against ac_ports reduced to S by scikit-rf, at typical on the schematic
sparam-agreement:
	$(call simulate,sparam ac_ports --corner typical,build/sparam_agreement)
	$(PYTHON_EXE) checks/sparam_agreement.py build/sparam_agreement/spec/sparam/typical build/sparam_agreement/spec/ac_ports/typical

# the tool's typical prediction against the sparam bench on the schematic and,
# as drawn, on the extracted block, its settling, compression and supply
# current at each corner against the p1db, settle and supply benches, and the
# sizing report that quotes them
prediction: build/sizing/sizing.md

build/prediction/prediction.tsv: build/sizing/step_attenuator.params.tcl build/sizing/step_attenuator.devices.tcl $(DESIGN) $(TOOL)
	tclsh tool/gomatt predict $(DESIGN) build/sizing/step_attenuator.devices.tcl build/sizing/step_attenuator.params.tcl $@

build/prediction/prediction_drawn.tsv: build/sizing/step_attenuator.params.tcl build/sizing/step_attenuator.devices.tcl $(DESIGN) $(TOOL)
	tclsh tool/gomatt predict-drawn $(DESIGN) build/sizing/step_attenuator.devices.tcl build/sizing/step_attenuator.params.tcl $@

build/prediction/stage_losses.tsv: build/stage_extracted/stage_extracted.md checks/stage_losses.tcl
	tclsh checks/stage_losses.tcl build/stage_extracted/stage_extracted.figures.tcl $@

EXTRACTED_SPARAM := build/prediction_extracted/spec/sparam/typical

# the same comparison before the top cell's allowance was refitted, as written at the time
BEFORE_REFIT := doc/prediction_before_refit.md

$(EXTRACTED_SPARAM)/sparam_code_0.txt: build/gds/step_attenuator.gds build/own_extracted/step_attenuator.spice benches/sparam.sp benches/sparam_figures.py signoff/step_attenuator.toml
	$(call simulate_extracted,sparam --corner typical,build/prediction_extracted)

# writes block_model.md beside the table
build/prediction/block.tsv: build/sizing/step_attenuator.params.tcl build/sizing/step_attenuator.devices.tcl $(DESIGN) $(TOOL)
	tclsh tool/gomatt predict-block $(DESIGN) build/sizing/step_attenuator.devices.tcl build/sizing/step_attenuator.params.tcl $@

build/sizing/sizing.md: build/prediction/prediction.tsv build/prediction/prediction_drawn.tsv build/prediction/stage_losses.tsv build/prediction/block.tsv \
		build/sizing/step_attenuator.params.tcl checks/prediction.py checks/block_prediction.py $(BEFORE_REFIT) \
		build/sparam_agreement/spec/sparam/typical/sparam_code_0.txt $(EXTRACTED_SPARAM)/sparam_code_0.txt build/prediction_benches/spec/values.csv
	$(PYTHON_EXE) checks/prediction.py $< build/sparam_agreement/spec/sparam/typical \
	  "make sparam-agreement, the sparam bench by signoff sim at typical on netlist/step_attenuator.spice" build/prediction/prediction.md
	$(PYTHON_EXE) checks/prediction.py --extracted --stages build/prediction/stage_losses.tsv build/prediction/prediction_drawn.tsv $(EXTRACTED_SPARAM) \
	  "make prediction, the sparam bench by signoff sim at typical on the block extracted from build/gds/step_attenuator.gds" build/prediction/prediction_extracted.md
	$(PYTHON_EXE) checks/block_prediction.py build/prediction/block.tsv build/prediction_benches/spec/values.csv \
	  "make prediction, the settle, p1db and supply benches by signoff sim at each corner on netlist/step_attenuator.spice" build/prediction/block.md
	cat build/sizing/choice.md build/prediction/prediction.md $(BEFORE_REFIT) build/prediction/prediction_extracted.md \
	  build/prediction/block_model.md build/prediction/block.md > $@

build/sparam_agreement/spec/sparam/typical/sparam_code_0.txt: netlist/step_attenuator.spice benches/sparam.sp benches/sparam_figures.py benches/ac_ports.sp
	$(MAKE) --no-print-directory sparam-agreement

build/prediction_benches/spec/values.csv: netlist/step_attenuator.spice benches/p1db.sp benches/settle.sp benches/settle_figures.py benches/supply.sp
	$(call simulate,p1db settle supply --corner typical$(comma)slow_hot$(comma)fast_cold,build/prediction_benches)

# the vss plane's common return inductance at each shunt arm, from the floor
# plan that the block's layout script writes beside its GDS
return-inductance: build/layout/return_inductance.md

build/layout/return_inductance.md: build/gds/step_attenuator.gds checks/return_inductance.py
	$(PYTHON_EXE) checks/return_inductance.py build/gds/step_attenuator.plan $@

# substrate-tie rings around the rppd arrays of rppd_array, of every stage
# the sizing names and of the whole block. rppd_unit and rppd_bias_unit are
# left out, as the arrays that tile them draw the ring.
substrate-ties: build/gds/rppd_array.gds build/gds/step_attenuator.gds build/sizing/step_attenuator.params.tcl
	stages=$$(tclsh checks/stage_gds.tcl build/sizing/step_attenuator.params.tcl build/gds) \
	  && $(PYTHON_EXE) checks/substrate_ties.py build/gds/rppd_array.gds $$stages build/gds/step_attenuator.gds

# every fillable layer's nofill marker over the whole block
fill-keepout: build/gds/step_attenuator.gds
	$(PYTHON_EXE) checks/fill_keepout.py build/gds/step_attenuator.gds step_attenuator

# the port inductor's model against the committed Palace table, on the sizing's
# spiral. It reruns every time, as the table is made outside CI by make em and
# is no prerequisite here, so that no rule of CI can start Palace.
# signoff's [[rebuilt]] reads any .lib as Liberty, so the committed model is
# held to the rebuilt one here (pending row gomatt:rebuilt:inductor_model)
inductor-model-check: build/em/port_inductor.md build/models/inductor2.lib
	cmp models/inductor2.lib build/models/inductor2.lib || { echo "inductor-model-check: models/inductor2.lib differs from the rebuilt build/models/inductor2.lib (make docs)"; exit 1; }

# The spiral compared is the one the table was solved for, from its header;
# the block's is the sizing's, which the document names beside it. A miss, or
# a table of another spiral, passes only as pending row gomatt:check:inductor_model.
build/em/port_inductor.md: $(PARAMS)
	spiral=$$($(call SPIRAL_NUMBERS,# spiral ) em/port_inductor_em.tsv) \
	  && test -n "$$spiral" || { echo "inductor-model-check: em/port_inductor_em.tsv names no spiral"; exit 1; }; \
	  block=$$($(PARAMS_SPIRAL) | $(call SPIRAL_NUMBERS,)) \
	  && test -n "$$block" || { echo "inductor-model-check: $(PARAMS) names no inductor as w s d nr_r"; exit 1; }; \
	  $(PYTHON_EXE) checks/inductor_model.py models/inductor2.lib em/port_inductor_em.tsv $$spiral $@ \
	    --block-spiral $$block --pending signoff/pending --run-dir build/em/inductor_model

# generated reports are committed, and signoff's [[rebuilt]] holds them to the built ones
docs: build/models/inductor2.lib build/layout/return_inductance.md build/stage_extracted/stage_extracted.md build/sizing/switch_characterisation.md build/switch_compare/switch_finger.md build/sizing/sizing.md build/stage_compare/stage_compare.md build/netlist/step_attenuator.spice \
		build/em/port_inductor.md
	cp build/sizing/switch_characterisation.md doc/switch_characterisation.md
	cp build/sizing/sizing.md doc/sizing.md
	cp build/switch_compare/switch_finger.md doc/switch_finger.md
	cp build/stage_compare/stage_compare.md doc/stage_compare.md
	cp build/stage_extracted/stage_extracted.md doc/stage_extracted.md
	cp build/netlist/step_attenuator.spice netlist/step_attenuator.spice
	cp build/layout/return_inductance.md doc/return_inductance.md
	cp build/models/inductor2.lib models/inductor2.lib
	cp build/em/port_inductor.md doc/port_inductor.md

# LEF abstract
# the block's box, its labelled pins and obstructions over the rest of its
# outline on every routing metal, for placing it with OpenROAD
.PHONY: lef
lef: build/lef/step_attenuator.lef

build/lef/step_attenuator.lef: build/gds/step_attenuator.gds layout/lef.py
	$(PYTHON_EXE) layout/lef.py $< step_attenuator $@
# end of LEF abstract

# xschem views
# The testbench netlisted by xschem in batch mode, its instance held to the
# block's .subckt and the deck run once in ngspice. The kit's xschemrc reads
# the kit's name from $PDK, which can name another kit on this machine, so it
# is set here. xschem exits 0 after a missing symbol, so its log is read too.
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_OUT := build/xschem

.PHONY: xschem-check

xschem-check:
	@command -v xschem >/dev/null || { echo "xschem-check: xschem is not on PATH"; exit 1; }
	@rm -rf $(XSCHEM_OUT) && mkdir -p $(XSCHEM_OUT)
	PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem timeout 120 xschem -n -s -q -x -r --rcfile $(XSCHEM_RC) \
	  -l $(XSCHEM_OUT)/xschem.log -o $(XSCHEM_OUT) -N step_attenuator_tb.spice.partial xschem/step_attenuator_tb.sch < /dev/null \
	  || { cat $(XSCHEM_OUT)/xschem.log; rm -f $(XSCHEM_OUT)/step_attenuator_tb.spice.partial; echo "xschem-check: xschem failed"; exit 1; }
	@! grep -i -E "error|not found|unable to open" $(XSCHEM_OUT)/xschem.log \
	  || { rm -f $(XSCHEM_OUT)/step_attenuator_tb.spice.partial; echo "xschem-check: xschem logged the lines above ($(XSCHEM_OUT)/xschem.log)"; exit 1; }
	@test -s $(XSCHEM_OUT)/step_attenuator_tb.spice.partial || { echo "xschem-check: xschem wrote no netlist"; exit 1; }
	@mv $(XSCHEM_OUT)/step_attenuator_tb.spice.partial $(XSCHEM_OUT)/step_attenuator_tb.spice
	$(PYTHON_EXE) checks/xschem_netlist.py netlist/step_attenuator.spice $(XSCHEM_OUT)/step_attenuator_tb.spice
# end of xschem views

# datasheet
# doc/datasheet.md and its plots from the last signoff run's report and raw S
# files. signoff's rebuilt check runs inside the run the datasheet is made
# from, so make test rebuilds it after that run and compares it here
# (pending row gomatt:rebuilt:datasheet). The plots are not compared, since
# another matplotlib may draw them differently.
SIGNOFF_RUN := build/signoff/step_attenuator
DATASHEET := build/datasheet

.PHONY: datasheet datasheet-check datasheet-docs touchstone

datasheet:
	@test -r $(SIGNOFF_RUN)/report.json || { echo "datasheet: no $(SIGNOFF_RUN)/report.json, run signoff run signoff/step_attenuator.toml"; exit 1; }
	$(PYTHON_EXE) benches/datasheet.py $(SIGNOFF_RUN) $(DATASHEET) --plot-folder datasheet

datasheet-check: datasheet
	cmp doc/datasheet.md $(DATASHEET)/datasheet.md || { diff doc/datasheet.md $(DATASHEET)/datasheet.md | head -40; \
	  echo "datasheet-check: doc/datasheet.md differs from the one rebuilt from $(SIGNOFF_RUN) (make datasheet-docs)"; exit 1; }

datasheet-docs: datasheet
	rm -rf doc/datasheet && mkdir -p doc/datasheet
	cp $(DATASHEET)/datasheet.md doc/datasheet.md
	cp $(DATASHEET)/datasheet/*.png doc/datasheet/

# one .s2p per code and corner of the last signoff run, not committed
touchstone:
	$(PYTHON_EXE) benches/touchstone.py $(SIGNOFF_RUN)/spec/sparam signoff/step_attenuator.limits.toml build/touchstone
# end of datasheet

# crossing study
# The corner rows on the extracted block at every corner of
# signoff/crossings.toml, written to doc/crossings.md; outside CI and not part
# of make test. The study takes the block as built: its netlist and sizing are
# checked for and not made prerequisites, so that an edit to the tool does not
# start a new sizing and layout under a study of twenty minutes.
CROSSINGS := build/crossings
CROSSINGS_DOC ?= doc/crossings.md
CROSSINGS_ANCHOR := slow_hot_low
CROSSINGS_RETURN_CORNERS := typical,slow_hot
# beside the vss plane's greatest return inductance, up to twice the 50 pH
# bound of S1, so the largest that holds the state error is bracketed
CROSSINGS_LRETURN := 70p,85p,100p
CROSSINGS_INPUTS := build/own_extracted/step_attenuator.spice build/gds/step_attenuator.gds $(PARAMS) \
	build/sizing/step_attenuator.devices.tcl doc/return_inductance.md

.PHONY: crossings

# One signoff sim call a folder, with its own log. signoff sim exits 1 where
# a row misses, which the report lists, so its status is printed and the
# study goes on; the report fails on any run that left no figures. The p1db
# and settle runs take longest, so they and then the inductance cases run
# beside the corners on half the cores.
crossings:
	@for input in $(CROSSINGS_INPUTS); do \
	  test -r $$input || { echo "crossings: $$input is missing (make layout return-inductance)"; exit 1; }; \
	done
	@start=$$(date +%s); \
	rm -rf $(CROSSINGS) && mkdir -p $(CROSSINGS) || exit 1; \
	tclsh tool/gomatt predict-corners $(DESIGN) build/sizing/step_attenuator.devices.tcl $(PARAMS) $(CROSSINGS)/prediction.tsv || exit 1; \
	corners=$$($(PYTHON_EXE) benches/crossings.py corners signoff/crossings.toml) || exit 1; \
	greatest=$$($(PYTHON_EXE) benches/crossings.py return-inductance doc/return_inductance.md) || exit 1; \
	large=$$($(PYTHON_EXE) benches/crossings.py large-signal $(CROSSINGS)/prediction.tsv signoff/crossings.toml $(CROSSINGS_ANCHOR)) || exit 1; \
	simulate() { \
	  name=$$1; cores=$$2; shift 2; begun=$$(date +%s); \
	  signoff sim signoff/crossings.toml "$$@" --samples 0 -j $$cores --out $(CROSSINGS)/$$name > $(CROSSINGS)/$$name.log 2>&1; \
	  status=$$?; \
	  echo "crossings: $$name on $$cores cores in $$(( $$(date +%s) - begun )) s, signoff sim exited $$status"; \
	}; \
	large_signal="p1db settle --corner $$large"; \
	returns="sparam_return --corner $(CROSSINGS_RETURN_CORNERS) --at lreturn=$${greatest}p,$(CROSSINGS_LRETURN)"; \
	long=$$(( $(JOBS) / 2 )); \
	if [ $$long -ge 1 ]; then \
	  { simulate large_signal $$long $$large_signal; simulate return $$long $$returns; } & \
	  simulate corners $$(( $(JOBS) - long )) sparam supply --corner $$corners; \
	  wait; \
	else \
	  simulate large_signal $(JOBS) $$large_signal; \
	  simulate corners $(JOBS) sparam supply --corner $$corners; \
	  simulate return $(JOBS) $$returns; \
	fi; \
	for name in large_signal corners return; do echo "== $$name"; cat $(CROSSINGS)/$$name.log; done; \
	$(PYTHON_EXE) benches/crossings.py report $(CROSSINGS) $(CROSSINGS_DOC) --config signoff/crossings.toml \
	  --limits signoff/step_attenuator.limits.toml --prediction $(CROSSINGS)/prediction.tsv \
	  --return-report doc/return_inductance.md --return-corners $(CROSSINGS_RETURN_CORNERS) --lreturn $(CROSSINGS_LRETURN) \
	  --large-signal-corner $(CROSSINGS_ANCHOR) --wall-seconds $$(( $$(date +%s) - start )) \
	  --command "make crossings JOBS=$(JOBS)$(if $(filter command line,$(origin CROSSINGS_DOC)), CROSSINGS_DOC=$(CROSSINGS_DOC))" || exit 1; \
	echo "crossings: wall time $$(( $$(date +%s) - start )) s"
# end of crossing study

# each step prints its time, for the CI budget
timed = start=$$(date +%s); $(1); status=$$?; echo "== step $(2): $$(( $$(date +%s) - start )) s"; exit $$status

test:
	@$(call timed,$(MAKE) --no-print-directory sizing build/sizing/switch_characterisation.md,sizing sweeps)
	@$(call timed,$(MAKE) --no-print-directory layout,layout)
	@$(call timed,$(MAKE) --no-print-directory netlist stages build/models/inductor2.lib,netlist)
	@$(call timed,$(MAKE) --no-print-directory switch-compare,switch compare)
	@$(call timed,$(MAKE) --no-print-directory stage-compare,stage compare)
	@$(call timed,$(MAKE) --no-print-directory stage-extracted,stage extracted)
	@$(call timed,$(MAKE) --no-print-directory tool-tests,tool tests)
	@$(call timed,$(MAKE) --no-print-directory sparam-agreement,sparam agreement)
	@$(call timed,$(MAKE) --no-print-directory prediction,prediction)
	@$(call timed,$(MAKE) --no-print-directory check-tests,check tests)
	@$(call timed,$(MAKE) --no-print-directory inductor-model-check,inductor model check)
	@$(call timed,$(MAKE) --no-print-directory return-inductance,return inductance)
	@$(call timed,$(MAKE) --no-print-directory substrate-ties,substrate ties)
	@$(call timed,$(MAKE) --no-print-directory fill-keepout,fill keep-out)
	@$(call timed,$(MAKE) --no-print-directory lef,lef)
	@$(call timed,$(MAKE) --no-print-directory xschem-check,xschem check)
	@$(call timed,signoff run signoff/step_attenuator.toml,signoff run)
	@$(call timed,$(MAKE) --no-print-directory datasheet-check touchstone,datasheet)

tool-tests: build/switch_compare/switch_finger.md build/sizing/step_attenuator.devices.tcl build/stage_compare/stage_compare.md \
		build/band_case/band_1_to_3_ghz.params.tcl
	tclsh tests/tool/all.tcl

check-tests:
	$(PYTHON_EXE) -m pytest tests/checks -q -rxX

signoff:
	signoff run signoff/step_attenuator.toml

clean:
	rm -rf build

# The port inductor's field solution with Palace, outside CI: a one-port
# across the leads and a two-port of each lead against the tie ring, written
# to the committed em/port_inductor_em.tsv. Each run's wall time and memory go
# to its run.json. Needs PyPI for the venv's first build and about 8 GB.
EM_DIR := build/em/palace
EM_VENV := build/em/venv
EM_GDS := build/gds/port_inductor.gds
EM_FREQS_GHZ := 0.5 1.5 2.5
EM_PORT_OHM := 50
# SG13G2 Process Specification, section 2.13: substrate resistivity RSBLK, target
EM_SUBSTRATE_OHM_CM := 50
EM_RANKS := 4
EM_MEMORY_GB := 10
EM_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech

.PHONY: em

$(EM_VENV)/bin/palace:
	rm -rf $(EM_VENV)
	$(PYTHON_EXE) -m venv --system-site-packages $(EM_VENV)
	$(EM_VENV)/bin/pip install --quiet palace-solver==0.18.1.post5 gmsh==4.15.2

em: $(EM_VENV)/bin/palace $(EM_GDS)
	rm -rf $(EM_DIR)
	$(EM_VENV)/bin/python em/palace_model.py $(EM_GDS) port_inductor $(EM_DIR) \
	  --lyd25 $(EM_KIT)/klayout/tech/d25/sg13g2_beol.lyd25 --itf $(EM_KIT)/parasitics/itf/sg13g2_typ.itf \
	  --substrate-ohm-cm $(EM_SUBSTRATE_OHM_CM) --port-ohm $(EM_PORT_OHM) --freqs-ghz $(EM_FREQS_GHZ)
	for run in one_port two_port; do \
	  $(EM_VENV)/bin/python em/palace_run.py $(EM_DIR)/$$run/config.json --palace $(EM_VENV)/bin/palace \
	    --ranks $(EM_RANKS) --memory-limit-gb $(EM_MEMORY_GB) || exit 1; \
	done
	$(EM_VENV)/bin/python em/palace_table.py $(EM_DIR)/one_port $(EM_DIR)/two_port em/port_inductor_em.tsv \
	  --freqs-ghz $(EM_FREQS_GHZ) --port-ohm $(EM_PORT_OHM) --gds $(EM_GDS) \
	  --spiral "$$($(PARAMS_SPIRAL))"
