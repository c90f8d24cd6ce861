# evalbitcellmargins: front door.
#   make            install what is missing, characterise the default cell on the quick plan
#   make test       the test suite (.ci/run calls exactly this)
#   make signoff    the long sign-off run (plans/signoff.yaml) -> cells/sram6t/datasheet.md
#   make drc / lvs  physical checks of the cell (mk/physical.mk)
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
PYTHON_SYS ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
CELL ?= cells/sram6t/sram6t.sch
PLAN ?= plans/quick.yaml
OUT ?= build/sram6t
JOBS ?=

.PHONY: all install characterize test signoff quick-datasheet hand-analysis bench assist patterns hand-compare vmin supply array-signoff array-pex-patterns highsigma clean help
all: characterize

$(STAMP): pyproject.toml
	$(PYTHON_SYS) -m venv $(VENV)
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

install: $(STAMP)

characterize: $(STAMP)
	$(VENV)/bin/bitcellmargins characterize --schematic $(CELL) --plan $(PLAN) --out $(OUT) $(if $(JOBS),--workers $(JOBS))

test: $(STAMP)
	$(PY) -m pytest -q

# full corners x temperatures x VDD x 40 MC + low-VDD series, on the schematic and on the
# extracted (kpex RC) cell; writes the committed datasheet (a stopped run resumes); the
# assist and supply specs are evaluated from make assist / make supply results when present.
# The generic cell sign-off of mk/signoff.mk (signoff-sram6t) with the sram6t plans.
SIGNOFF_PLAN_sram6t := plans/signoff.yaml
SIGNOFF_PEX_PLAN_sram6t := plans/signoff_pex.yaml
SIGNOFF_OUT_sram6t := build/signoff
SIGNOFF_EXTRA_sram6t = $(wildcard build/assist/results.csv build/supply/results.csv)
SIGNOFF_TITLE_sram6t := sram6t (sign-off plan)
signoff: signoff-sram6t

# datasheet of the quick plan, committed beside the sign-off one
quick-datasheet: characterize
	$(VENV)/bin/bitcellmargins datasheet --results $(OUT)/results.csv \
	  --spec cells/sram6t/spec.yaml --out cells/sram6t/quick/datasheet.md --title "sram6t (quick plan)"

hand-analysis: $(STAMP)
	$(PY) tools/device_iv.py && $(PY) tools/hand_model.py

# fills the "simulated (kit run)" column of hand_analysis.md from the sign-off results
hand-compare: $(STAMP)
	$(PY) tools/hand_compare.py build/signoff/results.csv

-include mk/physical.mk
-include mk/pex.mk
-include mk/array.mk
-include mk/assist.mk
-include mk/signoff.mk
-include mk/gate.mk
-include mk/faults.mk
-include mk/nbl.mk
-include mk/runner.mk
-include mk/views.mk
-include mk/replica.mk

clean:
	rm -rf build

help:
	@sed -n '2,6p' Makefile

# runner speed (issue 6): prints samples/s and the ratio; keeps the printout as a report
bench: $(STAMP)
	$(PY) tools/bench_runner.py $(if $(JOBS),--workers $(JOBS)) | tee cells/sram6t/reports/bench.txt

# assist neighbour (issues 5, 10): the drawn (extracted) blocks in DC and in time, 40 MC,
# Vmin gain, design sweeps -> cells/assist/datasheet.md (~1 h at 2 workers)
assist: $(STAMP) $(ASSIST_PEX_OUT)
	$(VENV)/bin/bitcellmargins characterize --plan plans/assist.yaml --out build/assist --no-datasheet $(if $(JOBS),--workers $(JOBS))
	$(VENV)/bin/bitcellmargins assist-report --results build/assist/results.csv --out cells/assist/datasheet.md

# array pattern test (issue 4) at every sign-off corner on the schematic array
patterns: $(STAMP)
	$(VENV)/bin/bitcellmargins patterns --out build/array16x16 $(if $(JOBS),--workers $(JOBS))

# Vmin per operation and corner (issue 6) -> cells/sram6t/vmin.md
vmin: $(STAMP) $(ASSIST_PEX_OUT)
	$(VENV)/bin/bitcellmargins characterize --plan plans/vmin.yaml --out build/vmin --no-datasheet $(if $(JOBS),--workers $(JOBS))
	$(VENV)/bin/bitcellmargins vmin-report --results build/vmin/results.csv --out cells/sram6t/vmin.md

# supply rejection (issue 5): ripple/droop/bounce during a read over plans/supply.yaml -> cells/sram6t/supply.md
supply: $(STAMP)
	$(VENV)/bin/bitcellmargins characterize --plan plans/supply.yaml --out build/supply --no-datasheet $(if $(JOBS),--workers $(JOBS))
	$(PY) tools/supply_highsigma.py --workers $(or $(JOBS),2)
	$(VENV)/bin/bitcellmargins supply-report --results build/supply/results.csv --out cells/sram6t/supply.md \
	  --dc-statistics cells/sram6t/statistics.csv

# array sign-off (issue 4): every pattern at the 5 corners on the schematic array, the
# half-select and March C- patterns with the raised-VGND assist, the reduced pattern on
# the extracted RC array at the 5 corners (when make pex has produced it: ~8 min of
# simulation per corner for 7 ns, 54k C / 10k R), then cells/array16x16/datasheet.md
# ARRAY_PEX is the extraction folder of mk/pex.mk
ARRAY_PEX_NETLIST := $(ARRAY_PEX)/array16x16_extracted.spice
array-signoff: $(STAMP)
	$(VENV)/bin/bitcellmargins patterns --out build/array16x16 --label schematic $(if $(JOBS),--workers $(JOBS)) || true
	$(VENV)/bin/bitcellmargins patterns --out build/array16x16 --assist --patterns half_select march_c- $(if $(JOBS),--workers $(JOBS)) || true
	if [ -f $(ARRAY_PEX_NETLIST) ]; then $(VENV)/bin/bitcellmargins patterns --out build/array16x16 --label extracted --patterns reduced \
	  --array-netlist $(ARRAY_PEX_NETLIST) $(if $(JOBS),--workers $(JOBS)) || true; fi
	$(VENV)/bin/bitcellmargins array-report --patterns build/array16x16/patterns_*.csv \
	  --signoff build/signoff/results.csv --out cells/array16x16/datasheet.md

# the extracted array on full-length patterns (checkerboard: 16 rows of alternating data, and
# half_select) at tt and ss, beside the schematic array on the same runs (~1 h of simulation
# per extracted run, 32-33 ns) -> cells/array16x16/reports/extracted_patterns.md
PEXFULL := build/array16x16_full
array-pex-patterns: $(STAMP) $(ARRAY_PEX_NETLIST)
	$(VENV)/bin/bitcellmargins patterns --out $(PEXFULL) --label schematic --patterns checkerboard half_select \
	  --corners tt ss $(if $(JOBS),--workers $(JOBS)) || true
	$(VENV)/bin/bitcellmargins patterns --out $(PEXFULL) --label extracted --patterns checkerboard half_select \
	  --corners tt ss --array-netlist $(ARRAY_PEX_NETLIST) --timeout 14400 $(if $(JOBS),--workers $(JOBS)) || true
	$(VENV)/bin/bitcellmargins view-report --patterns $(PEXFULL)/patterns_schematic.csv $(PEXFULL)/patterns_extracted.csv \
	  --runs $(PEXFULL)/runs --out cells/array16x16/reports/extracted_patterns.md

# high-sigma read-SNM fail rate (issue 6): importance sampling in the 24 mismatch
# variables vs brute force -> cells/sram6t/reports/highsigma.md (brute force cached in build/)
highsigma: $(STAMP)
	$(PY) tools/highsigma_validate.py --workers $(or $(JOBS),2) $(if $(BRUTE),--brute $(BRUTE))
