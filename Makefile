PYTHON ?= python3
# the klayout module is in the tools' own python
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIG := signoff/rawl.toml
CORNER ?= tt
VVP := build/rtl/rawl_cosim.vvp
GDS := build/gds/rawl_comparator.gds build/gds/rawl_ladder.gds

.PHONY: all rtl layout plot calibrate replica offset zq-open crossings mismatch-ff-cold signoff test check clean

all: rtl

rtl: $(VVP)

$(VVP): rtl/rawl_fsm.sv rtl/rawl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s rawl_cosim $^

layout: $(GDS)

$(GDS) &: layout/core.py
	$(LAYOUT_PYTHON) layout/core.py

# the plot of the drawn core in doc/
plot: layout
	$(LAYOUT_PYTHON) layout/plot.py

# typical calibration, prints codes and errors
calibrate: rtl layout
	$(SIGNOFF) sim $(CONFIG) calibrate --corner $(CORNER) --samples 0

replica offset: rtl layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# calibration with ZQ left open, recorded in doc/runs
# the rows miss by design here, so the target checks ALARM and the kept reset codes instead
zq-open: rtl layout
	@mkdir -p build doc/runs
	$(SIGNOFF) sim $(CONFIG) calibrate --corner tt --samples 0 --at rzq=1e9 > build/zq_open.log 2>&1; \
	status=$$?; \
	{ echo "# written by make zq-open: calibrate bench at tt with ZQ open (rzq = 1 Gohm), signoff sim exit status $$status"; \
	  cat build/zq_open.log; } > doc/runs/zq_open_tt.txt; \
	cat doc/runs/zq_open_tt.txt; \
	grep -q 'calibrated=0, code_pu=32, code_pd=32, cycles_to_done=[0-9]*, alarm=1' build/zq_open.log \
	  || { echo "zq-open: expected ALARM with both codes kept at 100000" >&2; exit 1; }

# crossings between the locked corners, recorded in doc/runs (not run in CI)
CROSSINGS := ss_cold_1v98,ff_hot_1v62,ff_hot_1v98,ss_hot_rc_low,ss_cold_rc_low,ff_cold_rc_high,sf,fs

crossings: rtl layout
	@mkdir -p build/crossings doc/runs
	@{ echo "Crossings"; echo "========="; echo; \
	  echo "Written by \`\`make crossings\`\` on $$(date -u +%Y-%m-%d) from commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice bench layout signoff || echo ' with uncommitted changes'): \`\`signoff sim bench/crossings.toml BENCH --corner CORNERS --samples 0\`\` for the replica, offset and calibrate benches at the corners of \`\`bench/crossings.toml\`\`, with the drawn cells extracted where \`\`signoff/rawl.toml\`\` gives them a layout. Each block below is the command's whole output and its exit status."; \
	  for bench in replica offset calibrate; do \
	    $(SIGNOFF) sim bench/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1; \
	    status=$$?; \
	    echo; echo "$$bench"; echo "$$bench" | sed 's/./-/g'; echo; echo "Exit status $$status."; echo; echo "::"; echo; \
	    sed 's/^/   /' build/crossings/$$bench.log; \
	  done; } > doc/runs/crossings.rst
	@cat doc/runs/crossings.rst

# calibration over 10 mismatch samples at ff_cold, recorded in doc/runs (not run in CI)
mismatch-ff-cold: rtl layout
	@mkdir -p build doc/runs
	$(SIGNOFF) sim $(CONFIG) calibrate --corner ff_cold --samples 10 -j 4 --out build/mismatch_ff_cold > build/mismatch_ff_cold.log 2>&1; \
	status=$$?; \
	{ echo "# written by make mismatch-ff-cold on $$(date -u +%Y-%m-%d) from commit $$(git rev-parse --short HEAD): calibrate bench at ff_cold over 10 fixed-seed mismatch samples, signoff sim exit status $$status"; \
	  cat build/mismatch_ff_cold.log; } > doc/runs/mismatch_ff_cold.txt; \
	cat doc/runs/mismatch_ff_cold.txt

signoff: rtl layout
	$(SIGNOFF) run $(CONFIG)

test: rtl
	$(PYTHON) -m pytest -q tests

# sign-off and tests both run, and either failing fails the target
check: rtl layout
	@status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	$(PYTHON) -m pytest -q tests || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
