# saftemp: netlists, tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists run check test signoff clean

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

clean:
	rm -rf build
