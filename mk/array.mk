# Physical verification of the periphery and the 16x16 array (IHP SG13G2).
# Included by the main Makefile:  -include mk/array.mk
#
#   make layout-array      GDS of colperiph, wldrv (build/periphery/layout)
#                          and array16x16 (build/array16x16/layout)
#   make drc-array         kit run_drc.py (deep, full rule set incl. the
#                          sg13g2_maximal extra rules, --no_density, never
#                          --disable_extra_rules) on colperiph, wldrv, array16x16
#   make lvs-array         kit run_lvs.py (deep) of each against its xschem
#                          netlist (cells/periphery/*.sch, cells/array16x16/*.sch)
#   make layout-png-array  cells/array16x16/layout.png (klayout -zz, kit .lyp)
#
# The recipes are the generic ones of mk/signoff.mk for the blocks periphery
# and array16x16 (bitcellmargins physical cells/<block>); `drc` / `lvs` get
# drc-array / lvs-array as extra prerequisites, so `make drc lvs` checks
# everything.  Short reports: cells/periphery/reports/{drc,lvs}.txt and
# cells/array16x16/reports/{drc,lvs}.txt; logs and run dirs under build/.
# run_lvs.py exits 0, and its summary table said "PASS (netlists match)" on a
# mismatch caused by a missing port label, so the result is taken from the
# comparator's own line (src/bitcellmargins/physical.py).

ARRAY_PDK       ?= ihp-sg13g2
PDK_ROOT        ?= /opt/pdk
PYTHON_EXE      ?= /opt/eda/bin/python3
KLAYOUT         ?= klayout
ARRAY_TECH      ?= $(PDK_ROOT)/$(ARRAY_PDK)/libs.tech/klayout/tech
ARRAY_LYP       ?= $(ARRAY_TECH)/sg13g2.lyp

PERI_DIR        ?= cells/periphery
ARR_DIR         ?= cells/array16x16
ARR_BUILD       ?= build/array16x16
ARR_GDS         := $(ARR_BUILD)/layout/array16x16.gds
ARR_NETS        := $(ARR_BUILD)/lvs/netlists/array16x16.spice
ARR_PNG         ?= $(ARR_DIR)/layout.png

ARRAY_ENV := export PDK=$(ARRAY_PDK) PDK_ROOT=$(PDK_ROOT) PYTHONPATH=$(CURDIR)/src$${PYTHONPATH:+:$$PYTHONPATH};

.PHONY: layout-array drc-array lvs-array layout-png-array physical-array

physical-array: drc-array lvs-array
layout-array: layout-periphery layout-array16x16
drc-array: drc-periphery drc-array16x16
lvs-array: lvs-periphery lvs-array16x16
drc: drc-array
lvs: lvs-array

# file targets of mk/pex.mk's array extraction
$(ARR_GDS): $(ARR_DIR)/layout.py $(PERI_DIR)/layout.py cells/sram6t/layout.py \
            src/bitcellmargins/layout_primitives.py
	@$(MAKE) --no-print-directory layout-array16x16

$(ARR_NETS): $(PERI_DIR)/colperiph.sch $(PERI_DIR)/wldrv.sch $(ARR_DIR)/array16x16.sch cells/sram6t/sram6t.sch
	@$(ARRAY_ENV) $(BCM) physical $(ARR_DIR) --steps netlist

layout-png-array: $(ARR_GDS)
	@$(ARRAY_ENV) $(KLAYOUT) -zz -r $(ARR_DIR)/layout.py -rd png_out=$(ARR_PNG) \
	  -rd gds=$(ARR_GDS) -rd lyp=$(ARRAY_LYP)
	@ls -l $(ARR_PNG)
