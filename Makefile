SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/trim_sar.vvp

.PHONY: all rtl check test signoff trim-stats plots clean

all: rtl layout
	$(SIGNOFF) sim signoff/leyra.toml system --corner tt

rtl: $(VVP)

$(VVP): rtl/trim_sar.sv rtl/trim_sar_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -o $@ rtl/trim_sar_cosim.sv rtl/trim_sar.sv

test:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the last line of each run is its verdict
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=$$?; \
	done; exit $$status

check: rtl test signoff

# a hundred mismatch samples of the trim at the typical corner, kept in runs/
trim-stats: rtl
	mkdir -p runs
	$(SIGNOFF) sim signoff/leyra.toml trim --corner tt --samples 100 | tee runs/trim_100_tt.txt

# the shortest bench of each block at the crossings of the ranges, one run at a time, kept in runs/
# each run is logged with its date and any uncommitted change to the sources, and a failed run fails the target at the end
.PHONY: crossings
CROSSINGS ?= ss_cold_high ss_hot_high ff_hot_low ss_fast_passives ff_slow_passives
CROSSING_BENCHES ?= sp trim vce comparator p1db bias_dc
crossings: rtl layout
	@mkdir -p runs build/signoff/crossings; status=0; \
	for bench in $(CROSSING_BENCHES); do \
		record=runs/crossings_$$bench.txt; \
		case $$bench in trim) cores="--samples 3 -j 3";; *) cores="-j 1";; esac; \
		: > $$record; \
		for corner in $(CROSSINGS); do \
			out=build/signoff/crossings/$${bench}_$$corner; \
			command="$(SIGNOFF) sim signoff/crossings/crossings.toml $$bench --corner $$corner $$cores --out $$out"; \
			changes=$$(git status --short benches cells rtl leyra layout | tr '\n' ' '); \
			[ -z "$$changes" ] || changes="$$changes(diff sha256 $$(git diff HEAD -- benches cells rtl leyra layout | sha256sum | cut -c1-12))"; \
			{ echo "$$(date -u '+%Y-%m-%d %H:%M UTC'), commit $$(git rev-parse --short HEAD), uncommitted: $${changes:-none}"; \
			  echo "$$ $$command"; $$command 2>&1; echo "exit status $$?"; } | tee -a $$record; \
			tail -n 1 $$record | grep -q '^exit status 0$$' || status=1; \
			case $$bench in comparator|bias_dc) \
				{ echo "figures in $$out/spec/$$bench/$$corner/run.log:"; \
				  grep -hE '^[a-z_0-9]+ += ' $$out/spec/$$bench/$$corner/run.log; } >> $$record || status=1;; \
			esac; \
			echo >> $$record; \
		done; \
	done; exit $$status

# da_core's GDS and its picture, drawn afresh from the cell netlists; it runs no check, so a planted layout fault still builds
.PHONY: layout matching
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
layout:
	mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/da_core.py build/gds/da_core.gds doc/da_core_layout.png

# the four gain cells of the drawn core against each other
matching: layout
	$(PYTHON) -m leyra.matching build/gds/da_core.gds

# the README's plot, from the tt runs of the last make check
RUNS ?= build/signoff/leyra/spec
plots:
	$(PYTHON) -m leyra.plots $(RUNS)/sp/tt $(RUNS)/noise/tt doc/sp_noise_tt.png "S-parameters and noise figure after trim, extracted core, tt"

clean:
	rm -rf build
