SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/trim_sar.vvp

.PHONY: all rtl check test signoff trim-stats plots clean

all: rtl
	$(SIGNOFF) sim signoff/leyra.toml system --corner tt

rtl: $(VVP)

$(VVP): rtl/trim_sar.sv rtl/trim_sar_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -o $@ rtl/trim_sar_cosim.sv rtl/trim_sar.sv

test:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the last line of each run is its verdict
signoff: rtl
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=$$?; \
	done; exit $$status

check: rtl test signoff

# a hundred mismatch samples of the trim at the typical corner, kept in runs/
trim-stats: rtl
	mkdir -p runs
	$(SIGNOFF) sim signoff/leyra.toml trim --corner tt --samples 100 | tee runs/trim_100_tt.txt

# the README's plot, from the tt runs of the last make check
RUNS ?= build/signoff/leyra/spec
plots:
	$(PYTHON) -m leyra.plots $(RUNS)/sp/tt $(RUNS)/noise/tt doc/sp_noise_tt.png "S-parameters and noise figure after trim, schematic, tt"

clean:
	rm -rf build
