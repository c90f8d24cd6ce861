# Physical views of the assist neighbour (issue 5): vgndassist and pchn.
# Included by the main Makefile:  -include mk/assist.mk   (after mk/pex.mk:
# it uses its kpex venv)
#
#   make layout-assist      GDS of vgndassist, pchn (build/assist/layout)
#   make drc-assist         kit run_drc.py (deep, full rule set incl. the
#                           sg13g2_maximal extra rules, --no_density) of
#                           both blocks and of abut_<block> (2x2 sram6t with
#                           the block at the end of both columns)
#   make lvs-assist         kit run_lvs.py (deep) against the xschem LVS
#                           netlists of cells/assist/{vgndassist,pchn}.sch
#   make pex-assist         kpex 2.5D --mode RC of both blocks (kpex's LVS
#                           must match), converted for ngspice with
#                           bitcellmargins.extracted --block:
#                           build/assist/pex/{vgndassist,pchn}_extracted.spice
#   make resim-assist       tools/assist_resim.py: VGND (WA high) and the BL
#                           level after a 1 ns precharge, schematic vs
#                           extracted, 5 corners, 27 C, 1.2 V
#                           -> cells/assist/reports/resim.md
#   make layout-png-assist  cells/assist/layout.png
#
# layout-assist, drc-assist, lvs-assist and pex-assist are the generic recipes
# of mk/signoff.mk (bitcellmargins physical cells/assist; the views, the
# --abut layout argument and the extracted blocks are in
# cells/assist/physical.yaml).  `drc` / `lvs` / `pex` get them as extra
# prerequisites below.  Reports: cells/assist/reports/{drc,lvs,pex}.txt.

ASSIST_DIR      ?= cells/assist
ASSIST_BUILD    ?= build/assist
ASSIST_TOPS     := vgndassist pchn
ASSIST_GDS      := $(ASSIST_TOPS:%=$(ASSIST_BUILD)/layout/%.gds)
ASSIST_PEX      ?= $(ASSIST_BUILD)/pex
ASSIST_PEX_OUT  := $(ASSIST_TOPS:%=$(ASSIST_PEX)/%_extracted.spice)
ASSIST_PNG      ?= $(ASSIST_DIR)/layout.png
ASSIST_PDK      := ihp-sg13g2
PDK_ROOT        ?= /opt/pdk
KLAYOUT         ?= klayout
ASSIST_TECH     := $(PDK_ROOT)/$(ASSIST_PDK)/libs.tech/klayout/tech
KIT_PYTHON      ?= $(CURDIR)/.venv/bin/python

ASSIST_ENV := export PDK=$(ASSIST_PDK) PDK_ROOT=$(PDK_ROOT) PYTHONPATH=$(CURDIR)/src$${PYTHONPATH:+:$$PYTHONPATH};

.PHONY: resim-assist layout-png-assist physical-assist

physical-assist: drc-assist lvs-assist
drc: drc-assist
lvs: lvs-assist
pex: pex-assist

$(ASSIST_GDS) &: $(ASSIST_DIR)/layout.py src/bitcellmargins/layout_primitives.py cells/sram6t/layout.py
	@$(MAKE) --no-print-directory layout-assist

$(ASSIST_PEX_OUT) &: $(ASSIST_DIR)/layout.py $(ASSIST_TOPS:%=$(ASSIST_DIR)/%.sch) src/bitcellmargins/extracted.py
	@$(MAKE) --no-print-directory pex-assist

resim-assist: $(ASSIST_PEX_OUT)
	@$(ASSIST_ENV) $(KIT_PYTHON) tools/assist_resim.py --pex-dir $(ASSIST_PEX) \
	  --workdir $(ASSIST_BUILD)/resim --out $(ASSIST_DIR)/reports/resim.md

layout-png-assist: $(ASSIST_GDS)
	@$(ASSIST_ENV) $(KLAYOUT) -zz -r $(ASSIST_DIR)/layout.py -rd png_out=$(ASSIST_PNG) \
	  -rd gds=$(ASSIST_BUILD)/layout/assist_blocks.gds -rd lyp=$(ASSIST_TECH)/sg13g2.lyp
	@ls -l $(ASSIST_PNG)
