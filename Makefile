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

.PHONY: all layout sizing switch-compare stage-compare docs test tool-tests check-tests signoff clean
.DELETE_ON_ERROR:

all: layout sizing

layout: $(GDS)

# tiled cells need their leaf's .mag first
build/gds/switch_array.gds: build/gds/switch_finger.gds
build/gds/rppd_array.gds: build/gds/rppd_unit.gds

# Magic leaves EXTBlock (111/0) off rppd, so it is added to the GDS afterwards.
# Magic exits 0 after an error in a layout script, so the old GDS is removed
# first and the size test finds none.
build/gds/%.gds: layout/%.tcl layout/build.tcl layout/common.tcl
	@mkdir -p build/log
	@rm -f $@
	GOMATT_CELL=$* $(MAGIC) layout/build.tcl > build/log/layout_$*.log 2>&1 \
	  || { tail -20 build/log/layout_$*.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "layout: no GDS written for $*"; tail -20 build/log/layout_$*.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# device sweeps at every corner, then the choice of stages
sizing: build/sizing/step_attenuator.params.tcl

build/sizing/step_attenuator.params.tcl: build/sizing/step_attenuator.devices.tcl $(DESIGN) $(TOOL)
	tclsh tool/gomatt size $(DESIGN) $< build/sizing

build/sizing/step_attenuator.devices.tcl: $(DESIGN) $(TOOL)
	tclsh tool/gomatt characterise $(DESIGN) build/sizing $(JOBS)

build/sizing/switch_characterisation.md: build/sizing/step_attenuator.devices.tcl
	tclsh tool/gomatt report-devices $(DESIGN) $< $@

# extracted switch_array against its schematic
switch-compare: build/switch_compare/switch_finger.md

build/switch_compare/switch_finger.md: build/extracted/switch_array.spice benches/switch_array.sp benches/switch_compare.tcl benches/switch_finger.md.in
	tclsh benches/switch_compare.tcl

build/extracted/switch_array.spice: build/gds/switch_array.gds layout/switch_array.spice signoff/step_attenuator.toml
	signoff extract signoff/step_attenuator.toml switch_array

# each sized stage in the tool's model against ngspice on its schematic
stage-compare: build/stage_compare/stage_compare.md

build/stage_compare/stage_compare.md: build/sizing/step_attenuator.params.tcl build/sizing/step_attenuator.devices.tcl $(DESIGN) $(TOOL)
	tclsh tool/gomatt compare-stages $(DESIGN) build/sizing/step_attenuator.devices.tcl build/sizing/step_attenuator.params.tcl build/stage_compare

# generated reports are committed, and signoff's [[rebuilt]] holds them to the built ones
docs: build/sizing/switch_characterisation.md build/switch_compare/switch_finger.md build/sizing/step_attenuator.params.tcl build/stage_compare/stage_compare.md
	cp build/sizing/switch_characterisation.md doc/switch_characterisation.md
	cp build/sizing/sizing.md doc/sizing.md
	cp build/switch_compare/switch_finger.md doc/switch_finger.md
	cp build/stage_compare/stage_compare.md doc/stage_compare.md

# each step prints its time, for the CI budget
timed = start=$$(date +%s); $(1); status=$$?; echo "== step $(2): $$(( $$(date +%s) - start )) s"; exit $$status

test:
	@$(call timed,$(MAKE) --no-print-directory layout,layout)
	@$(call timed,$(MAKE) --no-print-directory sizing build/sizing/switch_characterisation.md,sizing sweeps)
	@$(call timed,$(MAKE) --no-print-directory switch-compare,switch compare)
	@$(call timed,$(MAKE) --no-print-directory stage-compare,stage compare)
	@$(call timed,$(MAKE) --no-print-directory tool-tests,tool tests)
	@$(call timed,$(MAKE) --no-print-directory check-tests,check tests)
	@$(call timed,signoff run signoff/step_attenuator.toml,signoff run)

tool-tests: build/switch_compare/switch_finger.md build/sizing/step_attenuator.devices.tcl build/stage_compare/stage_compare.md
	tclsh tests/tool/all.tcl

check-tests:
	$(PYTHON_EXE) -m pytest tests/checks -q

signoff:
	signoff run signoff/step_attenuator.toml

clean:
	rm -rf build
