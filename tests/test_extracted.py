"""The kpex -> ngspice converter (bitcellmargins.extracted) and the extracted view.

(a) pure text: a hand-written kpex-like netlist (LVS "M" form and 2.5D "X"
    form) is converted: MOS -> X calls of the kit model subcircuits with
    w/l/as/ad/ps/pd, ports renamed, node names made plain, R/C kept.
(b) end to end, in CI (kpex is installed by `make install`, build/pexvenv):
    fresh GDS, kpex 2.5D RC extraction, conversion; the extracted cell against
    the schematic at tt 27 C 1.2 V (read/write butterflies), and against every
    spec row of its benches at the gate conditions (tt 27 C 1.2 V, sf -40 C
    1.08 V, fs 125 C 1.08 V);
(c) the trimmed 4x4 array (cells/array16x16/layout.py --rows 4 --cols 4, same
    cells and periphery, bitcellmargins.trimmed): flattened, kpex 2.5D RC,
    kpex LVS match, and the reduced write/read pattern on the extracted array at
    the three gate conditions beside the trimmed schematic.  The 16x16 extracted
    array stays a make target (make pex-array array-pex-patterns: ~9 min of
    extraction and ~7 min of simulation per corner).
"""
from __future__ import annotations

import os
import re
import time
import subprocess
from pathlib import Path

import pytest

from bitcellmargins.extracted import ExtractedError, convert_text, to_ngspice
from bitcellmargins.netlist import cell_from_spice

REPO = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
KPEX = REPO / "build" / "pexvenv" / "bin" / "kpex"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

KPEX_LIKE = r"""* kpex-like test netlist, drawn for this test
.SUBCKT cell vdd BLB VSS wl bl VNW vsub
M$1 BLB wl \$7 VSUBS sg13_lv_nmos L=0.13u W=0.15u AS=0.1p AD=0.06p
+ PS=1.3u PD=0.7u rfmode=0
M$2 \$7 \$6 VSS.P0.nSD vsub sg13_lv_nmos L=0.13u W=0.3u rfmode=0
X$3 \$6 \$7.P1.GatPoly vdd VNW sg13_lv_pmos w=1.5e-07 l=1.3e-07 as=1e-13
+ ad=1e-13 ps=1.3e-06 pd=1.3e-06
M$4 \$6.P0.nSD wl.P1.GatPoly BL.P0.nSD VSUBS sg13_lv_nmos L=0.13u W=0.15u
Cext_1 \$6 \$7.$3.Metal1 0.05f
Cext_2 bl VSUBS 0.01f
Cext_3 VSUB VSUBS 0.2f
Rext_1 \$7 \$7.P1.GatPoly 45.5
Rext_2 VSS VSS.P0.nSD 17
.ENDS cell
"""


def _lines(text):
    return [ln for ln in text.splitlines() if ln and not ln.startswith("*")]


def test_converter_on_hand_written_netlist(tmp_path):
    out = convert_text(KPEX_LIKE)
    lines = _lines(out)
    assert lines[0] == ".subckt cell VDD BLB VSS WL BL VNW VSUB"
    assert lines[-1] == ".ends cell"
    body = lines[1:-1]
    # no M devices left, no '$' or '\' in any name (ngspice comment / no escape)
    assert not [ln for ln in body if ln[0] in "mM"]
    assert not [ln for ln in body if "$" in ln or "\\" in ln]
    mos = [ln.split() for ln in body if ln.startswith("X")]
    assert len(mos) == 4
    m1, m2, m3, m4 = mos
    # storage nodes named for the benches: \$7 (behind the BLB access) -> QB,
    # \$6 (behind the BL access) -> Q, with their kpex sub-nodes
    assert m1[1:6] == ["BLB", "WL", "QB", "VSUB", "sg13_lv_nmos"]      # VSUBS -> VSUB
    assert m1[6:] == ["w=0.15u", "l=0.13u", "as=0.1p", "ad=0.06p", "ps=1.3u", "pd=0.7u"]
    assert m2[1:6] == ["QB", "Q", "VSS_P0_nSD", "VSUB", "sg13_lv_nmos"]
    assert m2[6:] == ["w=0.3u", "l=0.13u"]           # rfmode dropped, as=0 -> model computes
    assert m3[1:3] == ["Q", "QB_P1_GatPoly"] and m3[5] == "sg13_lv_pmos"
    assert m4[1:5] == ["Q_P0_nSD", "WL_P1_GatPoly", "BL_P0_nSD", "VSUB"]
    assert len({m[0] for m in mos}) == 4
    caps = [ln.split() for ln in body if ln.startswith("C")]
    res = [ln.split() for ln in body if ln.startswith("R")]
    # Cext_3 VSUB-VSUBS is shorted by the renaming: dropped; the others kept
    assert [c[1:] for c in caps] == [["Q", "QB_3_Metal1", "0.05f"], ["BL", "VSUB", "0.01f"]]
    assert [r[1:] for r in res] == [["QB", "QB_P1_GatPoly", "45.5"],
                                    ["VSS", "VSS_P0_nSD", "17"]]
    # the kit reads it as a bit cell with all its ports
    p = to_ngspice(_write(tmp_path / "in.spice", KPEX_LIKE), tmp_path / "out.spice")
    cell = cell_from_spice(p)
    assert cell.name == "cell" and set(cell.ports) == {"BL", "BLB", "WL", "VDD", "VSS", "VNW", "VSUB"}


def test_converter_rejects_unknown_devices():
    with pytest.raises(ExtractedError, match="unsupported device model"):
        convert_text(".subckt c BL BLB WL VDD VSS VNW VSUB\nM1 a b c d nfet w=1u l=1u\n.ends\n")
    with pytest.raises(ExtractedError, match="outside a .subckt"):
        convert_text("C1 a b 1f\n")


def _write(p, text):
    p.write_text(text)
    return p


# ---------------------------------------------------------------- end to end
# Tolerance of the extracted vs schematic margins: 5 mV.  Both views have the
# same drawn W/L.  In DC only the extracted R and the drawn junction geometry
# (as/ad/ps/pd, extracted vs the model's own when as=0) differ.  The largest
# series R on a conducting path is ~26 ohm per source/drain (17 ohm contact +
# metal/vias) against the access/pull-down on-resistance of ~10 kohm at 1.2 V,
# i.e. <0.3 % of the current and <1 mV on the read-disturb level; gate R
# carries no DC current; the junction geometry only changes pA leakage.  The
# measured deltas are <= 1 mV (cells/sram6t/reports/pex.txt); 5 mV keeps
# margin for the 5 mV DC step of the benches while catching a wrong W/L (a
# swapped or lost device moves the read SNM by tens of mV).
TOL_V = 0.005


def require_kpex():
    """kpex is part of the install (make install builds build/pexvenv): missing is an error."""
    assert KPEX.exists(), f"{KPEX} missing: run `make install` (mk/pex.mk builds build/pexvenv)"


PLAN = REPO / "tests" / "cases" / "pex_check.yaml"
GATE_CELL = REPO / "tests" / "cases" / "gate_cell.yaml"
SPEC = REPO / "cells" / "sram6t" / "spec.yaml"


def _env():
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    env["PYTHONPATH"] = str(REPO / "src") + (os.pathsep + env["PYTHONPATH"]
                                             if env.get("PYTHONPATH") else "")
    return env


@pytest.fixture(scope="module")
def cell_pex(tmp_path_factory):
    """Fresh cell GDS -> kpex 2.5D RC -> ngspice netlist of the extracted cell."""
    from bitcellmargins.netlist import xschem_netlist

    require_kpex()
    tmp_path = tmp_path_factory.mktemp("cell_pex")
    gds = tmp_path / "sram6t.gds"
    r = subprocess.run([PYTHON_EXE, REPO / "cells/sram6t/layout.py", gds, "--no-tile"],
                       env=_env(), capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stderr
    lvsnet = xschem_netlist(REPO / "cells/sram6t/sram6t.sch", tmp_path / "lvs", lvs=True)
    t0 = time.time()
    r = subprocess.run([KPEX, "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", "RC",
                        "--threads", "2", "--gds", gds, "--schematic", lvsnet,
                        "--cell", "sram6t", "--out-dir", tmp_path / "pex"],
                       env=_env(), capture_output=True, text=True, timeout=900)
    assert r.returncode == 0, (r.stdout + r.stderr)[-3000:]
    print(f"kpex RC extraction of sram6t: {time.time() - t0:.1f} s")
    log = (tmp_path / "pex/sram6t__sram6t/sram6t_lvs.log").read_text()
    assert "Congratulations! Netlists match" in log and "Netlists don't match" not in log
    raw = tmp_path / "pex/sram6t__sram6t/sram6t_k25d_pex_netlist.spice"
    net = to_ngspice(raw, tmp_path / "sram6t_extracted.spice")
    text = net.read_text()
    assert len(re.findall(r"^XM", text, flags=re.M)) == 6
    assert re.search(r"^R", text, flags=re.M) and re.search(r"^C", text, flags=re.M)
    return tmp_path, net


def test_fresh_extraction_matches_schematic(cell_pex):
    from bitcellmargins.characterize import characterize

    tmp_path, net = cell_pex
    plan = PLAN
    ext = characterize(plan=plan, out=tmp_path / "ext", cell_netlist=net, label="extracted",
                       workers=2, progress=False)
    sch = characterize(REPO / "cells/sram6t/sram6t.sch", plan, tmp_path / "sch",
                       workers=2, progress=False)
    for df in (ext, sch):
        assert (df.status == "ok").all(), df[df.status != "ok"][["bench", "reason"]]

    def metric(df, bench, col):
        v = df[(df.bench == bench) & (df["sample"] == 0)][col].dropna()
        assert len(v) == 1
        return float(v.iloc[0])

    for bench, col in (("read_butterfly", "read_snm"), ("write_butterfly", "wnm")):
        e, s = metric(ext, bench, col), metric(sch, bench, col)
        print(f"{col}: schematic {s:.4f} V, extracted {e:.4f} V")
        assert s > 0.05, (col, s)
        assert abs(e - s) <= TOL_V, f"{col}: extracted {e:.4f} V vs schematic {s:.4f} V"


# spec rows of the benches in tests/cases/gate_cell.yaml (nominal devices); the
# Monte Carlo rows and the assist / supply / area rows come from other runs
GATE_ROWS = {"read_snm", "hold_snm", "wnm", "vcell_rm", "drv", "leak_total", "leak_total_tt",
             "tran_write_margin"}


def test_extracted_cell_meets_spec_at_gate_conditions(cell_pex):
    """The RC-extracted cell meets every spec row of its benches at tt 27 C 1.2 V and
    the two extreme conditions sf -40 C 1.08 V and fs 125 C 1.08 V."""
    import yaml

    from bitcellmargins.characterize import characterize
    from bitcellmargins.datasheet import evaluate_spec

    tmp_path, net = cell_pex
    df = characterize(plan=GATE_CELL, out=tmp_path / "gate", cell_netlist=net, label="extracted",
                      workers=2, progress=False)
    assert (df.status == "ok").all(), df[df.status != "ok"][["bench", "reason"]]
    biased = df.dropna(subset=["vdd"])              # retention rows sweep their own supply
    assert set(zip(biased.corner, biased.temp, biased.vdd.round(3))) == {
        ("tt", 27.0, 1.2), ("sf", -40.0, 1.08), ("fs", 125.0, 1.08)}
    df["set"] = "corners"            # the three gate sets are the spec's "corners" set
    table = evaluate_spec(df, yaml.safe_load(SPEC.read_text()))
    run = table[table.result != "NOT RUN"]
    for r in run.itertuples():
        print(f"  extracted {r.name:18s} limit {r.limit:>10s}  worst {r.value:>12s} at "
              f"{r.condition:28s} {r.result}")
    assert set(run.name) == GATE_ROWS
    assert (run.result == "PASS").all(), run[run.result != "PASS"][["name", "value", "condition"]]


# ------------------------------------------------------ generic (block) mode
BLOCK_CIR = r"""* kpex-like LVS layout netlist of a block, drawn for this test
.SUBCKT blk VSS IN0 IN1 OUT VSUB
X$1 VSS \$I5 IN1 VSUB drv
X$2 VSS \$I7 IN0 VSUB drv
M$3 OUT \$I7 VSS VSUB sg13_lv_nmos L=0.13u W=0.3u
.ENDS blk
.SUBCKT drv VSS O I VSUB
.ENDS drv
"""
BLOCK_SCH = """* schematic
.subckt blk IN0 IN1 OUT VSS VSUB
xd0 IN0 WL0 VSS VSUB drv
xd1 IN1 WL1 VSS VSUB drv
xm OUT WL0 VSS VSUB sg13_lv_nmos w=0.3u l=0.13u
.ends
.subckt drv I O VSS VSUB
.ends
"""
BLOCK_PEX = r"""* kpex-like 2.5D netlist of the block
.SUBCKT blk VSS IN0 IN1 OUT VSUB
X$3 OUT \$I7.$1.GatPoly VSS.P0.nSD VSUBS sg13_lv_nmos w=3e-07 l=1.3e-07 as=1e-13
Rext_1 \$I7 \$I7.$1.GatPoly 20
Cext_1 \$I7 VSUBS 0.3f
Cext_2 \$I5 VSS 0.1f
Cext_3 VSUB VSUBS 0.2f
Rext_2 VSS VSS.P0.nSD 17
.ENDS blk
"""


def test_block_mode_keeps_ports_and_names_from_calls(tmp_path):
    from bitcellmargins.extracted import call_net_names
    names = call_net_names(BLOCK_CIR, BLOCK_SCH, "blk")
    assert names == {r"\$I7": "WL0", r"\$I5": "WL1"}
    out = convert_text(BLOCK_PEX, block=True, names=names)
    lines = _lines(out)
    assert lines[0] == ".subckt blk VSS IN0 IN1 OUT VSUB"     # layout labels and order kept
    body = lines[1:-1]
    assert not [ln for ln in body if "$" in ln or "\\" in ln]
    assert "Q" not in " ".join(body).split()
    assert body[0].split()[1:6] == ["OUT", "WL0_1_GatPoly", "VSS_P0_nSD", "VSUB", "sg13_lv_nmos"]
    assert ["R", "WL0", "WL0_1_GatPoly", "20"] == [body[1].split()[0][0]] + body[1].split()[1:]
    assert any(ln.split()[1:] == ["WL1", "VSS", "0.1f"] for ln in body)
    assert not any(ln.split()[1:3] == ["VSUB", "VSUB"] for ln in body)   # shorted: dropped
    assert "1 MOS, 2 C, 2 R (1 shorted element(s) dropped)" in out
    # end to end through files: names from the layout and schematic netlists
    p = to_ngspice(_write(tmp_path / "in.spice", BLOCK_PEX), tmp_path / "out.spice", block=True,
                   layout_netlist=_write(tmp_path / "l.cir", BLOCK_CIR),
                   schematic=_write(tmp_path / "s.spice", BLOCK_SCH))
    assert "WL0" in p.read_text()


def test_pattern_bench_orders_ports_by_name():
    from bitcellmargins.netlist import NetlistError
    from bitcellmargins.pattern import _order_ports
    ext = ".subckt array16x16 b A\n+ c\nR1 a b 1\n.ends\n"
    assert _order_ports(ext, "array16x16", ["a", "B", "C"], "f").splitlines()[0] == \
        ".subckt array16x16 A b c"
    with pytest.raises(NetlistError, match="missing"):
        _order_ports(ext, "array16x16", ["a", "B", "D"], "f")
    # an extra labelled net (a word line) becomes internal
    assert _order_ports(ext, "array16x16", ["c", "a"], "f").splitlines()[0] == ".subckt array16x16 c A"


# ------------------------------------------------------ trimmed array (CI)
ROWS = COLS = 4
GATE = [("tt", 27, 1.2), ("sf", -40, 1.08), ("fs", 125, 1.08)]
PEX_PY = REPO / "build" / "pexvenv" / "bin" / "python"


@pytest.fixture(scope="module")
def array_pex(tmp_path_factory):
    """The 4x4 trimmed array: layout, trimmed schematic netlists, flat GDS, kpex 2.5D RC
    (its LVS must match), ngspice netlist (block mode)."""
    from bitcellmargins.trimmed import name_of, schematic_netlist

    require_kpex()
    d = tmp_path_factory.mktemp("array_pex")
    name = name_of(ROWS, COLS)
    gds = d / f"{name}.gds"
    r = subprocess.run([PYTHON_EXE, REPO / "cells/array16x16/layout.py", gds, "--rows", str(ROWS),
                        "--cols", str(COLS)], env=_env(), capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stderr
    assert f"{name} area:" in r.stdout and f"({ROWS * COLS} bits" in r.stdout, r.stdout
    sim = schematic_netlist(d / "sch", ROWS, COLS)
    lvs = schematic_netlist(d / "sch", ROWS, COLS, lvs=True)
    r = subprocess.run([PEX_PY, "-m", "bitcellmargins.extracted", "flatten", gds, d / "flat.gds",
                        "--cell", name, "--derive", "wldrv:WLIN:WL"],
                       env=_env(), capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stderr
    assert f"{ROWS} derived label(s)" in r.stdout
    t0 = time.time()
    r = subprocess.run([KPEX, "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", "RC",
                        "--threads", "2", "--gds", d / "flat.gds", "--schematic", lvs,
                        "--cell", name, "--out-dir", d / "pex"],
                       env=_env(), capture_output=True, text=True, timeout=1800)
    assert r.returncode == 0, (r.stdout + r.stderr)[-3000:]
    print(f"kpex RC extraction of {name}: {time.time() - t0:.1f} s")
    rd = d / "pex" / f"flat__{name}"
    log = (rd / f"{name}_lvs.log").read_text()
    assert "Congratulations! Netlists match" in log and "Netlists don't match" not in log
    ext = to_ngspice(rd / f"{name}_k25d_pex_netlist.spice", d / f"{name}_extracted.spice", block=True)
    head = ext.read_text().splitlines()[3]
    n_mos = int(re.search(r"(\d+) MOS", head).group(1))
    # 6 per cell, 9 per colperiph, 4 per wldrv: all devices extracted
    assert n_mos == 6 * ROWS * COLS + 9 * COLS + 4 * ROWS, head
    print(head)
    return d, sim, ext


def test_reduced_pattern_on_extracted_trimmed_array(array_pex):
    """The reduced write-and-read pattern (3 rows, checkerboard + half-select write)
    passes on the RC-extracted 4x4 array at the three gate conditions, beside the
    trimmed schematic; the extracted bit-line differential is smaller and the read
    slower (bit-line and word-line R/C), within bounds."""
    from bitcellmargins.pattern import _subckt_ports, run_pattern
    from bitcellmargins.trimmed import name_of, pattern_bench, reduced_pattern

    d, sim, ext = array_pex
    name = name_of(ROWS, COLS)
    ports = _subckt_ports(sim.read_text(), name)
    ops = reduced_pattern(COLS)["reduced"]
    bodies = {"schematic": pattern_bench(sim.read_text(), ROWS, COLS, ports, str(sim)),
              "extracted": pattern_bench(ext.read_text(), ROWS, COLS, ports, str(ext), extracted=True)}
    todo = [(v, c) for c in GATE for v in bodies]
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as ex:
        res = list(ex.map(lambda a: run_pattern("reduced", ops, *a[1], d / "runs", bodies[a[0]], a[0],
                                                timeout=1200, shape=(ROWS, COLS)), todo))
    by = {(r.view, r.corner): r for r in res}
    for r in res:
        print(f"  {r.view:9s} {r.corner} {r.temp:g} C {r.vdd:g} V: {'PASS' if r.passed else 'FAIL'} "
              f"min|dV| {r.min_diff:.3f} V, read time {r.read_time * 1e12:.1f} ps, sim {r.sim_seconds:.1f} s")
    for r in res:
        assert r.passed, (r.view, r.corner, r.reason)
        assert r.n_reads == 3 and r.n_bad_bits == 0
        assert r.min_diff > 0.1 and r.read_time == r.read_time
    for c, _, _ in GATE:
        s, e = by[("schematic", c)], by[("extracted", c)]
        assert e.min_diff <= s.min_diff + 0.01          # parasitics never help the read
        assert e.read_time >= s.read_time


def test_flatten_gds_labels_word_lines(tmp_path):
    require_kpex()
    gds = tmp_path / "array16x16.gds"
    r = subprocess.run([PYTHON_EXE, REPO / "cells/array16x16/layout.py", gds],
                       env=_env(), capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stderr
    out = tmp_path / "flat.gds"
    r = subprocess.run([PEX_PY, "-m", "bitcellmargins.extracted", "flatten", gds, out,
                        "--cell", "array16x16", "--derive", "wldrv:WLIN:WL"],
                       env=_env(), capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stderr
    assert "16 derived label(s)" in r.stdout
    code = ("import klayout.db as db, sys; ly = db.Layout(); ly.read(sys.argv[1]); t = ly.top_cell();"
            "print(len(list(ly.each_cell())), sorted({s.text.string for li in ly.layer_indexes()"
            " for s in t.shapes(li).each(db.Shapes.STexts)}))")
    r = subprocess.run([PEX_PY, "-c", code, out], capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    ncells, labels = r.stdout.split(" ", 1)
    assert ncells == "1"
    for k in range(16):
        assert f"'WL{k}'" in labels and f"'BL{k}'" in labels
    assert "'BL'" not in labels and "'WL'" not in labels      # child labels dropped
