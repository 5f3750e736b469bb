CORNERS ?= tt ss
PYTHON3 ?= python3
PYTHON  := build/venv/bin/python
VENV    := build/venv/installed.stamp
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# CELL LIST
# Each cell is defined once, in cells/NAME/NAME.toml, and the library is every cell whose definition puts
# it there. PYTHON3 reads them, because the venv may not exist yet.
CELLS := $(shell $(PYTHON3) -m axtern.cells list)
ifneq ($(.SHELLSTATUS),0)
$(error cannot read the cell list from the definitions in cells/)
endif
DEFINITIONS := $(wildcard cells/*/*.toml)

NETLISTS := $(CELLS:%=build/cells/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)
LEFS     := $(CELLS:%=build/lef/%.lef)

.PHONY: all venv cells views macro definitions commit-views test signoff clean
.DELETE_ON_ERROR:
.SECONDARY:
.SECONDEXPANSION:

all: cells block

# PYTHON
# The project's own venv, so that nothing depends on what HOME or the system site-packages hold.
venv: $(VENV)

$(VENV): pyproject.toml
	$(PYTHON3) -m venv build/venv
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

# CELLS
cells: views characterisation build/signoff/axtern.corners.toml build/signoff/axtern.cells.toml macro

views: $(NETLISTS) $(LAYOUTS) $(LEFS)

build/cells/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym scripts/netlist.sh
	scripts/netlist.sh $* build/cells

# Old views are removed first, so that a failed Magic run leaves nothing for sign-off to pass on.
# build/lef/CELL.lef goes too, because it would otherwise match the committed LEF.
build/gds/%.gds build/mag/%.mag build/mag/%.lef &: cells/$$*/$$*.tcl cells/template.tcl cells/rows.tcl \
		scripts/magic_cell.tcl
	@rm -f build/gds/$*.gds build/mag/$*.mag build/mag/$*.lef build/lef/$*.lef
	@mkdir -p build
	@AXT_CELL_SCRIPT=cells/$*/$*.tcl $(MAGIC) scripts/magic_cell.tcl > build/$*.magic.log 2>&1 \
		&& test -s build/gds/$*.gds && test -s build/mag/$*.mag && test -s build/mag/$*.lef \
		|| { tail -30 build/$*.magic.log; rm -f build/gds/$*.gds build/mag/$*.mag build/mag/$*.lef; \
		     echo "make: Magic failed to build $*; see build/$*.magic.log" >&2; exit 1; }
	@echo "cells: $* drawn; log build/$*.magic.log"

build/lef/%.lef: build/mag/%.lef cells/$$*/$$*.toml axtern/cells.py | $(VENV)
	rm -f $@
	$(PYTHON) -m axtern.cells lef $< $@

# CELLS BUILT FROM CELLS
# The spare reads its parts' GDS and their schematics go into its netlist, so it follows them.
SPARE_PARTS := axt_tap_1 axt_conb_1 axt_nti_1 axt_pti_1 axt_and2n_1
build/cells/axt_spare_1.spice: $(foreach part,$(SPARE_PARTS),cells/$(part)/$(part).sch cells/$(part)/$(part).sym)
build/gds/axt_spare_1.gds: $(SPARE_PARTS:%=build/gds/%.gds)

# DEFINITIONS
# Sign-off's cell list and the README's cell table are written from the definitions. The table takes
# each cell's sites from its committed LEF.
build/signoff/axtern.cells.toml: $(DEFINITIONS) axtern/cells.py axtern/definition.py
	$(PYTHON3) -m axtern.cells signoff --out $@

definitions: build/signoff/axtern.cells.toml
	cp build/signoff/axtern.cells.toml signoff/axtern.cells.toml
	$(PYTHON3) -m axtern.cells readme

# LEVELS
build/signoff/axtern.corners.toml: tech/levels.toml axtern/levels.py | $(VENV)
	$(PYTHON) -m axtern.levels corners --corners "$(CORNERS)" --lib "lib/axtern__{lib_corner}.lib" --out $@

# CHARACTERISATION
# One ngspice process per cell and corner, on the netlist that sign-off extracts; make -j sets how many run at once.
# The kit-style library names (tt_025C_1v80) come from tech/levels.toml, through axtern.levels.
LIBNAMES := $(shell $(PYTHON3) -m axtern.levels libraries --corners "$(CORNERS)")
ifneq ($(.SHELLSTATUS),0)
$(error cannot name the libraries of corners $(CORNERS) from tech/levels.toml)
endif
LIBS   := $(LIBNAMES:%=build/lib/axtern__%.lib)
MODELS := $(CELLS:%=build/verilog/%.v)

RESULTS := $(foreach corner,$(CORNERS),$(CELLS:%=build/char/$(corner)/%.json))

.PHONY: characterisation commit-characterisation clean-characterisation
characterisation: $(LIBS) $(MODELS) build/doc/leakage.md

build/extracted/%.spice: build/gds/%.gds signoff/axtern.toml
	@signoff extract signoff/axtern.toml $* > build/$*.extract.log 2>&1 || { tail -20 build/$*.extract.log; exit 1; }
	@test -s $@
	@echo "cells: $* extracted; log build/$*.extract.log"

build/char/%.json: build/extracted/$$(notdir $$*).spice tech/levels.toml axtern/characterise.py axtern/spice.py \
		axtern/levels.py | $(VENV)
	@$(PYTHON) -m axtern.characterise $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --out $@ > /dev/null
	@$(PYTHON) -m axtern.progress char $@

build/lib/axtern__%.lib: $$(addprefix build/char/$$(firstword $$(subst _, ,$$*))/,$$(addsuffix .json,$$(CELLS))) \
		$(LEFS) axtern/liberty.py | $(VENV)
	$(PYTHON) -m axtern.liberty lib --corner $(firstword $(subst _, ,$*)) --name $* --lef $(LEFS) --out $@ \
		$(addprefix build/char/$(firstword $(subst _, ,$*))/,$(addsuffix .json,$(CELLS)))

build/verilog/%.v: cells/$$*/$$*.v $(LIBS) axtern/liberty.py | $(VENV)
	$(PYTHON) -m axtern.liberty verilog --model cells/$*/$*.v --out $@ $(LIBS)

build/doc/leakage.md: $(RESULTS) axtern/liberty.py | $(VENV)
	$(PYTHON) -m axtern.liberty leakage --out $@ $(RESULTS)

commit-views: commit-characterisation
commit-characterisation: $(LIBS) $(MODELS) build/doc/leakage.md
	mkdir -p lib verilog
	cp $(LIBS) lib/
	cp $(MODELS) verilog/
	cp build/doc/leakage.md doc/leakage.md

clean: clean-characterisation
clean-characterisation:
	rm -rf build/extracted build/char build/lib build/verilog build/doc build/*.extract.log

# COMMITTED VIEWS
# The committed copies are what users and the block read; sign-off's rebuilt check holds them equal.
# The README's table reads lef/, so the definitions are written after the LEFs are copied.
commit-views: $(LEFS) build/signoff/axtern.corners.toml
	mkdir -p lef
	cp $(LEFS) lef/
	cp build/signoff/axtern.corners.toml signoff/axtern.corners.toml
	$(MAKE) --no-print-directory definitions

# MACRO
# The tiler writes the macro's netlists from the lane generator, and the leak bench reads axt8.spice.
MACRO_VIEWS := build/axt8/axt8.v build/axt8/axt8.spice

macro: $(MACRO_VIEWS)

$(MACRO_VIEWS) &: axtern/tile.py axtern/lane.py $(wildcard cells/*/*.sym) | $(VENV)
	$(PYTHON) -m axtern.tile --lanes 8 --spares 2 --out build/axt8

# TESTS AND SIGN-OFF
test: | $(VENV)
	$(PYTHON) -m pytest -q

signoff: cells
	signoff run signoff/axtern.toml

clean:
	rm -rf build/cells build/mag build/gds build/lef build/signoff build/*.magic.log

# BLOCK
# ORFS runs from its own folder with every result, log and report under build/block, which is
# emptied first so that no step is skipped on a stale database. Two threads are plenty for this
# block, and eight on a busy machine once took a minute over a two-second global placement.
BLOCK_WORK    := build/block
BLOCK_LIB     := lib/axtern__$(shell $(PYTHON3) -m axtern.levels libraries --corners tt).lib
BLOCK_CORES   ?= 2
BLOCK_NETLIST ?= block/axt_block.v

.PHONY: block
block: $(LAYOUTS) | $(VENV)
	@test -s $(BLOCK_LIB) || { echo "block: $(BLOCK_LIB) is missing; characterise the cells first" >&2; exit 1; }
	@test -n "$(FLOW_HOME)" || { echo "block: FLOW_HOME is not set" >&2; exit 1; }
	rm -rf $(BLOCK_WORK)
	@rm -f $(BLOCK_WORK).status; echo "block: ORFS log $(BLOCK_WORK).log"
	@{ $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK) \
		BLOCK_LIBS=$(abspath $(BLOCK_LIB)) NUM_CORES=$(BLOCK_CORES) \
		BLOCK_NETLIST=$(abspath $(BLOCK_NETLIST)) 2>&1; echo $$? > $(BLOCK_WORK).status; } \
		| tee $(BLOCK_WORK).log | $(PYTHON) -m axtern.progress block $(BLOCK_WORK)/logs/sky130hd/axt_block/base
	@test "$$(cat $(BLOCK_WORK).status)" = 0 || { tail -40 $(BLOCK_WORK).log; exit 1; }
	grep -h "Design area" $(BLOCK_WORK)/logs/sky130hd/axt_block/base/6_report.log
	$(PYTHON) -m axtern.block check $(BLOCK_WORK)/results/sky130hd/axt_block/base/6_final.odb

# POWER-PIN AND BLACKBOX MODELS
# Each functional model gets a copy with VPWR, VGND, VMID, VPB and VNB (those its LEF has) and a blackbox.
POWER_MODELS := $(CELLS:%=build/verilog/%.pp.v) $(CELLS:%=build/verilog/%.blackbox.v)

.PHONY: commit-power-models
characterisation: $(POWER_MODELS)

build/verilog/%.pp.v: build/verilog/%.v build/lef/%.lef axtern/models.py | $(VENV)
	@$(PYTHON) -m axtern.models power --model $< --lef build/lef/$*.lef --out $@

build/verilog/%.blackbox.v: build/verilog/%.v build/lef/%.lef axtern/models.py | $(VENV)
	@$(PYTHON) -m axtern.models blackbox --model $< --lef build/lef/$*.lef --out $@

commit-views: commit-power-models
commit-power-models: $(POWER_MODELS)
	mkdir -p verilog
	cp $(POWER_MODELS) verilog/

# DATASHEETS
# One page a cell from the committed LEF and Liberty, the characterisation runs and a DC sweep of each
# literal, with a KLayout picture of each layout. The pages are committed in doc/cells with the pictures.
DATASHEETS     := build/datasheet
LAYER_COLOURS  := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
PICTURES       := $(CELLS:%=$(DATASHEETS)/%.png)

.PHONY: datasheet commit-datasheet
datasheet: $(DATASHEETS)/index.md $(PICTURES)

$(DATASHEETS)/index.md: characterisation $(NETLISTS) axtern/datasheet.py $(wildcard lef/*.lef lib/*.lib) | $(VENV)
	$(PYTHON) -m axtern.datasheet --out $(DATASHEETS) --corners "$(CORNERS)"

$(DATASHEETS)/%.png: build/gds/%.gds scripts/render_layout.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "datasheet: PYTHON_EXE, a Python with the klayout module, is not set" >&2; exit 1; }
	mkdir -p $(DATASHEETS)
	$(KLAYOUT_PYTHON) scripts/render_layout.py $< $(LAYER_COLOURS) $@

commit-datasheet: datasheet
	mkdir -p doc/cells
	rm -f doc/cells/*.md doc/cells/*.svg doc/cells/*.png
	cp $(DATASHEETS)/*.md $(DATASHEETS)/*.svg $(PICTURES) doc/cells/

# BLOCK TIMING
# OpenSTA on the routed block, with the SPEF of the flow's final step and the Liberty of both corners.
BLOCK_RESULTS := $(BLOCK_WORK)/results/sky130hd/axt_block/base

.PHONY: block-timing
block-timing:
	AXT_NETLIST=$(BLOCK_RESULTS)/6_final.v AXT_SPEF=$(BLOCK_RESULTS)/6_final.spef AXT_SDC=block/axt_block.sdc \
		AXT_LIB_TT=lib/axtern__tt_025C_1v80.lib AXT_LIB_SS=lib/axtern__ss_100C_1v60.lib \
		sta -no_init -no_splash -exit block/sta.tcl > $(BLOCK_WORK)/timing.log 2>&1 \
		|| { tail -20 $(BLOCK_WORK)/timing.log; exit 1; }
	cat $(BLOCK_WORK)/timing.log
