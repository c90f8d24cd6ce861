"""Kind of an LVS mismatch, read from the kit LVS database (KLayout .lvsdb).

    $PYTHON_EXE -m bitcellmargins.lvsdb build/.../sram6t.lvsdb     (prints JSON)

Needs the klayout module (the kit's $PYTHON_EXE; the project venv has none).
Reads the netlist cross-reference of every circuit pair and classifies:

  match     every device and net pair matched
  property  every device and net has its partner and no device pair is a
            topological mismatch, but some device pairs matched only "with
            warning": same connections, different parameters (W, L, ...)
            -- the device property error of a mis-sized device
  topology  a device or net has no partner, or a device pair mismatches in its
            connections (a short, an open, a missing or extra device)

The JSON also lists the device pairs with their W/L on both sides.
"""
from __future__ import annotations

import json
import sys


def classify(path: str) -> dict:
    import klayout.db as db

    lvs = db.LayoutVsSchematic()
    lvs.read(str(path))
    x = lvs.xref()
    if x is None:
        raise ValueError(f"{path}: no cross-reference (was the netlist compare run?)")
    X = db.NetlistCrossReference
    names = {X.Match: "match", X.MatchWithWarning: "warning", X.Mismatch: "mismatch",
             X.NoMatch: "nomatch", X.Skipped: "skipped", X.None_: "none"}
    devices, nets, unpaired = [], [], 0
    for cp in x.each_circuit_pair():
        for dp in x.each_device_pair(cp):
            a, b = dp.first(), dp.second()
            unpaired += (a is None) + (b is None)
            devices.append(dict(
                layout=a.expanded_name() if a else None, schematic=b.expanded_name() if b else None,
                status=names.get(dp.status(), str(dp.status())),
                w=[d.parameter("W") if d else None for d in (a, b)],
                l=[d.parameter("L") if d else None for d in (a, b)]))
        for npair in x.each_net_pair(cp):
            a, b = npair.first(), npair.second()
            unpaired += (a is None) + (b is None)
            nets.append(dict(layout=a.expanded_name() if a else None,
                             schematic=b.expanded_name() if b else None,
                             status=names.get(npair.status(), str(npair.status()))))
    dstat = {d["status"] for d in devices}
    nstat = {n["status"] for n in nets}
    if not unpaired and dstat <= {"match"} and nstat <= {"match"}:
        kind = "match"
    elif not unpaired and "warning" in dstat and dstat <= {"match", "warning"}:
        kind = "property"
    else:
        kind = "topology"
    return dict(kind=kind, unpaired=unpaired, devices=devices, nets=nets)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python -m bitcellmargins.lvsdb FILE.lvsdb")
    print(json.dumps(classify(argv[0])))


if __name__ == "__main__":
    main()
