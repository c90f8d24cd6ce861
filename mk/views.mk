# Hand-over views of the 16x16 macro (issue 11).  Included by the main Makefile:
#   -include mk/views.mk
#
#   make views            build/views/{sram6t,sram16x16}.lef (from the layout scripts' GDS),
#                         sram16x16_<corner>.lib (from the characterisation, run if missing,
#                         ~70 min on 2 workers), sram16x16.v (timing from the tt Liberty)
#   make views-char       the ngspice characterisation alone (tools/characterize_views.py)
#   make views-update     copy the views to cells/array16x16/views/ (committed), run the
#                         transistor-level patterns (if missing), the iverilog comparison,
#                         OpenSTA, the direct 5 % check, and the datasheet section
#   make drc-views / lvs-views   kit DRC / LVS of colsense and the sram16x16 macro: the
#                         generic drc-<block> / lvs-<block> of mk/signoff.mk
#                         (reports cells/{colsense,sram16x16}/reports/{drc,lvs}.txt)
# The layout scripts and the LEF writer need klayout.db: they run under $(PYTHON_EXE).

VIEWS_OUT     := build/views
VIEWS_DIR     := cells/array16x16/views
VIEWS_REFINE  ?= 1
MAC_DIR       := cells/sram16x16
CS_DIR        := cells/colsense
MAC_GDS       := build/sram16x16/layout/sram16x16.gds
CS_GDS        := build/colsense/layout/colsense.gds
VIEWS_CORNERS := tt_1p20V_27C ss_1p20V_27C ff_1p20V_27C sf_1p20V_27C fs_1p20V_27C \
                 ss_1p08V_m40C ss_1p08V_125C ff_1p32V_125C
VIEWS_LIBS    := $(VIEWS_CORNERS:%=$(VIEWS_OUT)/sram16x16_%.lib)
VIEWS_CHAR    := $(VIEWS_CORNERS:%=$(VIEWS_OUT)/char/%.json)
VIEWS_ENV     := export PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) PYTHONPATH=$(CURDIR)/src;
VIEWS_PY      := $(VIEWS_ENV) $(PY) -m bitcellmargins.views

.PHONY: views views-char views-update views-patterns views-sta drc-views lvs-views

$(MAC_GDS): $(MAC_DIR)/layout.py $(CS_DIR)/layout.py cells/array16x16/layout.py \
            cells/periphery/layout.py cells/sram6t/layout.py src/bitcellmargins/layout_primitives.py
	@$(VIEWS_ENV) $(PYTHON_EXE) $(MAC_DIR)/layout.py $@

$(CS_GDS): $(CS_DIR)/layout.py src/bitcellmargins/layout_primitives.py
	@$(VIEWS_ENV) $(PYTHON_EXE) $(CS_DIR)/layout.py $@

$(VIEWS_OUT)/sram16x16.lef: $(MAC_GDS) src/bitcellmargins/views/lef.py $(MAC_DIR)/sram16x16.sch
	@$(VIEWS_ENV) $(PYTHON_EXE) -m bitcellmargins.views.lef $< $@ --ports $(MAC_DIR)/sram16x16.sch --close 0.5

$(VIEWS_OUT)/sram6t.lef: $(SRAM6T_GDS) src/bitcellmargins/views/lef.py cells/sram6t/sram6t.sym
	@$(VIEWS_ENV) $(PYTHON_EXE) -m bitcellmargins.views.lef $< $@ --top sram6t \
	  --ports cells/sram6t/sram6t.sym --boundary prboundary

$(VIEWS_CHAR) &: | $(STAMP)
	$(VIEWS_ENV) $(PY) tools/characterize_views.py --workers $(or $(JOBS),2) --refine $(VIEWS_REFINE)

views-char: $(VIEWS_CHAR)

$(VIEWS_LIBS) &: $(VIEWS_CHAR) $(VIEWS_OUT)/sram16x16.lef src/bitcellmargins/views/liberty.py
	$(VIEWS_PY) lib --char $(VIEWS_OUT)/char --out $(VIEWS_OUT) --lef $(VIEWS_OUT)/sram16x16.lef

$(VIEWS_OUT)/sram16x16.v: $(VIEWS_OUT)/sram16x16_tt_1p20V_27C.lib src/bitcellmargins/views/verilog.py
	$(VIEWS_PY) verilog --lib $< --out $@

views: $(VIEWS_OUT)/sram6t.lef $(VIEWS_OUT)/sram16x16.lef $(VIEWS_LIBS) $(VIEWS_OUT)/sram16x16.v
	@ls -l $^

# the transistor-level reads of every pattern on the macro (tt, ~15 min on 2 workers)
$(VIEWS_DIR)/macro_reads.csv: | $(STAMP)
	$(VIEWS_PY) patterns --corners tt --workers $(or $(JOBS),2) --csv $@

views-patterns: $(VIEWS_DIR)/macro_reads.csv

views-sta: $(VIEWS_LIBS)
	$(VIEWS_PY) sta --libs $(VIEWS_OUT) --out $(VIEWS_DIR)/sta_report.md

views-update: views $(VIEWS_DIR)/macro_reads.csv
	@mkdir -p $(VIEWS_DIR)
	cp $(VIEWS_OUT)/sram6t.lef $(VIEWS_OUT)/sram16x16.lef $(VIEWS_LIBS) $(VIEWS_OUT)/sram16x16.v $(VIEWS_DIR)/
	$(VIEWS_PY) compare --model $(VIEWS_DIR)/sram16x16.v --reads $(VIEWS_DIR)/macro_reads.csv
	$(VIEWS_PY) sta --libs $(VIEWS_DIR) --out $(VIEWS_DIR)/sta_report.md
	$(VIEWS_PY) direct --libs $(VIEWS_DIR) | tee $(VIEWS_DIR)/direct_check.txt
	$(VIEWS_PY) datasheet --libs $(VIEWS_DIR)

# ---- physical checks of the new blocks: the generic recipes of mk/signoff.mk ----------
# (bitcellmargins physical cells/colsense, cells/sram16x16: layout, kit DRC, LVS against the
# same-named schematic; reports cells/{colsense,sram16x16}/reports/{drc,lvs}.txt)
drc-views: drc-colsense drc-sram16x16
lvs-views: lvs-colsense lvs-sram16x16

drc: drc-views
lvs: lvs-views
