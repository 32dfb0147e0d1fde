# saftemp: netlists, tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists run check test signoff crossings clean

all: netlists

include flow/rtl.mk

netlists: circuits/cdac.spice rtl-netlist

circuits/cdac.spice: circuits/cdac.py
	$(PYTHON) circuits/cdac.py $@

# whole sensor at typical
run: netlists
	signoff sim signoff/saftemp.toml sensor --corner tt

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

# Each block's shortest bench and the whole sensor where the ranges cross; outside CI, results in doc/crossings.rst
CROSSINGS := fast_hot_low,slow_mos_fast_passives,fast_mos_slow_passives
crossings: netlists
	mkdir -p build
	signoff sim flow/crossings.toml supply loop startup comparator_fast comparator_ln sensor --corner $(CROSSINGS) -j 3 \
		> build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

clean:
	rm -rf build
