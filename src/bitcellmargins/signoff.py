"""``bitcellmargins signoff``: sign-off of any bit cell from its three inputs.

    bitcellmargins signoff --schematic X.sch --layout X.py --plan P.yaml --spec S.yaml --out DIR

1. the schematic is checked to be a 6T-style bit cell (ports BL BLB WL VDD VSS
   VNW VSUB, two PMOS and four NMOS) before anything long runs;
2. layout script -> DIR/layout/<cell>.gds (top cell = the schematic's subcircuit);
3. the kit's full DRC deck (physical.run_drc), LVS against the schematic
   (pins by name, device sizes by the deck, verdict from the comparator);
4. kpex RC extraction -> DIR/pex/<cell>_extracted.spice;
5. characterisation of the schematic on the plan and of the extracted netlist
   on the plan's conditions with nominal devices (mismatch is the same
   transistors', characterised on the schematic; ``--pex-mc`` keeps the MC);
6. the spec on both views, a datasheet with both side by side.

Every step writes its results before the next starts; a run that stops keeps
them (the characterisation resumes from its run folder).  Exit status: 0
signed off; 1 a physical step failed; 3 a spec row failed that NOT_MET.md does
not list for this block.
"""
from __future__ import annotations

import re
from pathlib import Path

import pandas as pd
import yaml

from .benches import ROOT
from .netlist import PORTS, NetlistError, cell_from_schematic
from .physical import DRC_FLAGS, Block, PhysicalError, Tools, check_top, compare_ports, run_layout, subckt_ports


def check_bitcell(sch, workdir):
    """The schematic as a cell; a clear error unless it is a 6T-style bit cell."""
    sch = Path(sch)
    try:
        cell = cell_from_schematic(sch, workdir)
    except NetlistError as e:
        msg = str(e)
        if "lacks port" in msg:       # named after xschem's netlist: name the schematic and the field
            msg = f"{sch}: ports: {msg.split(': ', 1)[1]}"
        raise NetlistError(msg) from None
    ports = {p.upper() for p in cell.ports}
    if ports != set(PORTS):
        extra = sorted(ports - set(PORTS))
        raise NetlistError(f"{sch}: ports: a bit cell has exactly the ports {' '.join(PORTS)}; "
                           f"extra: {' '.join(extra)}")
    n = len(re.findall(r"\bsg13_(?:lv|hv)_nmos\b", cell.text))
    p = len(re.findall(r"\bsg13_(?:lv|hv)_pmos\b", cell.text))
    if (n, p) != (4, 2):
        raise NetlistError(f"{sch}: devices: a 6T-style cell has 4 NMOS and 2 PMOS, found {n} NMOS and {p} PMOS")
    return cell


def nominal_plan(plan, out):
    """The plan with its Monte Carlo removed (the extracted view's conditions)."""
    raw = yaml.safe_load(Path(plan).read_text())
    for s in raw.get("sets", []):
        s.pop("mc", None)
    raw["name"] = f"{raw.get('name', Path(plan).stem)}_nominal"
    p = Path(out) / f"{Path(plan).stem}_nominal.yaml"
    p.write_text(f"# {plan} without Monte Carlo (written by bitcellmargins signoff)\n" + yaml.safe_dump(raw, sort_keys=False))
    return p


def not_met_rows(block, path=None):
    """Spec row names NOT_MET.md lists for ``block`` (first two table columns)."""
    p = Path(path) if path else ROOT / "NOT_MET.md"
    if not p.exists():
        return set()
    rows = set()
    for ln in p.read_text().splitlines():
        c = [x.strip().strip("`") for x in ln.strip().strip("|").split("|")]
        if len(c) >= 2 and c[0] == block:
            rows.add(c[1])
    return rows


def spec_views(frames, spec, area=None):
    """Spec rows evaluated on each view: name, brief, limit, <view> value/result."""
    from .datasheet import evaluate_spec
    extra = {"area_um2": area} if area else None
    out = None
    for view, df in frames.items():
        ev = evaluate_spec(df, spec, extra)[["name", "description", "limit", "value", "condition", "result"]]
        ev = ev.rename(columns={"value": f"{view}", "condition": f"{view} at", "result": f"{view} result"})
        out = ev if out is None else out.merge(ev.drop(columns=["description", "limit"]), on="name")
    out.insert(2, "brief", [str(s.get("brief", "-")) for s in spec["specs"]])
    return out


def spec_section(table, views):
    from .datasheet import _md_table
    cols = ["name", "description", "brief", "limit"]
    for v in views:
        cols += [v, f"{v} at", f"{v} result"]
    return ("## Specification: " + " vs ".join(views) + "\n\n"
            "`brief` is the brief's / issue's original figure, `limit` the block's limit (spec.yaml, with its "
            "reason). Rows with Monte Carlo statistics are measured on the schematic only (the extracted view "
            "runs the plan's conditions with nominal devices): NOT RUN there.\n\n" + _md_table(table, cols) + "\n")


def replace_spec_section(md_path, section):
    text = Path(md_path).read_text()
    new, n = re.subn(r"## Specification\n.*?(?=\n## )", section.rstrip("\n") + "\n", text, count=1, flags=re.S)
    Path(md_path).write_text(new if n else text + "\n" + section)


def signoff(schematic, layout, plan, spec, out, datasheet=None, tools: Tools | None = None, workers=None,
            pex_plan=None, pex_mc=False, extra_results=(), title=None, reports=None, progress=True,
            log=print, not_met=None) -> int:
    from .characterize import characterize
    from .datasheet import layout_area, write_datasheet
    tools = tools or Tools()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    spec_d = yaml.safe_load(Path(spec).read_text())
    reports = Path(reports) if reports else Path(spec).parent / "reports"
    # 1. the schematic
    cell = check_bitcell(schematic, out / "netlists")
    name = cell.name
    log(f"[1/6] schematic {schematic}: cell {name}, ports {' '.join(cell.ports)}")
    # 2. layout
    gds = out / "layout" / f"{name}.gds"
    written, stdout = run_layout(layout, gds, tools)
    check_top(gds, name, tools, layout)
    area_lines = [ln.strip() for ln in stdout.splitlines() if "area" in ln.lower()]
    log(f"[2/6] layout {layout} -> {gds} ({'; '.join(area_lines) or 'no area line'})")
    # 3. DRC of every view the script wrote, LVS of those with a schematic (the block runner)
    blk = Block(Path(schematic).parent, tools, build=out, reports=reports, layout=layout)
    blk.name, blk.gds, blk.views, blk.area_lines = name, gds, written, area_lines
    if Path(schematic).stem != name:
        blk.cfg.setdefault("lvs", {})[name] = {"schematic": Path(schematic).name}
    drc = blk.drc()
    if not all(r.ok for r in drc):
        raise PhysicalError(f"{layout}: DRC: {'; '.join(r.text for r in drc if not r.ok)} "
                            f"(report {reports / 'drc.txt'})")
    lvs = blk.lvs()
    netlist = out / "lvs" / "netlists" / f"{name}.spice"
    ext = out / "lvs" / name / f"{name}_extracted.cir"
    if ext.exists():
        compare_ports(subckt_ports(ext.read_text(), name) or [], subckt_ports(netlist.read_text(), name) or [],
                      layout, schematic)
    if not all(r.ok for r in lvs):
        raise PhysicalError(f"{layout}: LVS: the layout does not match {schematic} "
                            f"(log {out / 'lvs' / (name + '.log')}, report {reports / 'lvs.txt'})")
    log(f"[3/6] DRC clean ({' '.join(DRC_FLAGS)}), LVS match")
    # 4. extraction
    _, outs = blk.pex([name])
    ext_net = outs[name]
    log(f"[4/6] extracted -> {ext_net}")
    # 5. characterisation
    df_s = characterize(schematic, plan, out, workers=workers, progress=progress, label="schematic")
    pplan = pex_plan or (plan if pex_mc else nominal_plan(plan, out))
    df_e = characterize(None, pplan, out, cell_netlist=ext_net, workers=workers, progress=progress,
                        label="extracted")
    log(f"[5/6] characterised: schematic {len(df_s)} rows ({int((df_s.status != 'ok').sum())} failed), "
        f"extracted {len(df_e)} rows ({int((df_e.status != 'ok').sum())} failed)")
    # 6. spec on both views, datasheet
    results = [out / "results.csv", out / "results_extracted.csv", *map(Path, extra_results)]
    md = Path(datasheet) if datasheet else out / "datasheet.md"
    write_datasheet(results, spec, md, title=title or f"{name} (sign-off: {Path(plan).name})")
    frames = {"schematic": pd.concat([pd.read_csv(r) for r in results if r.exists()], ignore_index=True)}
    frames["extracted"] = frames["schematic"][frames["schematic"].view == "extracted"]
    frames["schematic"] = frames["schematic"][frames["schematic"].view != "extracted"]
    area = layout_area(reports.parent / Path(spec).name)   # reads <reports>/drc.txt
    table = spec_views(frames, spec_d, area)
    replace_spec_section(md, spec_section(table, ["schematic", "extracted"]))
    table.to_csv(out / "spec.csv", index=False)
    block = spec_d.get("block", name)
    known = not_met_rows(block, not_met)
    failed = [r for _, r in table.iterrows()
              if "FAIL" in (r["schematic result"], r["extracted result"])]
    unknown = spec_failures(table, known)[1]
    for r in failed:
        log(f"  spec {r['name']}: schematic {r['schematic']} {r['schematic result']}, "
            f"extracted {r['extracted']} {r['extracted result']} (limit {r['limit']})"
            + ("  [listed in NOT_MET.md]" if r["name"] in known else ""))
    log(f"[6/6] spec {spec}: {len(table)} rows, {len(failed)} failing; datasheet -> {md}")
    return 3 if unknown else 0


def spec_failures(table, known=()):
    """(rows failing on either view, those of them NOT_MET.md does not list)."""
    failed = [r["name"] for _, r in table.iterrows() if "FAIL" in (r["schematic result"], r["extracted result"])]
    return failed, [n for n in failed if n not in set(known)]
