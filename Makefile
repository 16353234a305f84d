# WHIPS library build
PYTHON ?= python3
WHIPS = $(PYTHON) -m whips.cli
CELLS = whips__tspcpf_1 whips__pgen_1 whips__plat_1 whips__zswn_4 whips__zswp_4
# cells with Liberty views, and the kit cells that their datasheets measure at one point
CHAR_CELLS = whips__tspcpf_1 whips__pgen_1 whips__plat_1 whips__zswn_4 whips__zswp_4
KIT_CELLS = sky130_fd_sc_hd__dfxtp_1
CASES = msflop tspc latch clkgate dlatch tspcnf chain nand2 inv
LIB_CORNERS = tt_025C_1v80 ss_100C_1v60
# two workers, each taking whole test files, the longest first (tests/conftest.py)
UNIT_TESTS = $(PYTHON) -m pytest -q -n 2 --dist loadfile --no-loadscope-reorder tests
timed = /usr/bin/time -f "stage $(1): %e s wall, %U s user, %S s sys"

.PHONY: all template-check bench-check synth extract char liberty verilog datasheet reference views cases block check test signoff clean

all: template-check bench-check synth extract char liberty verilog

# the committed template must be what the kit gives today
template-check:
	@mkdir -p build
	$(call timed,template) $(WHIPS) template --output build/template.toml
	cmp build/template.toml tech/template.toml

# the committed flop and pulse benches must be what their generators write today
bench-check:
	@mkdir -p build
	$(PYTHON) -m whips.flop deck > build/flop.sp
	cmp build/flop.sp benches/flop.sp
	$(PYTHON) -m whips.pulse deck > build/pulse.sp
	cmp build/pulse.sp benches/pulse.sp

# two cells at a time; each solve uses one worker
synth:
	$(call timed,synth cells) $(MAKE) --no-print-directory -j2 $(CELLS:%=build/gds/%.gds)

define synth_rule
build/gds/$(1).gds build/lef/$(1).lef &: cells/$(1)/$(1).cdl cells/$(1)/$(1).toml tech/template.toml $(wildcard whips/*.py)
	$$(call timed,synth $(1)) $$(WHIPS) synth $(1)
endef
$(foreach cell,$(CELLS),$(eval $(call synth_rule,$(cell))))

# routing cases of the generator, drawn as cells of their own and judged by signoff/cases.toml
cases:
	$(call timed,synth cases) $(MAKE) --no-print-directory -j2 $(CASES:%=build/cases/gds/%.gds)

define case_rule
build/cases/gds/$(1).gds build/cases/lef/$(1).lef &: tests/cases/cells/$(1)/$(1).cdl tests/cases/cells/$(1)/$(1).toml tech/template.toml $(wildcard whips/*.py)
	$$(call timed,synth $(1)) $$(WHIPS) synth $(1) --cells tests/cases/cells --build build/cases
endef
$(foreach case,$(CASES),$(eval $(call case_rule,$(case))))

extract: synth
	$(call timed,extract) signoff extract signoff/whips.toml $(CELLS) $(KIT_CELLS)

# one ngspice session per cell and corner, the corners side by side
char: extract
	$(call timed,char) $(MAKE) --no-print-directory -j2 $(LIB_CORNERS:%=char-%)

char-%:
	$(WHIPS) char $(CHAR_CELLS) --corner $*
	$(WHIPS) char $(KIT_CELLS) --corner $* --kit

liberty: char
	$(foreach corner,$(LIB_CORNERS),$(WHIPS) liberty $(CHAR_CELLS) --corner $(corner) --output build/lib/whips__$(corner).lib &&) true

# models with specify values from the typical corner
verilog: char
	$(WHIPS) verilog $(CELLS) --corner tt_025C_1v80 --output build/verilog/whips.v

# the flop's datasheet from this build; RUN names the run for the sheet
datasheet: char
	$(WHIPS) datasheet --cell whips__tspcpf_1 --run "$(RUN)"

# every constraint entry of the flop and the latch searched again at 2 ps steps, from the last char run
REFERENCE_JOBS ?= 2
reference:
	$(WHIPS) reference whips__tspcpf_1 whips__plat_1 $(LIB_CORNERS:%=--corner %) \
		--input-point 0 --input-point 1 --input-point 2 --jobs $(REFERENCE_JOBS)

# refresh the committed views from build/ after a change that moves them
views: all
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp $(LIB_CORNERS:%=build/lib/whips__%.lib) lib/
	cp build/verilog/whips.v verilog/

# test block, placed and routed by OpenROAD-flow-scripts with our views and timed at both corners
FLOW_HOME ?= /opt/orfs/flow
BLOCK_LIB_DIRS ?= lib
block_libs = $(abspath $(foreach dir,$(BLOCK_LIB_DIRS),$(wildcard $(dir)/*__$(1).lib)))
BLOCK_RESULTS = build/block/results/sky130hd/zpipe/base
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

block: synth
	$(foreach corner,$(LIB_CORNERS),test -n "$(call block_libs,$(corner))" &&) true
	$(call timed,block flow) $(MAKE) --no-print-directory -C $(FLOW_HOME) finish \
		DESIGN_CONFIG=$(CURDIR)/blocks/zpipe/config.mk WORK_HOME=$(CURDIR)/build/block \
		BLOCK_LIBS_TT="$(call block_libs,tt_025C_1v80)" BLOCK_LIBS_SS="$(call block_libs,ss_100C_1v60)"
	$(foreach kind,odb gds def v spef,cp $(BLOCK_RESULTS)/6_final.$(kind) build/block/zpipe.$(kind) &&) true
	rm -f build/block/zpipe_timing.rpt
	$(foreach corner,$(LIB_CORNERS),TIMING_CORNER=$(corner) TIMING_REPORT=build/block/zpipe_timing.rpt \
		TIMING_LIBS="$(KIT_LIB)/sky130_fd_sc_hd__$(corner).lib $(call block_libs,$(corner))" \
		TIMING_ODB=build/block/zpipe.odb TIMING_SPEF=build/block/zpipe.spef TIMING_SDC=blocks/zpipe/constraint.sdc \
		openroad -no_init -no_splash -exit blocks/zpipe/timing.tcl > build/block/timing_$(corner).log 2>&1 &&) true
	$(PYTHON) -m whips.timing build/block/zpipe_timing.rpt --corners $(LIB_CORNERS)

signoff: all
	$(call timed,signoff) signoff run signoff/whips.toml

test:
	$(call timed,unit tests) $(UNIT_TESTS)

check: all cases block
	$(call timed,signoff) signoff run signoff/whips.toml
	$(call timed,signoff cases) signoff run signoff/cases.toml --only drc,abutment,lvs,lef
	$(call timed,unit tests) $(UNIT_TESTS)

clean:
	rm -rf build
