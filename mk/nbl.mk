# Negative-bit-line write assist (issue 13): cells/nbl/colnbl.
# Included by the main Makefile:  -include mk/nbl.mk
# layout-nbl, drc-nbl, lvs-nbl and pex-nbl are the generic recipes of mk/signoff.mk
# (bitcellmargins physical cells/nbl; views, --abut and the extracted block in
# cells/nbl/physical.yaml).
#
#   make layout-nbl      GDS of colnbl and abut_colnbl (build/nbl/layout)
#   make drc-nbl         kit run_drc.py (deep, full rule set, --no_density,
#                        single-threaded) of colnbl and abut_colnbl
#                        -> cells/nbl/reports/drc.txt
#   make lvs-nbl         kit run_lvs.py (deep) against the xschem LVS netlist
#                        of cells/nbl/colnbl.sch -> cells/nbl/reports/lvs.txt
#   make pex-nbl         kpex 2.5D --mode RC (kpex's LVS must match), converted
#                        for ngspice: build/nbl/pex/colnbl_extracted.spice
#                        -> cells/nbl/reports/pex.txt
#   make resim-nbl       tran_nbl (16 cells) at tt / sf -40 C 1.08 V / fs 125 C
#                        1.32 V with the schematic and the extracted colnbl
#                        -> cells/nbl/reports/resim.md
#   make nbl             the datasheet study (bitcellmargins.nbl run --study
#                        signoff: transients of the drawn block over corners,
#                        loads, VDD; DC benches at its levels, 40 MC) and
#                        cells/nbl/datasheet.md
#   make nbl-gate        the CI gate runs of cells/nbl/gate.yaml (short form)
#   make layout-png-nbl  cells/nbl/layout.png
#
# `drc` / `lvs` / `pex` get the nbl steps as extra prerequisites below.

NBL_DIR   := cells/nbl
NBL_BUILD := build/nbl
NBL_KIT   ?= $(CURDIR)/.venv/bin/python
NBL_ENV   := export PDK=ihp-sg13g2 PDK_ROOT=$(or $(PDK_ROOT),/opt/pdk);
NBL_JOBS  ?= 2

.PHONY: resim-nbl nbl nbl-gate layout-png-nbl

drc: drc-nbl
lvs: lvs-nbl
pex: pex-nbl

resim-nbl: pex-nbl
	@$(NBL_ENV) $(NBL_KIT) -m bitcellmargins.nbl resim --pex $(NBL_BUILD)/pex/colnbl_extracted.spice \
	  --out $(NBL_BUILD)/resim --report $(NBL_DIR)/reports/resim.md --workers $(NBL_JOBS)

nbl: $(STAMP)
	@$(NBL_ENV) for s in signoff stress gate; do \
	  $(NBL_KIT) -m bitcellmargins.nbl run --study $$s --out $(NBL_BUILD)/$$s --workers $(NBL_JOBS) || exit 1; done
	@rm -f $(NBL_BUILD)/hand/hand_model.csv
	@$(NBL_ENV) $(NBL_KIT) -m bitcellmargins.nbl report --results $(NBL_BUILD)/signoff/results.csv \
	  --gate $(NBL_BUILD)/gate/results.csv --stress $(NBL_BUILD)/stress/results.csv --hand $(NBL_BUILD)/hand \
	  --out $(NBL_DIR)/datasheet.md --spec $(NBL_DIR)/spec.yaml

nbl-gate: $(STAMP)
	@$(NBL_ENV) $(NBL_KIT) -m bitcellmargins.nbl run --study gate --out build/gate/nbl --workers $(NBL_JOBS)

layout-png-nbl: layout-nbl
	@$(NBL_ENV) $(KLAYOUT) -zz -r $(NBL_DIR)/layout.py -rd png_out=$(NBL_DIR)/layout.png \
	  -rd gds=$(NBL_BUILD)/layout/colnbl.gds -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
	@ls -l $(NBL_DIR)/layout.png
