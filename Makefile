# SemBurstLimiter

CORNER ?= tt
CONFIG := signoff/semburst.toml
CORNERS := tt ss_cold ss_hot ff_hot
PYTHON ?= python3
comma := ,
space := $(subst ,, )
IVERILOG := iverilog -g2012
COSIM := build/rtl/burst_seq_cosim.vvp

LAYOUT_CELLS := la_input la_gain la_int_gm
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# The layout scripts add EXTBlock with KLayout's Python module, through PYTHON_EXE
PYTHON_EXE ?= python3
export PYTHON_EXE

.PHONY: all rtl sim corners mc logic flow plots seq-bench seq-reset test unit signoff model layout layout-views extracted drc lvs pex sweep crossings noise-contributors thermal datasheet clean sim-packages test-packages klayout-module

all: rtl

# Build the sequencer for d_cosim
rtl: $(COSIM)

$(COSIM): rtl/burst_seq.sv rtl/burst_seq_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -o $@ $^

# Python packages that a target imports, installed where missing, as CI does
SIM_PACKAGES := numpy matplotlib
TEST_PACKAGES := numpy scipy matplotlib pytest
define install-missing
@missing=""; for package in $(2); do $(1) -c "import $$package" 2>/dev/null || missing="$$missing $$package"; done; \
if [ -n "$$missing" ]; then echo "installing Python packages:$$missing"; $(1) -m pip install --quiet --disable-pip-version-check $$missing; fi
endef

sim-packages:
	$(call install-missing,$(PYTHON),$(SIM_PACKAGES))

test-packages:
	$(call install-missing,$(PYTHON),$(TEST_PACKAGES))

klayout-module:
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { echo "installing KLayout's Python module"; $(PYTHON_EXE) -m pip install --quiet --disable-pip-version-check klayout; }

# Run the whole channel on transistors into build/sim, showing the bench's steps, then its rows and settling plot
sim: rtl sim-packages
	$(PYTHON) -m semburst.sim --corner $(CORNER) --schematic --out build/sim

corners: rtl
	for corner in $(CORNERS); do signoff sim $(CONFIG) burst --corner $$corner --schematic || exit 1; done

mc:
	signoff sim $(CONFIG) offset_dc --corner tt --schematic --samples 300

# Sequencer bench and reset test
seq-bench:
	mkdir -p build/rtl
	$(IVERILOG) -o build/rtl/burst_seq_tb.vvp rtl/burst_seq.sv tests/burst_seq_tb.sv
	vvp -n build/rtl/burst_seq_tb.vvp

seq-reset:
	mkdir -p build/rtl
	$(IVERILOG) -o build/rtl/burst_seq_reset_tb.vvp rtl/burst_seq.sv tests/burst_seq_reset_tb.sv
	vvp -n build/rtl/burst_seq_reset_tb.vvp

flow:
	bash flow/run.sh

logic: seq-bench seq-reset flow

# Unit tests, then the sign-off of every configuration
unit: test-packages
	$(PYTHON) -m pytest -q tests

signoff: rtl extracted
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config || exit 1; done

test: rtl unit signoff

# Settling plot, from the burst run of the last make test at CORNER
plots:
	$(PYTHON) -m semburst.plots build/signoff/semburst/spec/burst/$(CORNER) doc/burst_settling_$(CORNER).png --corner $(CORNER)

# Drawn core from its Magic scripts
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# Keep Magic's log, and show the script's own progress lines
build/layout/%.gds: layout/%.tcl circuits/%.spice layout/extblock.py | klayout-module
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< </dev/null > build/layout/$*.log 2>&1 || { tail -40 build/layout/$*.log; exit 1; }
	grep -E '^la_[a-z_]+:' build/layout/$*.log
	test -s $@

layout-views: layout klayout-module
	$(PYTHON_EXE) layout/render.py $(LAYOUT_CELLS)

# Extracted core with each device's fingers joined, for the macro's transients
extracted: layout
	signoff extract signoff/core.toml $(LAYOUT_CELLS)
	for cell in $(LAYOUT_CELLS); do $(PYTHON) -m semburst.fingers build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

# Checks of the drawn core, made by signoff
drc: layout
	signoff run signoff/core.toml --only drc

lvs: layout
	signoff run signoff/core.toml --only lvs

pex: extracted rtl
	signoff run signoff/core.toml --only pex,spec
	signoff sim $(CONFIG) ac offset_dc burst --corner $(CORNER)

# Sweeps outside CI, recorded in doc/
sweep: rtl extracted
	$(PYTHON) benches/sweep.py --corners tt,ss_hot --record doc/sweeps.rst

CROSSINGS := ss_hv_cold,ff_lv_hot,ff_lv_cold,ss_bcs_cold,ff_wcs_hot
CROSSING_BENCHES := ls startup bias_loop int_gm int_cmfb int_tau int_start int_boost headroom offset_dc ac loop power
crossings: rtl extracted
	signoff sim signoff/sweeps/sweep.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --schematic --out build/crossings
	{ echo "# Crossed corners"; echo; echo "Block benches at the crossings of process, supply, temperature and passives, on the schematic. Made by \`make crossings\`."; echo; cat build/crossings/spec/table.md; } > doc/crossings.md

# Memory and threshold benches with self-heating off block by block, extracted core
THERMAL_CORNER ?= ss_hot
thermal: rtl extracted
	$(PYTHON) -m semburst.thermal --corner $(THERMAL_CORNER) --record doc/thermal_$(THERMAL_CORNER).rst

# Largest noise contributors at tt, schematic
noise-contributors:
	signoff sim signoff/sweeps/sweep.toml noise_contributors --corner tt --schematic --out build/noise_contributors
	$(PYTHON) -m semburst.contributors build/noise_contributors/spec/noise_contributors/tt/run.log doc/noise_contributors.rst

# Model fits at every corner on the extracted core, then its studies, recorded in doc/model.rst
model: rtl extracted test-packages
	signoff sim $(CONFIG) model_fit --corner $(subst $(space),$(comma),$(CORNERS)) --out build/model
	signoff sim signoff/sweeps/model.toml model --corner $(subst $(space),$(comma),$(CORNERS)) --out build/model_agreement
	$(PYTHON) -m semburst.model_study build/model/spec/model_fit --out doc

# Datasheet from the last sign-off run and doc/model_results.json; RUNS="semburst=build/FOLDER" reads another run
DATASHEET ?= doc/datasheet.md
datasheet: sim-packages
	$(PYTHON) -m semburst.datasheet $(RUNS:%=--run %) --out $(DATASHEET)

clean:
	rm -rf build
