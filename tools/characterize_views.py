"""Characterise the sram16x16 macro at the Liberty corners (issue 11) in ngspice.

Writes build/views/char/<corner>.json (one per corner: NLDM tables, constraints,
caps, energies, leakage) from two transients per corner on the drawn macro
(schematic view); a corner whose JSON exists is not rerun.  Then
`bitcellmargins views-lib` writes the Liberty files from them.

  python tools/characterize_views.py [--workers 2] [--refine 1] [--corners tt_1p20V_27C ...]
"""
import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from bitcellmargins.views import charlib as C  # noqa: E402
from bitcellmargins.views import macrosim as M  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "build/views/char"))
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--refine", type=int, default=1, help="sweep refinements after the coarse run")
    ap.add_argument("--corners", nargs="*", help="corner tags (default: all)")
    a = ap.parse_args(argv)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    body = M.macro_body(out / "netlists")
    todo = [c for c in C.CORNERS if not a.corners or C.corner_name(*c) in a.corners]
    for c in todo:      # results of an earlier version: leakage from the DC operating point
        f = out / f"{C.corner_name(*c)}.json"
        if f.exists():
            r = json.loads(f.read_text())
            if not r.get("leak_op"):
                r["arcs"]["p_leak"], r["leak_op"] = C.leakage(*c, out / "runs", body), True
                f.write_text(json.dumps(r, indent=1))
                print(f"{f.name}: leakage {r['arcs']['p_leak'] * 1e9:.2f} nW (DC)", flush=True)
    todo = [c for c in todo if not (out / f"{C.corner_name(*c)}.json").exists()]

    def one(c):
        try:
            r = C.characterize(*c, out / "runs", body, refine=a.refine, log=lambda s: print(s, flush=True))
        except (RuntimeError, subprocess.TimeoutExpired) as e:   # one corner's failure does not stop the others
            print(f"FAILED {C.corner_name(*c)}: {e}", flush=True)
            return None
        r["refine"], r["leak_op"] = a.refine, True
        (out / f"{r['tag']}.json").write_text(json.dumps(r, indent=1))
        print(f"wrote {out / r['tag']}.json", flush=True)
        return r["tag"]

    with ThreadPoolExecutor(max_workers=a.workers) as ex:
        done = list(ex.map(one, todo))
    failed = [C.corner_name(*c) for c, t in zip(todo, done) if t is None]
    if failed:
        print(f"failed corners: {failed}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
