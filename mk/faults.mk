# Planted faults (issue 9): ratio curves of the 6T cell and the fault sizes.
# Included by the main Makefile:  -include mk/faults.mk
#
#   make ratio-curves   read SNM vs cell ratio and WNM vs pull-up ratio, simulated
#                       (plans/ratio_sweep.yaml) and hand-predicted (tools/hand_model.py)
#                       -> cells/sram6t/reports/ratio_curves.md, cells/sram6t/ratio_curves.png
#                          and tests/cases/faults.yaml (sizes used by tests/test_faults.py)
.PHONY: ratio-curves
ratio-curves: $(STAMP)
	@test -f build/hand_analysis/device_iv.csv || $(PY) tools/device_iv.py
	$(PY) tools/ratio_sweep.py $(if $(JOBS),--workers $(JOBS))
