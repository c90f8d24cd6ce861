"""Command line: ``bitcellmargins characterize|datasheet``."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path


def main(argv=None):
    """The CLI with its error handling: bad input and failed runs end in one
    line naming the file or option (exit 2: usage/input, 1: the run failed,
    130: interrupted), never a traceback (BCM_DEBUG=1 shows one)."""
    import os
    import signal
    from .plan import PlanError
    from .runsafe import RunError, disk_error

    def term(signum, frame):
        raise KeyboardInterrupt
    try:
        old = signal.signal(signal.SIGTERM, term)
    except ValueError:   # not the main thread
        old = None
    try:
        return _main(argv)
    except SystemExit as e:   # argparse: usage printed, exit 2
        return e.code if isinstance(e.code, int) else 2
    except KeyboardInterrupt:
        print("interrupted: finished jobs are kept in the run folder; rerun the same command to resume",
              file=sys.stderr)
        return 130
    except PlanError as e:    # plan and spec files
        print(f"error: {e}", file=sys.stderr)
        return 2
    except RunError as e:
        print(f"error: {e}", file=sys.stderr)
        return e.code
    except (FileNotFoundError, IsADirectoryError, NotADirectoryError, PermissionError) as e:
        if os.environ.get("BCM_DEBUG"):
            raise
        print(f"error: {e.filename or '-'}: {e.strerror}", file=sys.stderr)
        return 2
    except OSError as e:
        if os.environ.get("BCM_DEBUG"):
            raise
        print(f"error: {disk_error(e, e.filename or '-')}", file=sys.stderr)
        return 1
    except Exception as e:  # noqa: BLE001
        if os.environ.get("BCM_DEBUG"):
            raise
        print(f"error: {type(e).__name__}: {e} (an internal error: rerun with BCM_DEBUG=1 for the traceback)",
              file=sys.stderr)
        return 1
    finally:
        if old is not None:
            signal.signal(signal.SIGTERM, old)


def _main(argv=None):
    from .runsafe import positive_workers
    ap = argparse.ArgumentParser(prog="bitcellmargins", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("characterize", help="run the benches of a plan on a cell",
                       description="Run the benches of a plan on a cell; write results.csv and the datasheet. "
                       "Exit status 1 when a row of the spec (the datasheet's, or --spec) FAILs on the results "
                       "(the results and the datasheet are written first), 2 on a bad plan or cell.")
    c.add_argument("--schematic", default="cells/sram6t/sram6t.sch", help="xschem cell schematic")
    c.add_argument("--cell-netlist", help="SPICE file with the cell subcircuit (instead of --schematic)")
    c.add_argument("--subckt", default=None, help="the cell's subcircuit in --cell-netlist (when it holds several)")
    c.add_argument("--plan", default="plans/quick.yaml")
    c.add_argument("--out", default="build/sram6t")
    c.add_argument("--spec", default=None, help="spec.yaml (default: the one beside --schematic / --cell-netlist, if any)")
    c.add_argument("--label", default="schematic", help="view tag of the rows (schematic/extracted)")
    c.add_argument("--workers", type=positive_workers, default=None)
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
    pt.add_argument("--assist", action="store_true", help="raised-VGND write assist on every column (WA of the written columns from the end of the precharge to the end of WE)")
    pt.add_argument("--out", default="build/array16x16")
    pt.add_argument("--workers", type=positive_workers, default=None)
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
    ck = sub.add_parser("check", help="spec gate: every block's spec against its short runs (cells/*/gate.yaml)",
                        description="Run the short form of every block's benches (cells/*/gate.yaml), evaluate "
                        "every spec row, print brief figure / limit / measured / verdict and NOT_MET.md. Exit "
                        "status 1 on a FAIL not listed in NOT_MET.md or a listed row that passes (stale list).")
    ck.add_argument("--gate", nargs="+", default=None, help="gate.yaml files (default: cells/*/gate.yaml)")
    ck.add_argument("--blocks", nargs="+", default=None, help="only these blocks")
    ck.add_argument("--not-met", default="NOT_MET.md")
    ck.add_argument("--out", default="build/gate")
    ck.add_argument("--workers", type=int, default=2)
    ck.add_argument("--no-run", action="store_true", help="evaluate the results of the last gate run only")
    a = ap.parse_args(argv)
    from .spec import check_csv_inputs
    check_csv_inputs(a)
    if a.cmd in ("signoff", "physical"):
        return _physical_cmd(a)

    from .netlist import NetlistError
    from .plan import PlanError
    from .gate import GateError
    try:
        if a.cmd == "check":
            from .gate import check
            return check(a.gate, a.not_met, a.out, a.workers, not a.no_run, a.blocks)
        if a.cmd == "characterize":
            from .characterize import characterize, results_name
            from .plan import load_plan
            from .runsafe import check_scheduler
            from .spec import load_spec
            if a.subckt and not a.cell_netlist:
                raise PlanError("--subckt", a.subckt, "names a subcircuit of --cell-netlist (none given)")
            load_plan(a.plan)
            # the spec: given, or beside the cell (a --cell-netlist never borrows the
            # default cell's spec and layout area); checked before any simulation
            src = Path(a.cell_netlist or a.schematic)
            spec = a.spec or (str(src.with_name("spec.yaml")) if src.with_name("spec.yaml").is_file() else None)
            if spec and not a.no_datasheet:
                load_spec(spec)
            if a.scheduler:
                check_scheduler(a.scheduler)
            df = characterize(a.schematic, a.plan, a.out, cell_netlist=a.cell_netlist,
                              workers=a.workers, progress=not a.quiet, label=a.label, scheduler=a.scheduler,
                              subckt=a.subckt)
            bad = df[df.status != "ok"]
            res = Path(a.out) / results_name(a.label)
            print(f"{len(df)} rows, {len(bad)} failed samples -> {res}")
            if not a.no_datasheet:
                from .datasheet import write_datasheet
                md = write_datasheet([res], spec, Path(a.out) / "datasheet.md")
                print(f"datasheet -> {md}" + ("" if spec else " (no spec.yaml beside the cell: no limits checked)"))
            rc = 0
            if len(bad):
                for why, g in bad.groupby("reason"):
                    print(f"failed: {len(g)} samples: {' '.join(str(why).split())[:300]}", file=sys.stderr)
                rc = 1
            if spec:
                from .gate import spec_failures
                failed = spec_failures([res], spec)
                if failed:
                    print(f"spec {spec}: FAIL {', '.join(failed)}", file=sys.stderr)
                    rc = 1
            if rc:
                return rc
        elif a.cmd == "patterns":
            from . import pattern as P
            from .plan import CORNERS
            for c in a.corners:
                if c not in CORNERS:
                    raise PlanError("--corners", c, "unknown corner", CORNERS)
            from .runsafe import preflight
            preflight(need_xschem=True)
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
    except (PlanError, NetlistError, GateError) as e:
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
