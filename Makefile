PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rawl.toml
CORNER ?= tt
VVP := build/rtl/rawl_cosim.vvp

.PHONY: all rtl calibrate replica offset zq-open sim signoff test check clean

all: rtl

rtl: $(VVP)

$(VVP): rtl/rawl_fsm.sv rtl/rawl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s rawl_cosim $^

# typical calibration, prints codes and errors
calibrate: rtl
	$(SIGNOFF) sim $(CONFIG) calibrate --corner $(CORNER)

replica offset: rtl
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# calibration with ZQ left open, recorded in doc/runs
zq-open: rtl
	@mkdir -p doc/runs
	$(SIGNOFF) sim $(CONFIG) calibrate --corner tt --at rzq=1e9 > build/zq_open.log 2>&1; \
	status=$$?; \
	{ echo "# written by make zq-open (calibrate bench, tt, ZQ open: rzq = 1 Gohm), exit status $$status"; \
	  cat build/zq_open.log; } > doc/runs/zq_open_tt.txt; \
	cat doc/runs/zq_open_tt.txt; exit $$status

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
