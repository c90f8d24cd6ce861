# Physical verification of the sram6t cell (IHP SG13G2).  Included by the
# main Makefile:  include mk/physical.mk
#
#   make layout      GDS of the cell + mirrored 2x2 tile (build/sram6t/layout)
#   make drc         kit run_drc.py (deep, full rule set incl. extra/maximal
#                    rules, no --disable_extra_rules, one thread) on cell and 2x2 tile
#   make lvs         kit run_lvs.py (deep) of the cell vs the xschem netlist,
#                    and of the 2x2 tile vs cells/sram6t/sram6t_2x2.sch
#   make layout-png  cells/sram6t/layout.png (klayout -zz, kit .lyp)
#
# The recipes are the generic ones of mk/signoff.mk (layout-sram6t, drc-sram6t,
# lvs-sram6t: bitcellmargins physical cells/sram6t, options in
# cells/sram6t/physical.yaml); mk/array.mk and mk/assist.mk add their blocks
# to drc / lvs.  Outputs go under build/ (never committed); the short reports
# are cells/sram6t/reports/{drc,lvs}.txt.  The machine default PDK variable
# points elsewhere, so every recipe exports PDK=ihp-sg13g2 itself.

PHYS_PDK        := ihp-sg13g2
PDK_ROOT        ?= /opt/pdk
PYTHON_EXE      ?= /opt/eda/bin/python3
KLAYOUT         ?= klayout
PHYS_TECH       := $(PDK_ROOT)/$(PHYS_PDK)/libs.tech/klayout/tech
PHYS_LYP        := $(PHYS_TECH)/sg13g2.lyp

SRAM6T_DIR      := cells/sram6t
SRAM6T_BUILD    := build/sram6t
SRAM6T_GDS      := $(SRAM6T_BUILD)/layout/sram6t.gds
SRAM6T_TILE     := $(SRAM6T_BUILD)/layout/sram6t_2x2.gds
SRAM6T_LVSNET   := $(SRAM6T_BUILD)/lvs/netlists/sram6t.spice
SRAM6T_PNG      := $(SRAM6T_DIR)/layout.png

PHYS_ENV := export PDK=$(PHYS_PDK) PDK_ROOT=$(PDK_ROOT) PYTHONPATH=$(CURDIR)/src$${PYTHONPATH:+:$$PYTHONPATH};

.PHONY: layout drc lvs layout-png physical

physical: drc lvs
layout: layout-sram6t
drc: drc-sram6t
lvs: lvs-sram6t

# file targets other recipes depend on (layout-png, mk/pex.mk)
$(SRAM6T_GDS) $(SRAM6T_TILE) &: $(SRAM6T_DIR)/layout.py src/bitcellmargins/layout_primitives.py
	@$(MAKE) --no-print-directory layout-sram6t

layout-png: $(SRAM6T_TILE)
	@$(PHYS_ENV) $(KLAYOUT) -zz -r $(SRAM6T_DIR)/layout.py -rd png_out=$(SRAM6T_PNG) \
	  -rd gds=$(SRAM6T_TILE) -rd lyp=$(PHYS_LYP)
	@ls -l $(SRAM6T_PNG)
