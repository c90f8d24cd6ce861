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
#   make drc-views / lvs-views   kit DRC / LVS of colsense and the sram16x16 macro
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

# ---- physical checks of the new blocks (kit decks, macros of mk/array.mk) ----------
VIEWS_NETS := $(ARR_NETDIR)/colsense.spice $(ARR_NETDIR)/sram16x16.spice
$(VIEWS_NETS) &: $(CS_DIR)/colsense.sch $(MAC_DIR)/sram16x16.sch $(ARR_NETS)
	@$(ARRAY_ENV) cd $(ARR_NETDIR) && for s in $(CS_DIR)/colsense $(MAC_DIR)/sram16x16; do n=$$(basename $$s); \
	  $(XSCHEM) -n -s -q -x --rcfile $(CURDIR)/$(ARR_NETDIR)/xschemrc \
	    --tcl 'set top_subckt 1; set lvs_netlist 1' -o $(CURDIR)/$(ARR_NETDIR) \
	    -N $$n.spice $(CURDIR)/$$s.sch > $$n.xschem.log 2>&1; \
	  test -s $$n.spice || { echo "xschem failed for $$s"; exit 1; }; done

drc-views: $(CS_GDS) $(MAC_GDS)
	$(call arr_drc,build/colsense/layout,colsense,$(CS_DIR)/reports/drc.txt,build/colsense/drc,\
	  $(PYTHON_EXE) $(CS_DIR)/layout.py $(CS_GDS) | sed 's/^/area : /';)
	$(call arr_drc,build/sram16x16/layout,sram16x16,$(MAC_DIR)/reports/drc.txt,build/sram16x16/drc,\
	  $(PYTHON_EXE) $(MAC_DIR)/layout.py $(MAC_GDS) | sed 's/^/area : /';)

lvs-views: $(CS_GDS) $(MAC_GDS) $(VIEWS_NETS)
	$(call arr_lvs,build/colsense/layout,colsense,$(CS_DIR)/reports/lvs.txt,build/colsense/lvs)
	$(call arr_lvs,build/sram16x16/layout,sram16x16,$(MAC_DIR)/reports/lvs.txt,build/sram16x16/lvs)

drc: drc-views
lvs: lvs-views
