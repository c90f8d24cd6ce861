# Replica-bitline self-timing (issue 13): cells/replica (replcell, replcol, sram16x16rt).
# Included by the main Makefile:  -include mk/replica.mk
# layout-replica, drc-replica, lvs-replica and pex-replica are the generic recipes of
# mk/signoff.mk (bitcellmargins physical cells/replica; views in cells/replica/physical.yaml).
#
#   make replica         the datasheet study (bitcellmargins.replica run --study signoff:
#                        replica_read over 5 corners x -40/27/125 C x 1.08/1.2/1.32 V and the
#                        low-VDD series, 40 MC of replica_read and of the colsense offset,
#                        the self-timed patterns on sram16x16rt) and cells/replica/datasheet.md
#                        (~25 min on 6 workers); then the read-timing / write-Vmin section of
#                        cells/array16x16/datasheet.md (array-section)
#   make replica-gate    the CI gate run of cells/replica/gate.yaml (short form)
#   make resim-replica   replica_read and the self-timed reduced pattern with the schematic and
#                        the extracted replcol -> cells/replica/reports/resim.md
#
# `drc` / `lvs` / `pex` get the replica steps as extra prerequisites below.

REPLICA_DIR   := cells/replica
REPLICA_BUILD := build/replica
REPLICA_KIT   ?= $(CURDIR)/.venv/bin/python
REPLICA_ENV   := export PDK=ihp-sg13g2 PDK_ROOT=$(or $(PDK_ROOT),/opt/pdk);
REPLICA_JOBS  ?= $(or $(JOBS),2)

.PHONY: replica replica-gate resim-replica

drc: drc-replica
lvs: lvs-replica
pex: pex-replica

replica: $(STAMP)
	@$(REPLICA_ENV) $(REPLICA_KIT) -m bitcellmargins.replica run --study signoff --out $(REPLICA_BUILD)/signoff \
	  --workers $(REPLICA_JOBS)
	@$(REPLICA_ENV) $(REPLICA_KIT) -m bitcellmargins.replica report --results $(REPLICA_BUILD)/signoff/results.csv \
	  --spec $(REPLICA_DIR)/spec.yaml --out $(REPLICA_DIR)/datasheet.md
	@$(REPLICA_ENV) $(REPLICA_KIT) -m bitcellmargins.replica array-section --results $(REPLICA_BUILD)/signoff/results.csv \
	  --nbl cells/nbl/datasheet.md --out cells/array16x16/datasheet.md

replica-gate: $(STAMP)
	@$(REPLICA_ENV) $(REPLICA_KIT) -m bitcellmargins.replica run --study gate --out build/gate/replica \
	  --workers $(REPLICA_JOBS)

resim-replica: pex-replica
	@$(REPLICA_ENV) $(REPLICA_KIT) -m bitcellmargins.replica resim --pex $(REPLICA_BUILD)/pex/replcol_extracted.spice \
	  --out $(REPLICA_BUILD)/resim --report $(REPLICA_DIR)/reports/resim.md --workers $(REPLICA_JOBS)

.PHONY: layout-png-replica
layout-png-replica: layout-replica
	@$(REPLICA_ENV) $(KLAYOUT) -zz -r $(REPLICA_DIR)/layout.py -rd png_out=$(REPLICA_DIR)/layout.png \
	  -rd gds=$(REPLICA_BUILD)/layout/replcol.gds -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
	@ls -l $(REPLICA_DIR)/layout.png

# the sizing of the RBL load (MCR): 5 widths x (4 nominal conditions + 40 MC at ss -40 C 1.08 V)
.PHONY: replica-sweep
replica-sweep: $(STAMP)
	@$(REPLICA_ENV) $(REPLICA_KIT) -m bitcellmargins.replica sweep --out $(REPLICA_BUILD)/sweep \
	  --report $(REPLICA_DIR)/reports/design_sweep.md --workers $(REPLICA_JOBS)

# the whole read path extracted (array + replica column), self-timed vs the fixed strobe
# (~40 min at 3 workers) -> cells/replica/reports/pex_macro.md
.PHONY: replica-pex-macro
replica-pex-macro: $(STAMP) pex-array pex-replica
	@$(REPLICA_ENV) $(REPLICA_KIT) -m bitcellmargins.replica pex-macro --out $(REPLICA_BUILD)/pexmacro \
	  --report $(REPLICA_DIR)/reports/pex_macro.md --workers 3
