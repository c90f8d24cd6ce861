# Spec gate and release (issue 9). Included by the main Makefile: -include mk/gate.mk
#
#   make spec-check   bitcellmargins check: the short form of every block's benches
#                     (cells/*/gate.yaml) at tt and two extreme conditions plus a fixed-seed
#                     MC, every spec row printed with its brief figure, limit, measured value
#                     and verdict, then NOT_MET.md; fails on an unlisted FAIL or a stale list
#                     (~6 min on 2 cores; also run by `make test`, tests/test_gate.py)
#   make release      refuses while NOT_MET.md holds a row; else runs the gate and tags
#                     v<version of pyproject.toml>
GATE_WORKERS ?= 2
NOT_MET ?= NOT_MET.md

.PHONY: spec-check release

spec-check: $(STAMP)
	$(VENV)/bin/bitcellmargins check --workers $(GATE_WORKERS)

release: $(STAMP)
	@n=$$($(PY) -c 'from bitcellmargins.gate import not_met_count; print(not_met_count("$(NOT_MET)"))'); \
	if [ "$$n" != "0" ]; then \
	  echo "release refused: $(NOT_MET) holds $$n row(s) (brief: no release while the list holds a row)"; \
	  exit 1; fi
	$(VENV)/bin/bitcellmargins check --workers $(GATE_WORKERS) --not-met $(NOT_MET)
	v=$$(sed -n 's/^version = "\(.*\)"/\1/p' pyproject.toml); git tag -a "v$$v" -m "release v$$v: spec gate passed, NOT_MET.md empty"
