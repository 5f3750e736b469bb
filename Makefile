CORNERS ?= tt ss
PYTHON3 ?= python3
PYTHON  := build/venv/bin/python
VENV    := build/venv/installed.stamp
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# CELL LIST
# The cells are listed once, in signoff/axtern.toml. PYTHON3 reads them, because the venv may not exist yet.
CELLS := $(shell $(PYTHON3) -m axtern.cells list)
ifneq ($(.SHELLSTATUS),0)
$(error cannot read the cell list from signoff/axtern.toml)
endif

NETLISTS := $(CELLS:%=build/cells/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)
LEFS     := $(CELLS:%=build/lef/%.lef)

.PHONY: all venv cells views commit-views test signoff clean
.DELETE_ON_ERROR:
.SECONDARY:
.SECONDEXPANSION:

all: cells

# PYTHON
# The project's own venv, so that nothing depends on what HOME or the system site-packages hold.
venv: $(VENV)

$(VENV): pyproject.toml
	$(PYTHON3) -m venv build/venv
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

# CELLS
# Characterisation per corner comes with the Liberty writer; until then CORNERS only reaches the corner file.
cells: views build/signoff/axtern.corners.toml

views: $(NETLISTS) $(LAYOUTS) $(LEFS)

build/cells/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym scripts/netlist.sh
	scripts/netlist.sh $* build/cells

# Old views are removed first, so that a failed Magic run leaves nothing for sign-off to pass on.
# build/lef/CELL.lef goes too, because it would otherwise match the committed LEF.
build/gds/%.gds build/mag/%.mag build/mag/%.lef &: cells/$$*/$$*.tcl cells/template.tcl scripts/magic_cell.tcl
	rm -f build/gds/$*.gds build/mag/$*.mag build/mag/$*.lef build/lef/$*.lef
	mkdir -p build
	AXT_CELL_SCRIPT=cells/$*/$*.tcl $(MAGIC) scripts/magic_cell.tcl > build/$*.magic.log 2>&1 \
		&& test -s build/gds/$*.gds && test -s build/mag/$*.mag && test -s build/mag/$*.lef \
		|| { tail -30 build/$*.magic.log; rm -f build/gds/$*.gds build/mag/$*.mag build/mag/$*.lef; \
		     echo "make: Magic failed to build $*; see build/$*.magic.log" >&2; exit 1; }

build/lef/%.lef: build/mag/%.lef axtern/cells.py | $(VENV)
	rm -f $@
	$(PYTHON) -m axtern.cells lef $< $@

# LEVELS
build/signoff/axtern.corners.toml: tech/levels.toml axtern/levels.py | $(VENV)
	$(PYTHON) -m axtern.levels corners --corners "$(CORNERS)" --out $@

# COMMITTED VIEWS
# The committed copies are what users and the block read; sign-off's rebuilt check holds them equal.
commit-views: $(LEFS) build/signoff/axtern.corners.toml
	mkdir -p lef
	cp $(LEFS) lef/
	cp build/signoff/axtern.corners.toml signoff/axtern.corners.toml

# TESTS AND SIGN-OFF
test: | $(VENV)
	$(PYTHON) -m pytest -q

signoff: cells
	signoff run signoff/axtern.toml

clean:
	rm -rf build/cells build/mag build/gds build/lef build/signoff build/*.magic.log
