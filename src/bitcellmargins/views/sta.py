"""OpenSTA check of the Liberty views: a small gate-level netlist with the kit's
sg13g2 standard cells around the macro, timed register -> macro -> register.

sram_top (one clock ``clk``, period PERIOD):
  first half (clk high): precharge, PCHB = !clk (buf_8);
  second half (clk low): WE<c> = !clk & we_q, SAE = !clk & re_q (and2 gates, SAE via buf_8; STA
  propagates the clock through them), WLIN<r>/DIN<c> from rising-edge registers;
  DOUT<c> captured by rising-edge registers.
Paths reported per corner: SAE (clock) -> DOUT0 -> capture register (macro ->
register), DIN0 register -> macro setup against WE0 (register -> macro), WLIN0
register -> macro setup against SAE.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

N = 16
PERIOD = 4.0     # ns
STDLIB = {       # macro corner -> the kit's standard-cell Liberty nearest to it
    "1p20V": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "1p08V": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "1p32V": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def stdcell_dir() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"


def stdlib_for(tag: str) -> Path:
    v = re.search(r"_(\dp\d\dV)_", f"_{tag}_").group(1)
    return stdcell_dir() / "lib" / STDLIB[v]


def netlist() -> str:
    L = ["// sram_top: registers around the sram16x16 macro (sg13g2 standard cells), for OpenSTA",
         "module sram_top (clk, rst_n, we_in, re_in, "
         + ", ".join(f"wl_in{r}" for r in range(N)) + ", " + ", ".join(f"din_in{c}" for c in range(N)) + ", "
         + ", ".join(f"q{c}" for c in range(N)) + ");",
         "  input clk, rst_n, we_in, re_in;",
         "  input " + ", ".join(f"wl_in{r}" for r in range(N)) + ";",
         "  input " + ", ".join(f"din_in{c}" for c in range(N)) + ";",
         "  output " + ", ".join(f"q{c}" for c in range(N)) + ";",
         "  wire clkb, we_q, re_q, sae;",
         "  wire " + ", ".join([f"wlin{r}" for r in range(N)] + [f"din{c}" for c in range(N)]
                               + [f"we{c}" for c in range(N)] + [f"dout{c}" for c in range(N)]) + ";",
         "  sg13g2_inv_1 u_clkb (.Y(clkb), .A(clk));",
         "  sg13g2_dfrbp_1 u_we (.CLK(clk), .D(we_in), .RESET_B(rst_n), .Q(we_q), .Q_N());",
         "  sg13g2_dfrbp_1 u_re (.CLK(clk), .D(re_in), .RESET_B(rst_n), .Q(re_q), .Q_N());",
         "  wire sae_g, pchb;",
         "  sg13g2_and2_1 u_sae (.X(sae_g), .A(clkb), .B(re_q));",
         "  sg13g2_buf_8 u_saebuf (.X(sae), .A(sae_g));          // SAE: 16 columns, ~55 fF",
         "  sg13g2_buf_8 u_pchbuf (.X(pchb), .A(clkb));          // PCHB: ~32 fF"]
    for r in range(N):
        L.append(f"  sg13g2_dfrbp_1 u_wl{r} (.CLK(clk), .D(wl_in{r}), .RESET_B(rst_n), .Q(wlin{r}), .Q_N());")
    for c in range(N):
        L.append(f"  sg13g2_dfrbp_1 u_din{c} (.CLK(clk), .D(din_in{c}), .RESET_B(rst_n), .Q(din{c}), .Q_N());")
        L.append(f"  sg13g2_and2_1 u_we{c} (.X(we{c}), .A(clkb), .B(we_q));")
        L.append(f"  sg13g2_dfrbp_1 u_q{c} (.CLK(clk), .D(dout{c}), .RESET_B(rst_n), .Q(q{c}), .Q_N());")
    pins = ([f".WLIN{r}(wlin{r})" for r in range(N)] + [f".WE{c}(we{c})" for c in range(N)]
            + [f".DIN{c}(din{c})" for c in range(N)] + [".PCHB(pchb)", ".SAE(sae)"]
            + [f".DOUT{c}(dout{c})" for c in range(N)])
    L.append("  sram16x16 u_mac (" + ", ".join(pins) + ");")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def script(macro_lib, std_lib, netlist_v) -> str:
    return "\n".join([
        f"read_liberty {std_lib}", f"read_liberty {macro_lib}", f"read_verilog {netlist_v}",
        "link_design sram_top",
        f"create_clock -name clk -period {PERIOD} [get_ports clk]",
        "set_propagated_clock [all_clocks]",
        "set_input_delay 0.2 -clock clk [delete_from_list [all_inputs] [get_ports clk]]",
        "set_output_delay 0.2 -clock clk [all_outputs]",
        "set_input_transition 0.05 [all_inputs]",
        "set_load 0.005 [all_outputs]",
        'puts "=== path 1: macro -> register (SAE -> DOUT0 -> u_q0/D)"',
        "report_checks -path_delay max -through [get_pins u_mac/DOUT0] -fields {slew cap input_pins} -digits 4",
        'puts "=== path 2: register -> macro (u_din0 -> DIN0, setup against WE0 rising)"',
        "report_checks -path_delay max -to [get_pins u_mac/DIN0] -fields {slew cap input_pins} -digits 4",
        'puts "=== path 3: register -> macro (u_wl0 -> WLIN0, setup against SAE rising)"',
        "report_checks -path_delay max -to [get_pins u_mac/WLIN0] -fields {slew cap input_pins} -digits 4",
        'puts "=== arc"',
        "report_dcalc -from [get_pins u_mac/SAE] -to [get_pins u_mac/DOUT0] -digits 4",
        "exit", ""])


def run_sta(macro_lib, workdir, std_lib=None, timeout=120) -> str:
    if shutil.which("sta") is None:
        raise RuntimeError("OpenSTA (sta) not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    nv = workdir / "sram_top.v"
    nv.write_text(netlist())
    tag = Path(macro_lib).stem.replace("sram16x16_", "")
    std = std_lib or stdlib_for(tag)
    tcl = workdir / f"sta_{tag}.tcl"
    tcl.write_text(script(Path(macro_lib).resolve(), std, nv.resolve()))
    r = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=timeout)
    out = r.stdout + r.stderr
    if r.returncode or re.search(r"^(Error|\[ERROR)", out, flags=re.M):
        raise RuntimeError(f"sta on {macro_lib}: {out.strip()[-1500:]}")
    return out


def parse_report(out: str) -> dict:
    """Per reported path: startpoint, endpoint, slack; and the SAE -> DOUT0 arc delays."""
    paths = []
    for blk in re.split(r"^=== ", out, flags=re.M)[1:]:
        title = blk.splitlines()[0]
        sp = re.search(r"Startpoint: (\S+)", blk)
        ep = re.search(r"Endpoint: (\S+)", blk)
        sl = re.search(r"^\s*([-\d.]+)\s+slack \((MET|VIOLATED)\)", blk, flags=re.M)
        mac = re.search(r"^\s*[-\d.]+\s+[-\d.]+\s+([-\d.]+)\s+[-\d.]+\s+[v^]\s+u_mac/DOUT0", blk, flags=re.M)
        paths.append(dict(title=title, start=sp and sp.group(1), end=ep and ep.group(1),
                          slack=float(sl.group(1)) if sl else None, status=sl and sl.group(2), text=blk))
    return dict(paths=paths)
