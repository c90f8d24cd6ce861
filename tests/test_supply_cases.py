"""The supply stimuli of issue 10 in ngspice (tt 27 C 1.2 V, nominal, stored Q = 1):

* calibration: the DC-like ripple + bounce stimulus at its spec amplitude upsets a cell whose
  pull-down holding the '0' node is weakened by the planted threshold shift of the
  calibration bench, and not a cell weakened by 0.1 V less, nor the cell itself: the bench
  can fail, and fails where it should;
* the square generator: at 1 MHz a square wave is a DC offset over the 1.2 ns read, the same
  as the 1 MHz sine at its worst phase (independent generators, same read);
* the bounce direction: with the VDD offset, a VGND offset in anti-phase (the cell rail
  squeezed) costs more than in phase, which is why DC_CASE uses it;
* the bounce lasting the whole read costs the margin a 50 ps edge pulse does not.
"""
import dataclasses
from pathlib import Path

import pytest

from bitcellmargins import supply as S
from bitcellmargins.benches import BENCHES
from bitcellmargins.characterize import characterize

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells/sram6t/sram6t.sch"
Q1 = {"q1": {"q0": "vdd"}}
C = S.Case


@pytest.fixture(scope="module")
def res(tmp_path_factory):
    out = tmp_path_factory.mktemp("supply_cases")
    cal = S.SUPPLY_BENCHES["dc_read_cal"]
    weaker = dataclasses.replace(cal, name="t_cal_less",
                                 pre=(f"alter @n.x1.xmpdr.nsg13_lv_nmos[delvto] = {S.CAL_DVT - 0.1:g}",))
    plain = dataclasses.replace(cal, name="t_cal_none", pre=())
    cases = S.spec_only([C("sin1m", asin=0.1, freq=1e6, nph=2), C("sq1m", asq=0.1, freq=1e6, nph=2),
                         C("anti", asin=0.1, bsin=0.05, freq=1e6, nph=2, scale_bounce=False),
                         C("inph", asin=0.1, bsin=0.05, freq=1e6, nph=2, scale_bounce=False, inphase=True),
                         C("edge", abounce=0.05), C("long", bstep=0.05)])
    shapes = S._bench("t_shapes", cases, "test", variants=Q1)
    new = [weaker, plain, shapes]
    BENCHES.update({b.name: b for b in new})
    try:
        plan = out / "plan.yaml"
        plan.write_text("name: supply_cases\nsets:\n  - {name: a, corners: [tt], temperatures: [27], vdd: [1.2]}\n"
                        f"benches: [dc_read_cal, {', '.join(b.name for b in new)}]\n")
        df = characterize(CELL, plan, out / "run", workers=2, progress=False)
    finally:
        for b in new:
            BENCHES.pop(b.name, None)
    return df.set_index("bench")


def test_runs(res):
    assert (res.status == "ok").all(), res[res.status != "ok"].reason


def test_calibration_cell_upsets_and_the_bracket_holds(res):
    n = S.DC_CASE.name
    cal, less, none = res.loc["dc_read_cal"], res.loc["t_cal_less"], res.loc["t_cal_none"]
    # the weakened cell still reads without noise, and loses its value under the stimulus
    assert cal.drm_ref > 0.5 and cal[f"upset_{n}"] == 1 and cal[f"drm_{n}"] < S.SEP_LOST
    # 0.1 V less weakening, or none: the same stimulus leaves the value
    assert less[f"upset_{n}"] == 0 and none[f"upset_{n}"] == 0
    assert none[f"drm_{n}"] > less[f"drm_{n}"] > cal[f"drm_{n}"]


def test_square_at_1mhz_is_the_dc_offset_of_the_sine(res):
    r = res.loc["t_shapes"]
    assert r.phase_sq1m == r.phase_sin1m == 0
    assert r.drm_sq1m == pytest.approx(r.drm_sin1m, abs=3e-3)


def test_bounce_in_anti_phase_costs_more(res):
    r = res.loc["t_shapes"]
    assert r.drm_anti < r.drm_sin1m < r.drm_inph


def test_bounce_over_the_whole_read_costs_more_than_edge_pulses(res):
    r = res.loc["t_shapes"]
    assert r.drm_long < r.drm_edge - 0.01
