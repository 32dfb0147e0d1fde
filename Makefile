# saftemp: netlists, tests and sign-off

# The Python packages live in a venv of our own, so an empty HOME serves. Its bin comes first on every recipe's PATH,
# so python3 there, in signoff's benches too, is the venv's once it exists.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv netlists layout picture lvs-klayout run check test signoff crossings plots datasheet error-budget \
	model-records model-plots clean

all: netlists

include flow/rtl.mk

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

netlists: circuits/cdac.spice rtl-netlist

circuits/cdac.spice: circuits/cdac.py
	$(PYTHON) circuits/cdac.py $@

# comparator layout, from the kit's PCells
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT := KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz

layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.py
	mkdir -p build/layout
	$(KLAYOUT) -r layout/comparator.py -rd output=$@

picture: doc/comparator_layout.png

doc/comparator_layout.png: build/layout/comparator.gds layout/picture.py
	$(KLAYOUT) -r layout/picture.py -rd gds=$< -rd png=$@

# The kit's deck prints its verdict but exits 0 either way, so the verdict line is what counts.
lvs-klayout: build/layout/comparator.gds
	rm -rf build/lvs-klayout
	mkdir -p build/lvs-klayout
	$(PYTHON) layout/kit_netlist.py circuits/comparator.spice build/lvs-klayout/comparator.cdl
	$(PYTHON) $(KIT_KLAYOUT)/tech/lvs/run_lvs.py --layout=$< --netlist=build/lvs-klayout/comparator.cdl \
		--topcell=comparator --run_dir=build/lvs-klayout --run_mode=deep > build/lvs-klayout/run.log 2>&1; \
		status=$$?; grep -E "Status|Outcome" build/lvs-klayout/run.log; \
		[ $$status -eq 0 ] && grep -q "Comparison mode: PASS" build/lvs-klayout/run.log

# whole sensor at typical
run: venv netlists layout
	signoff sim signoff/saftemp.toml sensor --corner tt

test: venv netlists
	$(PYTHON) -m pytest -q tests

# signoff gives each planted fault an equal share of its cores. With five faults and -j 8 the model's fault had one
# core for its 20 mismatch samples and took 18 minutes, so the run asks for two cores more than the machine has.
SIGNOFF_CORES ?= $(shell echo $$(( $$(nproc) + 2 )))
signoff: venv netlists layout
	@status=0; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_CORES) $$config || status=1; done; exit $$status

check: test signoff

# Each block's shortest bench and the whole sensor where the ranges cross; outside CI, results in doc/crossings.rst
CROSSINGS := fast_hot_low,slow_mos_fast_passives,fast_mos_slow_passives,typical_hot
crossings: venv netlists layout
	mkdir -p build
	signoff sim flow/crossings.toml supply loop startup comparator_fast comparator_ln sampling sensor --corner $(CROSSINGS) -j 3 \
		> build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# The comparator's decision time on its extracted layout at tt, outside CI. MODEL=CSV adds the model's plots.
PLOT_RUN = make plots on $(shell date +%F), commit $(shell git describe --always --dirty)
SWEEP_LOG := build/signoff/plots.sim.comparator_sweep/spec/comparator_sweep/tt/run.log
plots: venv netlists layout
	mkdir -p build
	signoff sim flow/plots.toml comparator_sweep --corner tt -j 1 > build/plots.log 2>&1; status=$$?; \
		cat build/plots.log; exit $$status
	$(PYTHON) doc/plots.py comparator $(SWEEP_LOG) -o doc/comparator_delay.png --run "$(PLOT_RUN)"
ifdef MODEL
	$(PYTHON) doc/plots.py model $(MODEL) --error doc/temperature_error.png --codes doc/codes.png \
		--run "$(PLOT_RUN), from $(MODEL)"
endif

# Row tables of the datasheet, from the reports of the last signoff run of each configuration. RUN names the run
# of saftemp.toml, and COMPARATOR_RUN that of comparator.toml where it differs.
COMPARATOR_RUN ?= $(RUN)
datasheet:
	@test -n "$(RUN)" || { echo "datasheet: set RUN to the run that made build/signoff" >&2; exit 1; }
	$(PYTHON) doc/datasheet_table.py signoff/saftemp.toml build/signoff/saftemp --run "$(RUN)" \
		-o doc/datasheet_saftemp_rows.rst
	$(PYTHON) doc/datasheet_table.py signoff/comparator.toml build/signoff/comparator --run "$(COMPARATOR_RUN)" \
		-o doc/datasheet_comparator_rows.rst

# The model's error budget and its longer records, from the model runs of the last signoff run; outside CI
MODEL_RUNS ?= build/signoff/saftemp/spec/model
error-budget: venv
	cd model && $(PYTHON) budget.py ../$(MODEL_RUNS)

model-records: venv
	cd model && $(PYTHON) records.py ../$(MODEL_RUNS)

# The model's two plots from its corner runs (the mismatch samples left out)
MODEL_CURVES = $(filter-out $(wildcard $(MODEL_RUNS)/*_sample_*/model_curves.csv),$(wildcard $(MODEL_RUNS)/*/model_curves.csv))
model-plots: venv
	@test -n "$(MODEL_CURVES)" || { echo "model-plots: no model_curves.csv under $(MODEL_RUNS)" >&2; exit 1; }
	mkdir -p build
	awk 'FNR > 1 || NR == 1' $(MODEL_CURVES) > build/model_curves.csv
	$(PYTHON) doc/plots.py model build/model_curves.csv --error doc/temperature_error.png --codes doc/codes.png \
		--run "$(RUN)"

clean:
	rm -rf build
