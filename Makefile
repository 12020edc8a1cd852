# ----------------------------------------------------------------------
# Makefile  Build and check of the IDSEL library
# ----------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

MANIFEST := cells/library.toml
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
TIMED    := $(PYTHON) -m idsel.timed
CONFIG   := signoff/idsel.toml
PENDING  := signoff/pending
SOURCES  := $(wildcard idsel/*.py idsel/cells/*.py idsel/magic/*.tcl) $(MANIFEST)

# The manifest needs only the standard library, so the system's Python
# reads it before the tools are installed.
CELLS := $(shell python3 -m idsel.manifest cells --manifest $(MANIFEST))
ifeq ($(strip $(CELLS)),)
$(error no cells: python3 -m idsel.manifest cannot read $(MANIFEST))
endif

GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := build/lef/idsel_site.lef $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
VERILOG   := $(CELLS:%=build/verilog/%.v)

# Corners come as name:liberty pairs from the locked specification.
CHARACTERISED := $(shell python3 -m idsel.characterise cells)
CORNERS       := $(shell python3 -m idsel.characterise corners)
ifeq ($(strip $(CORNERS)),)
$(error no corners: python3 -m idsel.characterise cannot read the specification)
endif
corner_name    = $(word 1,$(subst :, ,$(1)))
corner_liberty = $(word 2,$(subst :, ,$(1)))
LIBERTY       := $(foreach pair,$(CORNERS),$(call corner_liberty,$(pair)))
TYPICAL       := $(foreach pair,$(filter typ:%,$(CORNERS)),$(call corner_liberty,$(pair)))
STUDIES       := $(addprefix idsel/characterise/,estimate.py threshold.py timestep.py shift.py race.py edges.py \
                 selprobe.py)
CHARACTERISER := $(filter-out $(STUDIES),$(wildcard idsel/characterise/*.py)) signoff/idsel.limits.toml $(MANIFEST)
WORKERS       := $(shell nproc)

.PHONY: all tools gds lef lib verilog views check unit extract characterise signoff pending \
        threshold shift race probe-selff study-timestep probe-cold clean
.DELETE_ON_ERROR:

all: tools gds lef

# ----------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------

tools: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------
# Layout and abstracts
# ----------------------------------------------------------------------

gds: $(GDS)

build/gds/%.gds: $(SOURCES) | tools
	$(PYTHON) -m idsel.build $*

lef: $(LEF)

$(LEF) &: $(GDS) $(CELLS:%=cells/%.v) $(CELLS:%=cells/%.spice) $(MANIFEST) | tools
	$(PYTHON) -m idsel.verilog check $(CELLS)
	$(PYTHON) -m idsel.lef $(CELLS)

# ----------------------------------------------------------------------
# Extraction and characterisation
# ----------------------------------------------------------------------

extract: $(EXTRACTED) | tools
	$(PYTHON) -m idsel.views extracted $(CELLS)

build/extracted/%.spice: build/gds/%.gds | tools
	signoff extract $(CONFIG) $*

# Each cell and corner is a target of its own, so that a changed netlist is
# characterised again alone.
define corner_rules
build/characterise/$(call corner_name,$(1))/%.json: build/extracted/%.spice $(CHARACTERISER) | tools
	$(PYTHON) -m idsel.characterise cell $$* $(call corner_name,$(1)) --workers $(WORKERS)

$(call corner_liberty,$(1)): $(CHARACTERISED:%=build/characterise/$(call corner_name,$(1))/%.json) $(CHARACTERISER) | tools
	$(PYTHON) -m idsel.characterise liberty $(call corner_name,$(1))
endef
$(foreach pair,$(CORNERS),$(eval $(call corner_rules,$(pair))))

lib: $(LIBERTY)

characterise: lib verilog

verilog: $(VERILOG)

$(VERILOG) &: $(TYPICAL) $(CELLS:%=cells/%.v) $(MANIFEST) idsel/verilog.py | tools
	$(PYTHON) -m idsel.verilog fill --liberty $(TYPICAL) --output build/verilog $(CELLS)

# committed views
views: lef lib verilog
	$(PYTHON) -m idsel.views install-lef $(CELLS)
	$(PYTHON) -m idsel.views install-lib $(LIBERTY)
	$(PYTHON) -m idsel.views install-verilog $(CELLS)

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

# Two characterisations run at once, so that one cell's pool waiting on
# its last search leaves no core idle.
check: tools
	@rm -f build/times.txt
	$(TIMED) unit    $(MAKE) --no-print-directory unit
	$(TIMED) layout  $(MAKE) --no-print-directory gds lef
	$(TIMED) extract $(MAKE) --no-print-directory extract
	$(TIMED) characterise $(MAKE) --no-print-directory -j2 characterise
	$(TIMED) signoff $(MAKE) --no-print-directory signoff
	@cat build/times.txt

unit: tools
	$(PYTHON) -m pytest -q tests

signoff: gds lef lib verilog | tools
	signoff run $(CONFIG) | tee build/signoff.txt
	@tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

pending:
	@echo "$(PENDING):"
	@sed -e '/^[[:space:]]*#/d' -e '/^[[:space:]]*$$/d' $(PENDING)

# ----------------------------------------------------------------------
# Design aids and studies, outside CI
# ----------------------------------------------------------------------

# inverter threshold at every corner, for sizing (review R4)
threshold: build/extracted/idsel_inv_1.spice | tools
	$(PYTHON) -m idsel.characterise.threshold idsel_inv_1

# flip-flops driving flip-flops at every corner, clock slew and data path
shift: build/extracted/idsel_dff_1.spice build/extracted/idsel_selff2_1.spice | tools
	$(PYTHON) -m idsel.characterise.shift report | tee build/shift.txt

# flip-flops back to back at every corner and clock slew, with no logic between
race: build/extracted/idsel_dff_1.spice build/extracted/idsel_selff2_1.spice | tools
	$(PYTHON) -m idsel.characterise.race report | tee build/race.txt

# SEL flip-flop against the mux2 and D flip-flop pair on the schematics (review S4)
probe-selff: cells/idsel_selff2_1.spice cells/idsel_mux2_1.spice cells/idsel_dff_1.spice cells/idsel_inv_1.spice | tools
	$(PYTHON) -m idsel.characterise.selprobe | tee build/probe-selff.txt

# inverter tables at the characteriser's own steps and at 1 ps
study-timestep: build/extracted/idsel_inv_1.spice | tools
	$(PYTHON) -m idsel.characterise.timestep idsel_inv_1 | tee build/timestep.txt

# Copy the kit's .spiceinit into the run folder, never into the tree.
# ngspice reads it from the folder it starts in.
probe-cold: extract
	rm -rf build/run/probe-cold && mkdir -p build/run/probe-cold
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/run/probe-cold/
	cd build/run/probe-cold && PDK=ihp-sg13g2 ngspice -b ../../../benches/probes/cold_inverter.sp \
	    | grep -E '^temp' | tee ../../probe-cold.txt

clean:
	rm -rf build/gds build/lef build/run build/extracted build/characterise build/lib build/verilog \
	    build/signoff build/times.txt
