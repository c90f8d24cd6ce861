"""Command line: ``bitcellmargins characterize|datasheet``."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path


def main(argv=None):
    ap = argparse.ArgumentParser(prog="bitcellmargins", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("characterize", help="run the benches of a plan on a cell")
    c.add_argument("--schematic", default="cells/sram6t/sram6t.sch", help="xschem cell schematic")
    c.add_argument("--cell-netlist", help="SPICE file with the cell subcircuit (instead of --schematic)")
    c.add_argument("--plan", default="plans/quick.yaml")
    c.add_argument("--out", default="build/sram6t")
    c.add_argument("--spec", default=None, help="spec.yaml (default: beside the schematic)")
    c.add_argument("--label", default="schematic", help="view tag of the rows (schematic/extracted)")
    c.add_argument("--workers", type=int, default=None)
    c.add_argument("--scheduler", default=None, help="Dask scheduler address (default: local process pool)")
    c.add_argument("--no-datasheet", action="store_true")
    c.add_argument("--quiet", action="store_true", help="no progress bar")
    d = sub.add_parser("datasheet", help="write datasheet.md from results.csv")
    d.add_argument("--results", nargs="+", required=True)
    d.add_argument("--spec", required=True)
    d.add_argument("--out", required=True, help="datasheet .md path; plots go beside it")
    d.add_argument("--title", default=None)
    pt = sub.add_parser("patterns", help="write-and-read pattern test of the 16x16 array")
    pt.add_argument("--patterns", nargs="+", default=None, help="names (default: all; 'reduced' for CI)")
    pt.add_argument("--corners", nargs="+", default=["tt", "ss", "ff", "sf", "fs"])
    pt.add_argument("--temps", nargs="+", type=float, default=[27.0])
    pt.add_argument("--vdd", nargs="+", type=float, default=[1.2])
    pt.add_argument("--array-netlist", default=None, help="SPICE file with .subckt array16x16 (extracted)")
    pt.add_argument("--label", default="schematic")
    pt.add_argument("--assist", action="store_true", help="raised-VGND write assist on every column (WA = WE)")
    pt.add_argument("--out", default="build/array16x16")
    pt.add_argument("--workers", type=int, default=None)
    pt.add_argument("--timeout", type=float, default=3600, help="seconds per pattern run")
    ar = sub.add_parser("assist-report", help="assist datasheet from the assist plan's results")
    ar.add_argument("--results", nargs="+", required=True)
    ar.add_argument("--out", default="cells/assist/datasheet.md")
    ar.add_argument("--work", default="build/assist/levels")
    rr = sub.add_parser("array-report", help="array datasheet from pattern and sign-off results")
    rr.add_argument("--patterns", nargs="+", required=True)
    rr.add_argument("--signoff", default="build/signoff/results.csv")
    rr.add_argument("--area", default="cells/array16x16/reports/drc.txt")
    rr.add_argument("--out", default="cells/array16x16/datasheet.md")
    vr = sub.add_parser("vmin-report", help="Vmin per operation and corner from the vmin plan's results")
    vr.add_argument("--results", nargs="+", required=True)
    vr.add_argument("--out", default="cells/sram6t/vmin.md")
    vr.add_argument("--title", default="sram6t Vmin")
    vr.add_argument("--plan", default="plans/vmin.yaml", help="named in the report")
    vr.add_argument("--compare", nargs="*", default=None, help="another cell's vmin results, side by side")
    vr.add_argument("--compare-label", default="reference cell")
    vc = sub.add_parser("view-report", help="schematic vs extracted array pattern comparison")
    vc.add_argument("--patterns", nargs="+", required=True)
    vc.add_argument("--runs", required=True, help="folder of the pattern waves")
    vc.add_argument("--out", default="cells/array16x16/reports/extracted_patterns.md")
    sr = sub.add_parser("supply-report", help="supply-rejection report from the supply plan's results")
    sr.add_argument("--results", nargs="+", required=True)
    sr.add_argument("--out", default="cells/sram6t/supply.md")
    sr.add_argument("--dc-statistics", default=None,
                    help="sign-off statistics.csv: VCELL-sweep read margin as the DC bound")
    so = sub.add_parser("signoff", help="sign-off of a bit cell: layout, DRC, LVS, PEX, both views on the plan, spec")
    so.add_argument("--schematic", required=True)
    so.add_argument("--layout", required=True, help="klayout.db layout script (called with the output GDS path)")
    so.add_argument("--plan", required=True)
    so.add_argument("--spec", required=True)
    so.add_argument("--out", required=True)
    so.add_argument("--datasheet", default=None, help="datasheet path (default OUT/datasheet.md)")
    so.add_argument("--pex-plan", default=None, help="plan of the extracted view (default: the plan without MC)")
    so.add_argument("--pex-mc", action="store_true", help="extracted view on the full plan, MC included")
    so.add_argument("--extra-results", nargs="*", default=[], help="more results CSVs for the spec check")
    so.add_argument("--title", default=None)
    so.add_argument("--reports", default=None, help="folder of drc/lvs/pex.txt (default: reports/ beside the spec)")
    ph = sub.add_parser("physical", help="layout / DRC / LVS / PEX of a block folder (cells/<block>/)")
    ph.add_argument("block")
    ph.add_argument("--steps", default="layout,drc,lvs", help="comma list of layout, netlist, drc, lvs, pex")
    ph.add_argument("--build", default=None, help="build folder (default build/<block>)")
    for q in (so, ph):
        q.add_argument("--python-exe", default=None, help="python with klayout.db (default $PYTHON_EXE)")
        q.add_argument("--kpex", default=None, help="kpex executable (klayout-pex venv, make pexvenv)")
        q.add_argument("--pex-threads", type=int, default=2)
    so.add_argument("--workers", type=int, default=None)
    so.add_argument("--quiet", action="store_true")
    a = ap.parse_args(argv)
    if a.cmd in ("signoff", "physical"):
        return _physical_cmd(a)

    from .netlist import NetlistError
    from .plan import PlanError
    try:
        if a.cmd == "characterize":
            from .characterize import characterize
            df = characterize(a.schematic, a.plan, a.out, cell_netlist=a.cell_netlist,
                              workers=a.workers, progress=not a.quiet, label=a.label, scheduler=a.scheduler)
            bad = df[df.status != "ok"]
            print(f"{len(df)} rows, {len(bad)} failed samples -> {Path(a.out) / 'results.csv'}")
            if not a.no_datasheet:
                from .datasheet import write_datasheet
                spec = a.spec or str(Path(a.schematic).with_name("spec.yaml"))
                md = write_datasheet([Path(a.out) / "results.csv"], spec, Path(a.out) / "datasheet.md")
                print(f"datasheet -> {md}")
        elif a.cmd == "patterns":
            from . import pattern as P
            from .plan import CORNERS
            for c in a.corners:
                if c not in CORNERS:
                    raise PlanError("--corners", c, "unknown corner", CORNERS)
            pats = {**P.patterns(), **P.reduced()}
            names = a.patterns or list(P.patterns())
            for n in names:
                if n not in pats:
                    raise PlanError("--patterns", n, "unknown pattern", list(pats))
            df = P.run_all(names, a.corners, a.temps, a.vdd, a.out, a.array_netlist, a.label, a.workers, pats,
                           assist=a.assist, timeout=a.timeout)
            print(df[["pattern", "corner", "temp", "vdd", "passed", "n_bad_bits", "min_diff", "read_time",
                      "sim_seconds"]].to_string(index=False))
            if not df.passed.all():
                return 1
        elif a.cmd == "assist-report":
            from .assist import write_assist_datasheet
            print(f"datasheet -> {write_assist_datasheet(a.results, a.out, a.work)}")
        elif a.cmd == "array-report":
            from .pattern import write_array_datasheet
            print(f"datasheet -> {write_array_datasheet(a.patterns, a.signoff, a.out, a.area)}")
        elif a.cmd == "vmin-report":
            from .vmin import write_vmin_report
            print(f"report -> {write_vmin_report(a.results, a.out, a.title, a.plan, a.compare, a.compare_label)}")
        elif a.cmd == "view-report":
            from .pattern import write_view_comparison
            print(f"report -> {write_view_comparison(a.patterns, a.out, a.runs)}")
        elif a.cmd == "supply-report":
            from .supply import write_supply_report
            print(f"report -> {write_supply_report(a.results, a.out, a.dc_statistics)}")
        elif a.cmd == "datasheet":
            from .datasheet import write_datasheet
            md = write_datasheet(a.results, a.spec, a.out, title=a.title)
            print(f"datasheet -> {md}")
    except (PlanError, NetlistError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


def _physical_cmd(a):
    from .netlist import NetlistError
    from .physical import PhysicalError, Tools, main_physical
    from .plan import PlanError
    t = Tools(kpex=a.kpex, pex_threads=a.pex_threads)
    if a.python_exe:
        t.python_exe = a.python_exe
    try:
        if a.cmd == "physical":
            return main_physical(a.block, a.steps.split(","), t, build=a.build)
        from .signoff import signoff
        return signoff(a.schematic, a.layout, a.plan, a.spec, a.out, datasheet=a.datasheet, tools=t,
                       workers=a.workers, pex_plan=a.pex_plan, pex_mc=a.pex_mc, extra_results=a.extra_results,
                       title=a.title, progress=not a.quiet, reports=a.reports)
    except PhysicalError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    except (PlanError, NetlistError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
