# Parasitic extraction of the sram6t cell with KLayout-PEX (kpex), IHP SG13G2.
# Included by the main Makefile after mk/physical.mk:  -include mk/pex.mk
#
#   make pexvenv   build/pexvenv: Python 3.12 venv with klayout-pex (PyPI); also built by
#                  make install (the kit's .venv stamp depends on it)
#   make pex-sram6t  (generic recipe, mk/signoff.mk) kpex 2.5D engine on
#                  build/sram6t/layout/sram6t.gds, cell sram6t (LVS by kpex's
#                  KLayout LVS run against the xschem LVS netlist, then the
#                  analytical 2.5D field solver):
#                    --mode CC  -> build/sram6t/pex/sram6t_cc  (devices + coupling C)
#                    --mode RC  -> build/sram6t/pex/sram6t_rc  (devices + C + wire/via/
#                                  contact R networks, e.g. of the bit lines)
#                  then bitcellmargins.extracted converts them for ngspice:
#                    build/sram6t/pex/sram6t_extracted.spice     (RC, the default)
#                    build/sram6t/pex/sram6t_extracted_cc.spice  (C only)
#
#   make pex-array the 16x16 array (layout-array, LVS netlist of mk/array.mk):
#                  bitcellmargins.extracted flatten -> build/array16x16/pex/
#                  array16x16_flat.gds (flat, top labels only, + WL0..15 labels
#                  derived from the wldrv WLIN pins: kpex 0.6.12 misplaces the
#                  device terminals in the RC network of a hierarchical layout),
#                  kpex 2.5D --mode RC -> build/array16x16/pex/rc (log rc.log,
#                  wall time rc.time; kpex's LVS must match, checked), then
#                  bitcellmargins.extracted --block (generic mode, layout port
#                  labels kept): build/array16x16/pex/array16x16_extracted.spice
#                  ARRAY_PEX_MODE=CC gives the C-only extraction instead.
#   make pex       both.
#
# Simulate the extracted view with the kit:
#   bitcellmargins characterize --cell-netlist build/sram6t/pex/sram6t_extracted.spice \
#       --label extracted --plan plans/quick.yaml --out build/sram6t_pex
#   bitcellmargins patterns --patterns reduced --corners tt --label extracted \
#       --array-netlist build/array16x16/pex/array16x16_extracted.spice \
#       --out build/array16x16/pattern_extracted --workers 2
#
# The machine default PDK variable points elsewhere: every recipe exports
# PDK=ihp-sg13g2 itself.

PEX_PDK         := ihp-sg13g2
PDK_ROOT        ?= /opt/pdk
# Python >= 3.12 for klayout-pex, found by mk/find_python.sh (3.12 preferred; PATH,
# uv, pyenv); set PEX_PYTHON=/path/to/python3.12 to choose one
PEX_FIND_PYTHON := sh $(dir $(lastword $(MAKEFILE_LIST)))find_python.sh
ifndef PEX_PYTHON
PEX_PYTHON      := $(shell $(PEX_FIND_PYTHON) 2>/dev/null)
endif
PEX_VENV        ?= build/pexvenv
KLAYOUT_PEX     ?= klayout-pex==0.6.12
KPEX            ?= $(PEX_VENV)/bin/kpex
PEX_THREADS     ?= 3
PEX_FLAGS       ?=
KIT_PYTHON      ?= $(CURDIR)/.venv/bin/python

SRAM6T_DIR      ?= cells/sram6t
SRAM6T_PEX      ?= build/sram6t/pex

PEX_ENV := export PDK=$(PEX_PDK) PDK_ROOT=$(PDK_ROOT) PYTHONPATH=$(CURDIR)/src$${PYTHONPATH:+:$$PYTHONPATH};

.PHONY: pex pexvenv pex-array

pexvenv: $(KPEX)

# the project's install step (make, make install, make test) installs klayout-pex
# too: the extraction tests run in CI, nothing is skipped (issue 9)
$(STAMP): | $(KPEX)

$(KPEX):
	@test -n "$(PEX_PYTHON)" || { $(PEX_FIND_PYTHON); exit 1; }
	@rm -rf $(PEX_VENV)
	$(PEX_PYTHON) -m venv $(PEX_VENV)
	@if $(PEX_VENV)/bin/pip install -q uv; then \
	  $(PEX_VENV)/bin/uv pip install --python $(PEX_VENV)/bin/python '$(KLAYOUT_PEX)'; \
	else \
	  $(PEX_VENV)/bin/pip install -q '$(KLAYOUT_PEX)'; \
	fi
	@$(KPEX) --version

# the cell: the generic recipe of mk/signoff.mk (pex-sram6t: bitcellmargins physical
# cells/sram6t --steps pex; RC and, per cells/sram6t/physical.yaml, CC)
$(SRAM6T_PEX)/sram6t_extracted.spice: $(KPEX) $(SRAM6T_DIR)/layout.py $(SRAM6T_DIR)/sram6t.sch src/bitcellmargins/extracted.py
	@$(MAKE) --no-print-directory pex-sram6t

ARRAY_PEX_GDS    ?= build/array16x16/layout/array16x16.gds
ARRAY_PEX_LVSNET ?= build/array16x16/lvs/netlists/array16x16.spice
ARRAY_PEX        ?= build/array16x16/pex
ARRAY_PEX_MODE   ?= RC
ARRAY_PEX_THREADS ?= 2

$(ARRAY_PEX)/array16x16_extracted.spice: $(KPEX) $(ARRAY_PEX_GDS) $(ARRAY_PEX_LVSNET) \
                                          src/bitcellmargins/extracted.py
	@mkdir -p $(ARRAY_PEX)
	@$(PEX_ENV) set -e; mode=$(ARRAY_PEX_MODE); d=$(ARRAY_PEX)/$$(echo $$mode | tr A-Z a-z); \
	  $(PEX_VENV)/bin/python -m bitcellmargins.extracted flatten $(ARRAY_PEX_GDS) \
	    $(ARRAY_PEX)/array16x16_flat.gds --cell array16x16 --derive wldrv:WLIN:WL; \
	  rm -rf $$d; echo "kpex 2.5D --mode $$mode -> $$d"; t0=$$(date +%s); \
	  $(KPEX) extract --pdk $(PEX_PDK) --2.5D --mode $$mode --threads $(ARRAY_PEX_THREADS) \
	    --gds $(ARRAY_PEX)/array16x16_flat.gds --schematic $(ARRAY_PEX_LVSNET) --cell array16x16 \
	    --out-dir $$d $(PEX_FLAGS) > $$d.log 2>&1 || { tail -30 $$d.log; exit 1; }; \
	  echo "kpex $$mode wall time $$(( $$(date +%s) - t0 )) s" | tee $$d.time; \
	  r=$$d/array16x16_flat__array16x16; \
	  grep -q "Congratulations! Netlists match" $$r/array16x16_lvs.log && \
	    ! grep -q "Netlists don't match" $$r/array16x16_lvs.log || { echo "kpex LVS: no match ($$r)"; exit 1; }; \
	  $(KIT_PYTHON) -m bitcellmargins.extracted --block $$r/array16x16_k25d_pex_netlist.spice $@; \
	  sed -n 4,5p $@

pex-array: $(ARRAY_PEX)/array16x16_extracted.spice

pex: pex-sram6t pex-array
