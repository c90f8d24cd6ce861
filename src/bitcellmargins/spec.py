"""spec.yaml: validation (like the plan's) and which benches feed each metric.

A spec row names a metric, a limit and the rows it is evaluated on; a typo in
any of them used to pass silently (a row NOT RUN for ever, or a filter that
selects nothing).  ``load_spec`` checks every row and raises ``SpecError``
naming the file and the row.  ``benches_of`` tells which benches produce a
metric, so a failed sample of such a bench counts against the spec rows it
feeds (and only those).
"""
from __future__ import annotations

import inspect
import re
from pathlib import Path

import yaml

from .plan import CORNERS, PlanError

ROW_KEYS = ("name", "metric", "description", "limit", "unit", "where", "statistic", "reason", "brief",
            "status", "issue", "k")
# the statistics the evaluators know (mu_plus_k_sigma with its k: the CI gate's, issue 9)
STATISTICS = ("worst", "value", "mu_over_sigma", "mu_plus_k_sigma")
UNITS = ("V", "A", "s", "F", "Hz", "W", "J", "ohm", "um2", "")
WHERE_KEYS = ("set", "corner", "temp", "vdd", "vgnd", "vbl", "sample", "bench", "view", "variant")
SAMPLE_VALUES = ("nominal", "mc", "all")
STATUS_VALUES = ("later",)
EXTRA_METRICS = {"area_um2": ()}   # not a bench row: the layout area (datasheet.layout_area)

# what each bench's parser returns (the benches' own tables; new benches are
# also read from their parser's source and their combine table, below)
BENCH_METRICS = {
    "hold_butterfly": ("hold_snm", "hold_snm_q1", "hold_snm_q0"),
    "read_butterfly": ("read_snm", "read_snm_q1", "read_snm_q0", "vread0_l", "vread0_r", "vtrip_l", "vtrip_r"),
    "write_butterfly": ("wnm", "wnm_w0q", "wnm_w0qb", "vwrite0_l", "vwrite0_r"),
    "ncurve": ("svnm", "sinm", "wtv", "wti"),
    "blsweep_wm": ("blsweep_wm", "blsweep_flip"),
    "wlsweep_wm": ("wlsweep_wm",),
    "vcell_rm": ("vcell_rm",),
    "retention": ("drv", "hold_snm_at_vstop"),
    "leakage": ("leak_vdd", "leak_bl", "leak_total"),
    "tran_write": ("tw_margin", "tw_vtrip", "tw_vbl_end", "tw_window", "tw_time_to_flip", "tw_written"),
}


class SpecError(PlanError):
    """A spec.yaml that cannot be evaluated; the message names the file and the row."""


def _parser_keys(bench):
    try:
        src = inspect.getsource(bench.parse)
    except (OSError, TypeError):
        return set()
    return set(re.findall(r"[\"']([a-z][a-z0-9_]*)[\"']\s*:", src))


def metric_benches():
    """metric -> set of bench names whose rows carry it."""
    from .benches import BENCHES
    out = {}
    for name, b in BENCHES.items():
        ms = set(BENCH_METRICS.get(name, ())) | set(getattr(b, "metrics", ()) or ()) | set(b.combine)
        if name not in BENCH_METRICS:
            ms |= _parser_keys(b)
        for c in getattr(b, "cases", ()):
            ms |= {f"{k}_{c.name}" for k in ("drm", "upset", "phase", "tol", "extra", "tolhi", "capped")}
        for m in ms:
            out.setdefault(m, set()).add(name)
    return out


def benches_of(metric):
    return metric_benches().get(metric, set())


def load_spec(path, columns=None) -> dict:
    """Read and validate a spec.yaml; ``columns``: metric columns of the results
    at hand (accepted as known metrics too).  Raises SpecError."""
    path = Path(path)
    if path.is_dir():
        raise SpecError(path, "-", "is a folder, not a spec.yaml")
    try:
        raw = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise SpecError(path, "-", "spec file not found") from None
    except UnicodeDecodeError:
        raise SpecError(path, "-", "not a text file") from None
    except yaml.YAMLError as e:
        raise SpecError(path, "-", "not valid YAML: " + " ".join(str(e).split())) from None
    validate_spec(raw, path, columns)
    return raw


def validate_spec(raw, path="spec.yaml", columns=None):
    if not isinstance(raw, dict):
        raise SpecError(path, "-", f"expected a mapping with 'specs', got {type(raw).__name__}")
    rows = raw.get("specs")
    if not isinstance(rows, list) or not rows:
        raise SpecError(path, "specs", "expected a non-empty list of spec rows")
    known = set(metric_benches()) | set(EXTRA_METRICS) | (set(columns) if columns is not None else set())
    names = set()
    for i, s in enumerate(rows):
        where = f"specs[{i}]"
        if not isinstance(s, dict):
            raise SpecError(path, where, f"expected a mapping, got {type(s).__name__}")
        if "name" in s:
            where += f" ({s['name']})"
        for k in s:
            if k not in ROW_KEYS:
                raise SpecError(path, f"{where}.{k}", "unknown key", ROW_KEYS)
        for k in ("name", "metric"):
            if not isinstance(s.get(k), str) or not s[k]:
                raise SpecError(path, f"{where}.{k}", "missing or not a string")
        if s["name"] in names:
            raise SpecError(path, f"{where}.name", f"duplicate spec name {s['name']!r}")
        names.add(s["name"])
        if s.get("status") is not None and s["status"] not in STATUS_VALUES:
            raise SpecError(path, f"{where}.status", f"unknown status {s['status']!r}", STATUS_VALUES)
        if s["metric"] not in known and s.get("status") != "later":
            close = sorted(m for m in known if m.split("_")[0] == s["metric"].split("_")[0])[:8]
            raise SpecError(path, f"{where}.metric", f"unknown metric {s['metric']!r}"
                            + (f" (similar: {', '.join(close)})" if close else ""))
        lim = s.get("limit")
        if not isinstance(lim, dict) or len(lim) != 1 or next(iter(lim)) not in ("min", "max"):
            raise SpecError(path, f"{where}.limit", f"expected {{min: X}} or {{max: X}}, got {lim!r}")
        v = next(iter(lim.values()))
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise SpecError(path, f"{where}.limit", f"limit {v!r} is not a number")
        stat = s.get("statistic", "worst")
        if stat not in STATISTICS:
            raise SpecError(path, f"{where}.statistic", f"unknown statistic {stat!r}", STATISTICS)
        if stat == "mu_plus_k_sigma" and (isinstance(s.get("k"), bool) or not isinstance(s.get("k"), (int, float))):
            raise SpecError(path, f"{where}.k", f"statistic mu_plus_k_sigma needs a number k, got {s.get('k')!r}")
        if "unit" in s and s["unit"] not in UNITS:
            raise SpecError(path, f"{where}.unit", f"unknown unit {s['unit']!r} (limits are in SI units)",
                            [u or '"" (a ratio)' for u in UNITS])
        wh = s.get("where") or {}
        if not isinstance(wh, dict):
            raise SpecError(path, f"{where}.where", f"expected a mapping, got {type(wh).__name__}")
        for k, val in wh.items():
            if k not in WHERE_KEYS:
                raise SpecError(path, f"{where}.where.{k}", "unknown where-key", WHERE_KEYS)
            vals = val if isinstance(val, list) else [val]
            if k == "sample" and (len(vals) != 1 or vals[0] not in SAMPLE_VALUES):
                raise SpecError(path, f"{where}.where.sample", f"{val!r}", SAMPLE_VALUES)
            if k == "corner":
                for c in vals:
                    if c not in CORNERS:
                        raise SpecError(path, f"{where}.where.corner", f"unknown corner {c!r}", CORNERS)
            if k == "bench":
                from .benches import BENCHES
                for b in vals:
                    if b not in BENCHES:
                        raise SpecError(path, f"{where}.where.bench", f"unknown bench {b!r}", list(BENCHES))
            if k in ("temp", "vdd", "vgnd", "vbl"):
                for x in vals:
                    if isinstance(x, bool) or not isinstance(x, (int, float)):
                        raise SpecError(path, f"{where}.where.{k}", f"{x!r} is not a number")
    return raw


def failed_rows(d, metric):
    """Failed rows of ``d`` that feed ``metric`` (rows of the benches that
    produce it; every failed row when the metric's bench is unknown)."""
    if d.empty or "status" not in d.columns:
        return d.iloc[0:0]
    bad = d[d.status != "ok"]
    feed = benches_of(metric)
    if feed and "bench" in bad.columns:
        bad = bad[bad.bench.isin(feed)]
    return bad


RESULT_COLUMNS = ("view", "bench", "set", "corner", "temp", "vdd", "sample", "seed", "status")


def read_results(path):
    """A results.csv as a DataFrame; a missing, empty, truncated or foreign
    file is a SpecError naming it (exit 2), never a traceback."""
    import pandas as pd
    path = Path(path)
    if path.is_dir():
        raise SpecError(path, "-", "is a folder, not a results.csv")
    try:
        d = pd.read_csv(path)
    except FileNotFoundError:
        raise SpecError(path, "-", "results file not found (run characterize first)") from None
    except pd.errors.EmptyDataError:
        raise SpecError(path, "-", "empty results file (an interrupted write? rerun characterize)") from None
    except (pd.errors.ParserError, UnicodeDecodeError) as e:
        raise SpecError(path, "-", f"not a readable CSV ({str(e).splitlines()[0][:120]})") from None
    missing = [c for c in RESULT_COLUMNS if c not in d.columns]
    if missing:
        raise SpecError(path, "columns", f"not a kit results table: missing {', '.join(missing)}")
    if d.empty:
        raise SpecError(path, "-", "the results table has no rows")
    # a truncated last line leaves NaN in the row's key columns
    broken = d[d[["bench", "status"]].isna().any(axis=1)]
    if not broken.empty:
        raise SpecError(path, f"line {int(broken.index[0]) + 2}", "truncated or damaged row "
                        "(rerun characterize: finished jobs are kept)")
    return d


def check_csv_inputs(args):
    """Every CSV a report subcommand reads (--results, --patterns, --signoff,
    --dc-statistics) exists and parses: a SpecError naming it otherwise."""
    import pandas as pd
    if args.cmd not in ("datasheet", "assist-report", "array-report", "vmin-report", "view-report", "supply-report"):
        return   # (the patterns subcommand's --patterns are pattern names)
    for opt in ("results", "patterns", "signoff", "dc_statistics", "compare"):
        vals = getattr(args, opt, None)
        if vals is None or (opt == "signoff" and not Path(vals).exists()):
            continue   # the array report's sign-off table is optional
        for v in (vals if isinstance(vals, list) else [vals]):
            if args.cmd == "datasheet":
                read_results(v)
                continue
            p = Path(v)
            if not p.is_file():
                raise SpecError(p, f"--{opt.replace('_', '-')}", "not found" if not p.exists() else "not a file")
            try:
                if pd.read_csv(p, nrows=5).empty and opt != "dc_statistics":
                    raise SpecError(p, f"--{opt.replace('_', '-')}", "the table has no rows")
            except pd.errors.EmptyDataError:
                raise SpecError(p, f"--{opt.replace('_', '-')}", "empty file") from None
            except (pd.errors.ParserError, UnicodeDecodeError):
                raise SpecError(p, f"--{opt.replace('_', '-')}", "not a readable CSV") from None
