# 500-sample Monte Carlo (issue 12): the cell's worst 3 sign-off conditions (or PLAN=...) x 500 seeds,
# mu/sigma with confidence intervals, normality/tail checks, vs the 40-sample figures, wall time and
# samples/s -> cells/<cell>/reports/mc500.md
MC500_CELL ?= $(CELL)
mc500: $(STAMP)
	$(PY) tools/mc500.py --cell $(MC500_CELL) $(if $(filter-out plans/quick.yaml,$(PLAN)),--plan $(PLAN)) \
	  --workers $(or $(JOBS),2) $(if $(SAMPLES),--samples $(SAMPLES))
.PHONY: mc500
