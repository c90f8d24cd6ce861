"""The benches on the real cell in ngspice (quick plan), against independent references.

Ordered as OpenRAM does: the bitcell before anything built of it.  One run of
the quick plan (5 corners nominal + 24 MC samples at tt) is shared by the
tests of this module.
"""
import os
import subprocess
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from bitcellmargins.characterize import characterize
from bitcellmargins.netlist import NetlistError, kit_dir
from bitcellmargins.plan import load_plan
from bitcellmargins.statistics import lr_correlation_bound

from refs import brute_force_square, rank_by_set

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells/sram6t/sram6t.sch"


@pytest.fixture(scope="module")
def quick(tmp_path_factory):
    out = tmp_path_factory.mktemp("quick")
    df = characterize(CELL, ROOT / "plans/quick.yaml", out, progress=False)
    return df, out


def test_every_bench_runs_at_every_corner(quick):
    df, _ = quick
    assert (df.status == "ok").all(), df[df.status != "ok"][["bench", "corner", "reason"]]
    nom = df[df["sample"] == 0]
    for b in load_plan(ROOT / "plans/quick.yaml").benches:
        assert set(nom[nom.bench == b].corner) == {"tt", "ss", "ff", "sf", "fs"}, b
    # every MC row records its seed; sample k has seed k (plan seed 1)
    mc = df[df["sample"] > 0]
    assert (mc.seed == mc["sample"]).all()


def _plain_inverter_vtc(tmp, corner, read):
    """VTC of one half cell from a hand-written deck (no xschem, no kit code)."""
    (tmp / ".spiceinit").write_text((kit_dir() / "libs.tech/ngspice/.spiceinit").read_text()
                                    + "\nset num_threads=1\n")
    pg = "XPG vdd vdd out 0 sg13_lv_nmos w=0.15u l=0.13u\n" if read else ""
    (tmp / "inv.sp").write_text(f"""* half cell
.lib cornerMOSlv.lib mos_{corner}
XPU out in vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XPD out in 0 0 sg13_lv_nmos w=0.3u l=0.13u
{pg}Vdd vdd 0 1.2
Vin in 0 0
.control
dc vin 0 1.2 0.001
wrdata vtc.txt v(out)
quit
.endc
.end
""")
    env = dict(os.environ, PDK="ihp-sg13g2")
    subprocess.run(["ngspice", "-b", "inv.sp"], cwd=tmp, env=env, check=True, capture_output=True)
    a = np.loadtxt(tmp / "vtc.txt")
    return a[:, 0], a[:, 1]


@pytest.mark.parametrize("corner", ["tt", "sf"])
@pytest.mark.parametrize("mode", ["hold", "read"])
def test_snm_matches_hand_deck_and_brute_force(quick, tmp_path, corner, mode):
    """Nominal hold/read SNM vs a plain inverter deck and a brute-force square scan.

    Tolerance 4 mV: the brute-force grid (4 mV pitch) and the 1-ohm forcing
    resistors of the bench (< 0.1 mV); the hold case also neglects the
    access-device leakage, pA against uA.
    """
    df, _ = quick
    x, y = _plain_inverter_vtc(tmp_path, corner, read=(mode == "read"))
    f = lambda v: np.interp(v, x, y)
    ref = min(brute_force_square(f, f, 1), brute_force_square(f, f, 2))
    r = df[(df.bench == f"{mode}_butterfly") & (df.corner == corner) & (df["sample"] == 0)]
    assert r[f"{mode}_snm"].iloc[0] == pytest.approx(ref, abs=4e-3)


def _mc(df, bench):
    return df[(df.bench == bench) & (df["sample"] > 0)].set_index("seed")


def test_rsnm_and_vcell_margin_rank_correlate(quick):
    """Berkeley seed Fig 7b: RSNM and the VCELL-sweep RM track each other over MC, in
    every Monte Carlo set of the run (the gate's set: tests/test_gate.py)."""
    df, _ = quick
    sets = rank_by_set(df)
    assert len(sets) == df[df["sample"] > 0].groupby(["set", "corner", "temp", "vdd"]).ngroups
    for k, n, rho, p in sets:
        assert n >= 20 and rho > 0.5 and p < 0.01, (k, n, rho, p)


@pytest.mark.parametrize("pair", [("vread0_l", "vread0_r"), ("vtrip_l", "vtrip_r")])
def test_left_right_correlation_near_zero(quick, pair):
    """IBM seed Fig 10: independent mismatch leaves left and right uncorrelated."""
    df, _ = quick
    r = _mc(df, "read_butterfly")
    rr = np.corrcoef(r[pair[0]], r[pair[1]])[0, 1]
    assert abs(rr) < lr_correlation_bound(len(r), 0.99)


def test_left_right_write_correlation_near_zero(quick):
    df, _ = quick
    w = _mc(df, "write_butterfly")
    rr = np.corrcoef(w.vwrite0_l, w.vwrite0_r)[0, 1]
    assert abs(rr) < lr_correlation_bound(len(w), 0.99)


def test_mismatch_is_real(quick):
    """MC samples differ, with sigma(Vtrip) of the order the kit's Avt predicts."""
    df, _ = quick
    r = _mc(df, "read_butterfly")
    s = r.vtrip_l.std()
    # sigma Vt of the PD (0.3x0.13 um) and PU (0.15x0.13): 19.7 and 15.8 mV; the
    # inverter trip moves by a fraction of each: between 5 and 30 mV
    assert 5e-3 < s < 30e-3


def test_blsweep_current_collapse_agrees_with_node_flip(quick):
    """The Berkeley margin from the current equals the flip of the stored nodes."""
    df, _ = quick
    b = df[df.bench == "blsweep_wm"]
    assert np.allclose(b.blsweep_wm, b.blsweep_flip, atol=2 * 0.005)
    w = df[(df.bench == "write_butterfly")]
    assert (w.wnm > 0).all()


def test_margins_are_ordered_as_the_papers_say(quick):
    df, _ = quick
    nom = df[df["sample"] == 0].groupby(["bench", "corner"]).first()
    for c in ["tt", "ss", "ff", "sf", "fs"]:
        hold = nom.loc[("hold_butterfly", c), "hold_snm"]
        read = nom.loc[("read_butterfly", c), "read_snm"]
        assert hold > read > 0          # the word line costs read stability
        assert 0 < nom.loc[("retention", c), "drv"] < 0.45
    # the write-weak corner (slow NMOS access, fast PMOS pull-up) has the lowest BL write margin
    wm = nom.xs("blsweep_wm", level="bench").blsweep_wm
    assert wm.idxmin() == "sf"
    rm = nom.xs("read_butterfly", level="bench").read_snm
    assert rm.idxmin() in ("fs", "ff")   # fast NMOS access against its pull-down


def test_seed_reruns_alone(quick, tmp_path):
    """A sample is reproducible from its seed alone (setseed + mc_source)."""
    df, _ = quick
    plan = tmp_path / "one.yaml"
    plan.write_text("sets:\n  - {name: mc, corners: [tt], temperatures: [27], vdd: [1.2], "
                    "mc: {samples: 1, seed: 17}}\nbenches: [read_butterfly]\n")
    one = characterize(CELL, plan, tmp_path / "one", progress=False)
    a = one[one["sample"] == 1].read_snm.iloc[0]
    b = _mc(df, "read_butterfly").read_snm.loc[17]
    assert a == pytest.approx(b, abs=1e-9)
    assert _mc(df, "read_butterfly").read_snm.nunique() > 20


def test_broken_schematic_names_the_file(tmp_path):
    bad = tmp_path / "broken.sch"
    bad.write_text(CELL.read_text().replace("sg13g2_pr/sg13_lv_nmos.sym", "sg13g2_pr/no_such_device.sym"))
    with pytest.raises(NetlistError, match="broken.sch"):
        characterize(bad, ROOT / "plans/quick.yaml", tmp_path / "x", progress=False)


def test_failed_simulation_is_recorded_and_finished_jobs_kept(quick, tmp_path):
    """A cell that ngspice cannot simulate gives error rows with a reason, and a
    rerun of a finished run recomputes nothing."""
    cell = tmp_path / "bad.spice"
    cell.write_text(".subckt badcell BL BLB WL VDD VSS VNW VSUB\n"
                    "XM1 BL WL VSS VSUB sg13_lv_nmos w=abc l=1u\nXM2 BLB WL VDD VNW sg13_lv_pmos w=1u l=1u\n.ends\n")
    plan = tmp_path / "p.yaml"
    plan.write_text("sets:\n  - {corners: [tt], temperatures: [27], vdd: [1.2]}\nbenches: [hold_butterfly]\n")
    df = characterize(None, plan, tmp_path / "bad", cell_netlist=cell, progress=False)
    assert (df.status == "error").all() and df.reason.str.len().min() > 10
    # resume: the quick run is complete, rerunning it touches no job
    _, out = quick
    rows = list(out.glob("runs/*/jobs/*/rows.json"))
    before = {p: p.stat().st_mtime_ns for p in rows}
    characterize(CELL, ROOT / "plans/quick.yaml", out, progress=False)
    assert all(p.stat().st_mtime_ns == t for p, t in before.items())
