PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rawl.toml
CORNER ?= tt
VVP := build/rtl/rawl_cosim.vvp

.PHONY: all rtl calibrate replica offset zq-open signoff test check clean

all: rtl

rtl: $(VVP)

$(VVP): rtl/rawl_fsm.sv rtl/rawl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s rawl_cosim $^

# typical calibration, prints codes and errors
calibrate: rtl
	$(SIGNOFF) sim $(CONFIG) calibrate --corner $(CORNER) --samples 0

replica offset: rtl
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# calibration with ZQ left open, recorded in doc/runs
# the rows miss by design here, so the target checks ALARM and the kept reset codes instead
zq-open: rtl
	@mkdir -p build doc/runs
	$(SIGNOFF) sim $(CONFIG) calibrate --corner tt --samples 0 --at rzq=1e9 > build/zq_open.log 2>&1; \
	status=$$?; \
	{ echo "# written by make zq-open: calibrate bench at tt with ZQ open (rzq = 1 Gohm), signoff sim exit status $$status"; \
	  cat build/zq_open.log; } > doc/runs/zq_open_tt.txt; \
	cat doc/runs/zq_open_tt.txt; \
	grep -q 'calibrated=0, code_pu=32, code_pd=32, cycles_to_done=[0-9]*, alarm=1' build/zq_open.log \
	  || { echo "zq-open: expected ALARM with both codes kept at 100000" >&2; exit 1; }

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

test: rtl
	$(PYTHON) -m pytest -q tests

# sign-off and tests both run, and either failing fails the target
check: rtl
	@status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	$(PYTHON) -m pytest -q tests || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
