"""Liberty view of the sram16x16 macro: writer (from bitcellmargins.views.charlib
results), a small reader (tables, constraints) and the direct-measurement check.

The macro is a flat Liberty cell (no ``memory`` group: its address is the
decoded word line WLIN0..15, so there is no address bus to describe):
  DOUT0..15  rising_edge arcs from SAE (NLDM: SAE transition x DOUT load),
  DIN<c>     setup_rising against WE<c> (DIN settled before the write driver turns on;
             a DIN change while WE is high leaves the bit line the driver had pulled low
             floating low - both bit lines low - so the write is not defined) and
             hold_falling against WE<c> (contract: stable until WE has fallen; the measured
             hold, negative, is in the file's comment),
  WLIN<r>    setup_falling against every WE (write time: WLIN rise -> WE fall),
             setup_rising against SAE (bit-line development to 100 mV),
             min_pulse_width_high (the larger of both),
  SAE        min_pulse_width_high (SAE -> SR latch switched), read energy,
  WE<c>      min_pulse_width_high (write time), write energy (a 16-bit word / 16),
  PCHB       min_pulse_width_low (precharge of a written-low bit line to 90 %),
  pin capacitances, cell leakage (idle, precharge on), pg_pins.
Units: ns, pF, pJ (internal power), nW (leakage), as in the kit's standard cells
(thresholds 50 %, slews 20-80 %).
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from .charlib import LOADS, SLEWS

N = 16
CELL = "sram16x16"
# the reported read / write point of the datasheet and the Verilog model
NOM_SLEW, NOM_LOAD = 0.10e-9, 0.008e-12


def _f(v, scale=1.0, d=4):
    return f"{v * scale:.{d}f}"


def _table(name, tmpl, rows, scale):
    vals = ", \\\n          ".join('"' + ", ".join(_f(v, scale) for v in r) + '"' for r in rows)
    return [f"        {name} ({tmpl}) {{", f"          values ({vals});", "        }"]


def _scalar(name, v, scale=1e9):
    return [f"        {name} (scalar) {{ values (\"{_f(v, scale)}\"); }}"]


def _wl_written(res) -> float:
    """Largest WE-fall -> WLIN-rise gap (ns) up to which the opened row was written in both
    polarities (from the smallest gap on) - the floating-bit-line check of charlib."""
    worst = []
    for pts in (res.get("wlhold") or {}).values():
        g = None
        for off, passed in sorted(pts):
            if passed:
                break
            g = off
        worst.append(g if g is not None else float("nan"))
    return min(worst) * 1e9 if worst else float("nan")


def write_liberty(res: dict, out, area_um2: float, source: str = "") -> Path:
    """One .lib from one corner's characterisation result (charlib.characterize)."""
    a, c = res["arcs"], res["constraints"]
    tag = res["tag"]
    lib = f"{CELL}_{tag}"
    vdd, temp = res["vdd"], res["temp"]
    t_write = max(c["write_rise"], c["write_fall"], 0.0)
    t_dev = a["t_develop"]
    caps = a["cap"]
    L = [f"/* {CELL} at {res['corner']} {temp:g} C {vdd:g} V: characterised in ngspice on the drawn",
         "   periphery + array + column sense (schematic view), bitcellmargins.views.charlib",
         f"   {source}",
         f"   constraint sweep resolution (s): {res.get('resolution', {})}",
         f"   measured DIN hold after WE fall (s): rise {c['hold_rise']:.3g}, fall {c['hold_fall']:.3g};"
         " written as max(measured, 0)",
         f"   floating bit lines (PCHB high after a write): a word line rising WE fall + g was written in every"
         f" column for g up to {_wl_written(res):.3f} ns (swept -0.4 .. 0.3 ns) */",
         f"library ({lib}) {{",
         '  delay_model : table_lookup;', '  time_unit : "1ns";', '  voltage_unit : "1V";',
         '  current_unit : "1uA";', '  leakage_power_unit : "1nW";', '  pulling_resistance_unit : "1kohm";',
         '  capacitive_load_unit (1, pf);',
         *[f"  {k} : {v};" for k, v in (("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50),
                                         ("output_threshold_pct_rise", 50), ("output_threshold_pct_fall", 50),
                                         ("slew_lower_threshold_pct_rise", 20), ("slew_lower_threshold_pct_fall", 20),
                                         ("slew_upper_threshold_pct_rise", 80), ("slew_upper_threshold_pct_fall", 80),
                                         ("slew_derate_from_library", 1))],
         "  nom_process : 1;", f"  nom_temperature : {temp:g};", f"  nom_voltage : {vdd:g};",
         f"  operating_conditions ({tag}) {{ process : 1; temperature : {temp:g}; voltage : {vdd:g}; }}",
         f"  default_operating_conditions : {tag};",
         f"  voltage_map (VDD, {vdd:g});", f"  voltage_map (VNW, {vdd:g});", "  voltage_map (VSS, 0);",
         "  voltage_map (VSUB, 0);",
         f"  lu_table_template ({CELL}_delay) {{",
         "    variable_1 : input_net_transition;", "    variable_2 : total_output_net_capacitance;",
         '    index_1 ("' + ", ".join(_f(s, 1e9) for s in SLEWS) + '");',
         '    index_2 ("' + ", ".join(_f(x, 1e12) for x in LOADS) + '");', "  }",
         f"  cell ({CELL}) {{",
         f"    area : {area_um2:.2f};", "    is_macro_cell : true;", "    dont_touch : true;",
         "    interface_timing : true;",
         f"    cell_leakage_power : {a['p_leak'] * 1e9:.3f};"]
    for p, t in (("VDD", "primary_power"), ("VNW", "nwell"), ("VSS", "primary_ground"), ("VSUB", "pwell")):
        L.append(f"    pg_pin ({p}) {{ voltage_name : {p}; pg_type : {t}; }}")
    for k in range(N):
        L.append(f"    pg_pin (VGND{k}) {{ voltage_name : VSS; pg_type : primary_ground; }}")

    def pin(name, direction, cap=None, body=()):
        out = [f"    pin ({name}) {{", f"      direction : {direction};", "      related_power_pin : VDD;",
               "      related_ground_pin : VSS;"]
        if cap is not None:
            out.append(f"      capacitance : {cap * 1e12:.5f};")
        return out + list(body) + ["    }"]

    we_all = " ".join(f"WE{k}" for k in range(N))
    for r in range(N):
        L += pin(f"WLIN{r}", "input", caps["wlin0"], [
            f"      min_pulse_width_high : {_f(max(t_write, t_dev), 1e9)};",
            "      timing () {", f'        related_pin : "{we_all}";', "        timing_type : setup_falling;",
            *_scalar("rise_constraint", t_write), "      }",
            "      timing () {", '        related_pin : "SAE";', "        timing_type : setup_rising;",
            *_scalar("rise_constraint", t_dev), "      }"])
    for k in range(N):
        L += pin(f"WE{k}", "input", caps["we0"], [
            f"      min_pulse_width_high : {_f(t_write, 1e9)};",
            "      internal_power () {", f"        rise_power (scalar) {{ values (\"{a['e_write'] / N * 1e12:.5f}\"); }}",
            "      }"])
        L += pin(f"DIN{k}", "input", caps["din0"], [
            "      timing () {", f'        related_pin : "WE{k}";', "        timing_type : setup_rising;",
            *_scalar("rise_constraint", c["setup_rise"]), *_scalar("fall_constraint", c["setup_fall"]), "      }",
            "      timing () {", f'        related_pin : "WE{k}";', "        timing_type : hold_falling;",
            *_scalar("rise_constraint", max(c["hold_rise"], 0.0)),
            *_scalar("fall_constraint", max(c["hold_fall"], 0.0)), "      }"])
    L += pin("PCHB", "input", caps["pchb"], [f"      min_pulse_width_low : {_f(a['t_precharge'], 1e9)};"])
    L += pin("SAE", "input", caps["sae"], [
        "      clock : true;", f"      min_pulse_width_high : {_f(a['t_latch'], 1e9)};",
        "      internal_power () {", f"        rise_power (scalar) {{ values (\"{a['e_read'] * 1e12:.5f}\"); }}",
        "      }"])
    for k in range(N):
        L += pin(f"DOUT{k}", "output", None, [
            f"      max_capacitance : {max(LOADS) * 1e12:.4f};",
            "      timing () {", '        related_pin : "SAE";', "        timing_type : rising_edge;",
            "        timing_sense : non_unate;",
            *_table("cell_rise", f"{CELL}_delay", a["delay"]["rise"], 1e9),
            *_table("rise_transition", f"{CELL}_delay", a["trans"]["rise"], 1e9),
            *_table("cell_fall", f"{CELL}_delay", a["delay"]["fall"], 1e9),
            *_table("fall_transition", f"{CELL}_delay", a["trans"]["fall"], 1e9), "      }"])
    L += ["  }", "}", ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L))
    return out


# ---------------------------------------------------------------------------
class LibertyError(ValueError):
    pass


def _group(text, kind, name):
    """Body of the first ``kind (name) { ... }`` group (brace matched)."""
    m = re.search(rf"\b{kind}\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", text)
    if not m:
        return None
    i, depth = m.end(), 1
    while depth and i < len(text):
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return text[m.end():i - 1]


def _groups(text, kind):
    """Top-level ``kind (...) { ... }`` groups of text: [(name, body)]."""
    out = []
    for m in re.finditer(rf"\b{kind}\s*\(([^)]*)\)\s*\{{", text):
        i, depth = m.end(), 1
        while depth and i < len(text):
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
        out.append((m.group(1).strip().strip('"'), text[m.end():i - 1]))
    return out


def _nums(s):
    return [float(x) for x in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", s)]


def read_liberty(path) -> dict:
    """What the checks need from a .lib: template axes, the SAE -> DOUT<k> tables,
    constraints and scalars (ns, pF, pJ, nW as written)."""
    text = Path(path).read_text()
    tm = _group(text, "lu_table_template", f"{CELL}_delay")
    if tm is None:
        raise LibertyError(f"{path}: no lu_table_template {CELL}_delay")
    idx1 = _nums(re.search(r"index_1\s*\(([^)]*)\)", tm).group(1))
    idx2 = _nums(re.search(r"index_2\s*\(([^)]*)\)", tm).group(1))
    cell = _group(text, "cell", CELL)
    if cell is None:
        raise LibertyError(f"{path}: no cell {CELL}")
    out = dict(index_1=idx1, index_2=idx2, arcs={}, leakage=None, pins={})
    lk = re.search(r"cell_leakage_power\s*:\s*([-\d.eE+]+)", cell)
    out["leakage"] = float(lk.group(1)) if lk else None
    for name, body in _groups(cell, "pin"):
        p = dict(timing=[])
        for attr in ("capacitance", "min_pulse_width_high", "min_pulse_width_low"):
            m = re.search(rf"\b{attr}\s*:\s*([-\d.eE+]+)", body)
            if m:
                p[attr] = float(m.group(1))
        for _, tb in _groups(body, "timing"):
            t = dict(related_pin=re.search(r'related_pin\s*:\s*"([^"]*)"', tb).group(1).split(),
                     timing_type=re.search(r"timing_type\s*:\s*(\w+)", tb).group(1))
            for tn in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                       "rise_constraint", "fall_constraint"):
                g = re.search(rf"\b{tn}\s*\([^)]*\)\s*\{{\s*values\s*\((.*?)\)\s*;", tb, flags=re.S)
                if g:
                    v = _nums(g.group(1).replace("\\", " "))
                    t[tn] = v if tn.endswith("constraint") else [v[i * len(idx2):(i + 1) * len(idx2)]
                                                                  for i in range(len(idx1))]
            p["timing"].append(t)
        ip = re.search(r"internal_power\s*\(\s*\)\s*\{.*?values\s*\(\s*\"([-\d.eE+]+)\"", body, flags=re.S)
        if ip:
            p["energy"] = float(ip.group(1))
        out["pins"][name] = p
    return out


def interpolate(idx1, idx2, table, x1, x2):
    """Bilinear NLDM lookup (extrapolating linearly outside the grid), as STA tools do."""
    def seg(idx, x):
        i = max(0, min(len(idx) - 2, next((k for k in range(len(idx) - 1) if x <= idx[k + 1]), len(idx) - 2)))
        return i, (x - idx[i]) / (idx[i + 1] - idx[i])
    i, u = seg(idx1, x1)
    j, v = seg(idx2, x2)
    t = table
    return ((1 - u) * (1 - v) * t[i][j] + u * (1 - v) * t[i + 1][j] + (1 - u) * v * t[i][j + 1]
            + u * v * t[i + 1][j + 1])


def read_access(lib: dict, slew_ns, load_pf, pin="DOUT0"):
    """(cell_rise, cell_fall) of the SAE -> pin arc at (slew, load) in ns."""
    p = lib["pins"].get(pin)
    arcs = [t for t in (p or {}).get("timing", []) if t["related_pin"] == ["SAE"]
            and t["timing_type"] == "rising_edge" and "cell_rise" in t and "cell_fall" in t]
    if not arcs:
        raise LibertyError(f"no SAE -> {pin} rising_edge arc with cell_rise/cell_fall")
    t = arcs[0]
    return tuple(interpolate(lib["index_1"], lib["index_2"], t[k], slew_ns, load_pf) for k in ("cell_rise", "cell_fall"))


def summary(lib: dict) -> dict:
    """Datasheet figures: read access (SAE -> DOUT and WLIN -> DOUT) at the nominal point,
    write time, leakage (ns, nW)."""
    r, f = read_access(lib, NOM_SLEW * 1e9, NOM_LOAD * 1e12)
    wl = lib["pins"]["WLIN0"]["timing"]
    dev = next(t["rise_constraint"][0] for t in wl if t["timing_type"] == "setup_rising")
    wr = next(t["rise_constraint"][0] for t in wl if t["timing_type"] == "setup_falling")
    din = lib["pins"]["DIN0"]["timing"]
    su = next(t for t in din if t["timing_type"] == "setup_rising")
    ho = next(t for t in din if t["timing_type"] == "hold_falling")
    return dict(sae_to_dout=max(r, f), wlin_to_dout=dev + max(r, f), develop=dev, write=wr,
                din_setup=max(su["rise_constraint"][0], su["fall_constraint"][0]),
                din_hold=max(ho["rise_constraint"][0], ho["fall_constraint"][0]),
                leakage_nw=lib["leakage"], e_read=lib["pins"]["SAE"].get("energy"),
                e_write=16 * lib["pins"]["WE0"].get("energy", math.nan))
