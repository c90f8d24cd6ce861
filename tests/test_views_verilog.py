"""Behavioural Verilog of the sram16x16 macro (issue 11): verilator lint, the
pattern set in iverilog against the transistor-level macro reads (committed from
`make views-patterns`, and the reduced pattern rerun live in ngspice), word for
word; a flipped transistor-level bit fails; the X cases of the model."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from bitcellmargins import pattern as P
from bitcellmargins.views import verilog as V
from bitcellmargins.views.__main__ import read_reads
from bitcellmargins.views.liberty import read_liberty

REPO = Path(__file__).resolve().parents[1]
VIEWS = REPO / "cells" / "array16x16" / "views"
MODEL = VIEWS / "sram16x16.v"
READS = VIEWS / "macro_reads.csv"

PATS = {**P.patterns(), **P.reduced()}


def expected(ops):
    return [(k, op[1], format(op[2], "016b")) for k, op in enumerate(ops) if op[0] == "r"]


def test_model_parameters_are_the_tt_liberty():
    lib = read_liberty(VIEWS / "sram16x16_tt_1p20V_27C.lib")
    prm = dict(re.findall(r"parameter real (\w+) = ([-\d.]+)", MODEL.read_text()))
    assert float(prm["T_PRECHARGE"]) == pytest.approx(lib["pins"]["PCHB"]["min_pulse_width_low"], abs=1e-4)
    assert float(prm["T_PW_SAE"]) == pytest.approx(lib["pins"]["SAE"]["min_pulse_width_high"], abs=1e-4)
    assert 0.1 < float(prm["T_ACC_R"]) < 1.0 and 0.1 < float(prm["T_ACC_F"]) < 1.0


def test_verilator_lint_clean(tmp_path):
    """The model alone (with/without power pins) and inside the march_c- testbench (--timing)."""
    tb = tmp_path / "tb.v"
    tb.write_text(V.testbench(PATS["march_c-"]))
    V.verilator_lint(MODEL, tb)


def test_iverilog_reads_equal_the_transistor_level_reads(tmp_path):
    runs = read_reads(READS)
    assert {n for n, _ in runs} == set(P.patterns()), "every pattern has a transistor-level run"
    n = 0
    for (name, corner), words in runs.items():
        assert words == expected(PATS[name]), f"{name} {corner}: the transistor level itself misread"
        v = V.run_iverilog(MODEL, V.testbench(PATS[name]), tmp_path / name)
        assert V.compare_words(v, words) == [], (name, corner)
        n += len(words)
    assert n >= 120


def test_a_flipped_transistor_level_bit_fails(tmp_path):
    words = read_reads(READS)[("checkerboard", "tt")]
    k, row, w = words[5]
    bad = list(words)
    bad[5] = (k, row, w[:7] + ("1" if w[7] == "0" else "0") + w[8:])
    v = V.run_iverilog(MODEL, V.testbench(PATS["checkerboard"]), tmp_path)
    d = V.compare_words(v, bad)
    assert len(d) == 1 and d[0].startswith(f"op {k} row {row}:"), d


def test_reduced_pattern_live_in_ngspice(tmp_path):
    from bitcellmargins.views import macrosim as M
    ops = P.reduced()["reduced"]
    r = M.run_macro_pattern("reduced", ops, "tt", 27.0, 1.2, tmp_path / "runs", M.macro_body(tmp_path / "net"))
    assert r["words"] == expected(ops)
    v = V.run_iverilog(MODEL, V.testbench(ops), tmp_path / "iv")
    assert V.compare_words(v, r["words"]) == []


# ---- the X cases: hand-written stimulus, one cycle = 1 ns as the patterns ---------------
def run_events(tmp_path, events, name):
    """events: [(t ns, statement)]; READ lines printed by $display."""
    body, now = [], 0.0
    for t, st in sorted(events, key=lambda e: e[0]):
        if t > now:
            body.append(f"#{t - now:.4f};")
            now = t
        body.append(st)
    tb = V.testbench([]).replace("        #1 $finish;", "\n".join("        " + b for b in body) + "\n        #1 $finish;")
    return {k: w for k, _, w in V.run_iverilog(MODEL, tb, tmp_path / name)}


def cycle(t0, kind, rows, data=0, we_cols=range(16), pch_low=0.30, sae=True, we_off=0.70):
    ev = [(t0, "PCHB = 0;"), (t0 + pch_low, "PCHB = 1;")]
    for r in rows:
        ev += [(t0 + 0.35, f"WLIN{r} = 1;"), (t0 + 0.65, f"WLIN{r} = 0;")]
    if kind == "w":
        for c in range(16):
            ev.append((t0, f"DIN{c} = 1'b{data >> c & 1};"))
        for c in we_cols:
            ev += [(t0 + 0.33, f"WE{c} = 1;"), (t0 + we_off, f"WE{c} = 0;")]
    elif sae:
        word = ", ".join(f"DOUT{c}" for c in reversed(range(16)))
        ev += [(t0 + 0.55, "SAE = 1;"), (t0 + 0.90, "SAE = 0;"),
               (t0 + 0.98, f'$display("READ {int(t0)} 0 %b", {{{word}}});')]
    return ev


def test_x_cases(tmp_path):
    ev = (cycle(0, "w", [1], 0xA5A5) + cycle(1, "r", [1])            # written word reads back
          + cycle(2, "r", [7])                                         # never written: X
          + cycle(3, "w", [2, 3], 0xFFFF)                              # two word lines in a write
          + cycle(4, "r", [2])
          + cycle(5, "w", [4], 0x00FF, pch_low=0.80)                   # write while precharging
          + cycle(6, "r", [4])
          + cycle(7, "w", [5], 0x0F0F) + cycle(8, "r", [1], pch_low=0.0)   # no precharge after a write
          + cycle(9, "r", [5]) + cycle(10, "r", []))                   # no word line: X
    got = run_events(tmp_path, ev, "xcases")
    assert got[1] == format(0xA5A5, "016b")
    assert got[2] == "x" * 16
    assert got[4] == "x" * 16
    assert got[6] == "x" * 16
    assert got[8] == "x" * 16          # floating, driven bit lines
    assert got[9] == format(0x0F0F, "016b")
    assert got[10] == "x" * 16


def test_read_of_row_opened_on_dirty_bit_lines_is_x(tmp_path):
    # write row 1, then (no precharge) open row 6: row 6 gets X in every written column
    ev = (cycle(0, "w", [6], 0x1234) + cycle(1, "w", [1], 0xFFFF, we_cols=range(8))
          + [(2.0, "PCHB = 1;"), (2.35, "WLIN6 = 1;"), (2.65, "WLIN6 = 0;")]
          + cycle(3, "r", [6]))
    got = run_events(tmp_path, ev, "dirty")
    assert got[3] == format(0x1234, "016b")[:8] + "x" * 8
