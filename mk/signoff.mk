# One recipe per physical step for every block folder cells/<block>/, and the sign-off of any
# bit cell from its three inputs (issue 12).  Included by the main Makefile:  -include mk/signoff.mk
#
#   make layout-<block> | drc-<block> | lvs-<block> | pex-<block>
#       bitcellmargins physical cells/<block> (src/bitcellmargins/physical.py):
#       $(PYTHON_EXE) cells/<block>/layout.py build/<block>/layout/<block>.gds (every GDS it writes is a
#       view whose top cell is named as the file); the kit's full DRC deck, single-threaded, on every view;
#       LVS of each view against the same-named schematic (xschem LVS netlist; verdict from the comparator
#       line, pins by name, W/L by the deck); kpex 2.5D RC ($(KPEX), its own LVS must match) of the views
#       cells/<block>/physical.yaml lists.  Reports: cells/<block>/reports/{drc,lvs,pex}.txt.
#       Blocks: $(PHYS_BLOCKS).  The old names stay as aliases (make drc, lvs, pex, layout,
#       drc-assist, lvs-array, ...: mk/physical.mk, mk/array.mk, mk/assist.mk, mk/pex.mk).
#   make signoff-<cell>
#       bitcellmargins signoff --schematic cells/<cell>/<cell>.sch --layout cells/<cell>/layout.py
#         --plan plans/<cell>_signoff.yaml --spec cells/<cell>/spec.yaml --out build/signoff-<cell>
#       layout, DRC, LVS, PEX, the plan on the schematic and (nominal devices) on the extracted cell,
#       the spec on both, cells/<cell>/datasheet.md with both views side by side.  Per-cell overrides:
#       SIGNOFF_PLAN_<cell>, SIGNOFF_PEX_PLAN_<cell>, SIGNOFF_OUT_<cell>, SIGNOFF_EXTRA_<cell> (more
#       results CSVs for the spec), SIGNOFF_TITLE_<cell>.
#   make hand-analysis-lv   tools/hand_model_lv.py: the sizing of cells/sram6t_lv (hand_predicted.md)
#   make vmin-lv            Vmin of sram6t_lv (plans/vmin_lv.yaml) beside the 1.2 V cell's -> cells/sram6t_lv/vmin.md
#
# $(PYTHON_EXE) (klayout.db), $(KPEX) and $(PDK_ROOT) come from mk/physical.mk and mk/pex.mk.

BCM             ?= $(CURDIR)/.venv/bin/bitcellmargins
PHYS_BLOCKS     := sram6t periphery assist array16x16 sram6t_lv nbl colsense sram16x16 replica
PHYS_PEX_THREADS ?= 2
PHYS_TOOLS       = --python-exe $(PYTHON_EXE)
PEX_TOOLS        = $(PHYS_TOOLS) --kpex $(KPEX) --pex-threads $(PHYS_PEX_THREADS)
SIGNOFF_ENV     := export PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT);

# pattern rules: never .PHONY (a phony target gets no implicit-rule search); the aliases are
layout-%: $(STAMP)
	@$(SIGNOFF_ENV) $(BCM) physical cells/$* --steps layout $(PHYS_TOOLS)

drc-%: $(STAMP)
	@$(SIGNOFF_ENV) $(BCM) physical cells/$* --steps drc $(PHYS_TOOLS)

lvs-%: $(STAMP)
	@$(SIGNOFF_ENV) $(BCM) physical cells/$* --steps lvs $(PHYS_TOOLS)

pex-%: $(STAMP) $(KPEX)
	@$(SIGNOFF_ENV) $(BCM) physical cells/$* --steps pex $(PEX_TOOLS)

signoff-%: $(STAMP) $(KPEX)
	$(SIGNOFF_ENV) $(BCM) signoff --schematic cells/$*/$*.sch --layout cells/$*/layout.py \
	  --plan $(or $(SIGNOFF_PLAN_$*),plans/$*_signoff.yaml) --spec cells/$*/spec.yaml \
	  --out $(or $(SIGNOFF_OUT_$*),build/signoff-$*) --datasheet cells/$*/datasheet.md \
	  $(if $(SIGNOFF_PEX_PLAN_$*),--pex-plan $(SIGNOFF_PEX_PLAN_$*)) \
	  $(if $(SIGNOFF_EXTRA_$*),--extra-results $(SIGNOFF_EXTRA_$*)) \
	  $(if $(SIGNOFF_TITLE_$*),--title "$(SIGNOFF_TITLE_$*)") \
	  $(PEX_TOOLS) $(if $(JOBS),--workers $(JOBS))

# the 0.9 V cell joins the aggregate targets
.PHONY: hand-analysis-lv vmin-lv
drc: drc-sram6t_lv
lvs: lvs-sram6t_lv
pex: pex-sram6t_lv

hand-analysis-lv: $(STAMP)
	$(SIGNOFF_ENV) $(VENV)/bin/python tools/hand_model_lv.py

vmin-lv: $(STAMP)
	test -f build/vmin/results.csv || $(MAKE) --no-print-directory vmin
	$(SIGNOFF_ENV) $(BCM) characterize --schematic cells/sram6t_lv/sram6t_lv.sch --plan plans/vmin_lv.yaml \
	  --out build/vmin_lv --no-datasheet $(if $(JOBS),--workers $(JOBS))
	$(SIGNOFF_ENV) $(BCM) vmin-report --results build/vmin_lv/results.csv --out cells/sram6t_lv/vmin.md \
	  --title "sram6t_lv Vmin" --plan plans/vmin_lv.yaml --compare build/vmin/results.csv \
	  --compare-label "sram6t (1.2 V cell)"
