# SemBurstLimiter

CORNER ?= tt
CONFIG := signoff/semburst.toml
CORNERS := tt ss_cold ss_hot ff_hot
PYTHON ?= python3
IVERILOG := iverilog -g2012
COSIM := build/rtl/burst_seq_cosim.vvp

.PHONY: all rtl sim corners mc logic flow plots seq-bench seq-reset test unit signoff model layout drc lvs pex datasheet clean

all: rtl

# Build the sequencer for d_cosim
rtl: $(COSIM)

$(COSIM): rtl/burst_seq.sv rtl/burst_seq_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -o $@ $^

# Run the whole channel on transistors
sim: rtl
	signoff sim $(CONFIG) burst --corner $(CORNER) --schematic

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
unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config || exit 1; done

test: rtl unit signoff

# Settling plot, from the burst run of the last make test at CORNER
plots:
	$(PYTHON) -m semburst.plots build/signoff/semburst/spec/burst/$(CORNER) doc/burst_settling_$(CORNER).png --corner $(CORNER)

# Parts not built yet
model layout drc lvs pex datasheet:
	@echo "$@: not built yet (signoff/pending)"; exit 1

clean:
	rm -rf build
