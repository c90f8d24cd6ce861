"""The drawn assist blocks in their benches (bitcellmargins.assistbench, issue 10), tt 27 C
1.2 V nominal, against independent references:

* the transient write with the drawn vgndassist raises the column ground to the spec level by
  the word-line rise and writes faster than without it; with the block's enable WA
  disconnected in the bench (a planted fault) the spec row of the level fails;
* the write butterflies on the column of the drawn block: with WA low they equal the kit's
  plain write butterfly (ideal ground), with WA high the plain bench with an ideal source at
  the level the block gave (v(vgnd) recorded by the bench): the probe of the column ground
  carries the drawn block's level, nothing else;
* the read after the drawn NMOS precharge: the bit line sits below VDD - VT (the threshold
  of the precharge device itself, block_levels) and the read bump is smaller than after the
  PMOS precharge to VDD.
"""
import dataclasses
from pathlib import Path

import pandas as pd
import pytest
import yaml

from bitcellmargins.assistbench import AssistBench
from bitcellmargins.benches import BENCHES
from bitcellmargins.characterize import characterize
from bitcellmargins.datasheet import evaluate_spec

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells/sram6t/sram6t.sch"


@dataclasses.dataclass(frozen=True)
class OpenEnable(AssistBench):
    """tran_write_assist with the block's WA pin cut from the enable source (left on a 1 Gohm to ground)."""

    def post_netlist(self, body):
        lines = []
        for ln in body.splitlines():
            tok = ln.split()
            if tok and tok[0].lower() == "xva":
                ln = " ".join([tok[0], "wa_open"] + tok[2:])
                lines += [ln, "Ropen wa_open 0 1e9"]
                continue
            lines.append(ln)
        return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    out = tmp_path_factory.mktemp("assist_drawn")
    planted = OpenEnable(**{f.name: getattr(BENCHES["tran_write_assist"], f.name)
                            for f in dataclasses.fields(BENCHES["tran_write_assist"])})
    planted = dataclasses.replace(planted, name="t_tran_write_assist_wa_open")
    BENCHES[planted.name] = planted
    try:
        plan = out / "plan.yaml"
        plan.write_text("name: assist_drawn\ndc_step: 0.005\nsets:\n"
                        "  - {name: a, corners: [tt], temperatures: [27], vdd: [1.2]}\n"
                        "benches: [tran_write_assist, t_tran_write_assist_wa_open, write_butterfly_assist, "
                        "write_butterfly, read_pchn]\n")
        df = characterize(CELL, plan, out / "run", workers=2, progress=False)
    finally:
        BENCHES.pop(planted.name, None)
    return df.set_index("bench"), out


def test_benches_run(runs):
    df, _ = runs
    assert (df.status == "ok").all(), df[df.status != "ok"].reason


def test_drawn_block_raises_vgnd_before_the_word_line(runs):
    df, _ = runs
    r = df.loc["tran_write_assist"]
    assert r.vgnd_wlr >= 0.12 and r.vgnd_end >= 0.12          # the spec row's limit (0.18 V measured)
    assert r.vgnd_max <= 0.30
    assert abs(r.vgnd_wlr_off) < 0.01                         # WA low: the footer holds VGND
    assert r.wa_lead > 120e-12                                # WA (end of precharge) leads the word line
    assert r.tw_written == 1 and r.tw_written_off == 1
    assert r.tw_time_to_flip < r.tw_time_to_flip_off          # the assist speeds the write
    assert r.tw_margin > r.tw_margin_off


def test_disconnected_enable_fails_the_spec(runs):
    df, _ = runs
    spec = yaml.safe_load((ROOT / "cells/assist/spec.yaml").read_text())
    spec["specs"] = [s for s in spec["specs"] if s["name"] == "vgnd_at_wl_rise"]
    good = df.loc[["tran_write_assist"]].reset_index()
    bad = df.loc[["t_tran_write_assist_wa_open"]].reset_index().assign(bench="tran_write_assist")
    assert evaluate_spec(good, spec).result.iloc[0] == "PASS"
    assert df.loc["t_tran_write_assist_wa_open"].vgnd_wlr < 0.02
    assert evaluate_spec(bad, spec).result.iloc[0] == "FAIL"


def test_write_butterflies_carry_the_drawn_level(runs, tmp_path):
    df, _ = runs
    w = df.loc["write_butterfly_assist"]
    # WA low: the plain bench (ideal ground), same cell
    assert w.wnm_off == pytest.approx(df.loc["write_butterfly", "wnm"], abs=2e-3)
    assert 0.12 < w.vgnd_w0 < 0.30
    # WA high: the plain bench with an ideal source at the level the block gave
    plan = tmp_path / "ideal.yaml"
    plan.write_text("name: ideal\ndc_step: 0.005\nsets:\n  - {name: a, corners: [tt], temperatures: [27], "
                    f"vdd: [1.2], params: {{vgnd: [{w.vgnd_w0:.4f}]}}}}\nbenches: [write_butterfly]\n")
    ideal = characterize(CELL, plan, tmp_path / "run", workers=1, progress=False).iloc[0]
    assert w.wnm_w0q == pytest.approx(ideal.wnm_w0q, abs=5e-3)
    assert w.wnm > w.wnm_off + 0.05                            # the assist is worth its name
    # Vwrite0 at the partner's real low level: below the value at QB = 0 (pull-up weaker)
    assert w.vwrite0_l < w.vwrite0_l_off


def test_read_after_the_drawn_precharge(runs, tmp_path):
    from bitcellmargins.assist import block_levels
    df, _ = runs
    r = df.loc["read_pchn"]
    lv = block_levels(tmp_path, corners=("tt",), temps=(27,)).iloc[0]
    assert r.vbl_wlr_p > 1.15                                 # PMOS precharge: VDD
    assert 0.4 < r.vbl_wlr_n < lv.vdd_minus_vt + 0.02         # NMOS: below its own threshold
    assert r.vbump_n < r.vbump_p                              # a lower bit line pushes the '0' node less
    assert r.read_flip_n == 0 and r.read_flip_p == 0
    assert r.dv_end_n < r.dv_end_p                            # and develops less bit-line split


def test_assist_rows_of_results_table_are_paired(runs):
    """Every assist metric comes with its WA-low twin on the same row (same sample)."""
    df, _ = runs
    cols = set(pd.DataFrame(df.loc[["write_butterfly_assist"]]).dropna(axis=1).columns)
    for m in ("wnm", "vwrite0_l", "vgnd_w0"):
        assert m in cols and f"{m}_off" in cols
