"""Pure checks of the assist benches' netlist handling and report logic (no simulator)."""
import numpy as np
import pandas as pd
import pytest

from bitcellmargins.assistbench import BlockNetlistError, swap_block

BODY = """x1 bl wl vgx vsub blb vcell vcell sram6t
xva wa vgnd vdd vss vdd vsub vgndassist
.subckt vgndassist WA VGND VDD VSS VNW VSUB
XMNF VGND WAB VSS VSUB sg13_lv_nmos w=2.0u l=0.13u
.ends
"""


def test_swap_block_reorders_the_call_by_port_name(tmp_path):
    ext = tmp_path / "vgndassist_extracted.spice"
    ext.write_text("* extracted\n.subckt vgndassist VSS VGND VDD WA VNW VSUB\nXM1 VGND n1 VSS VSUB sg13_lv_nmos w=2e-06 "
                   "l=1.3e-07\nC1 VGND VSS 1f\n.ends\n")
    out = swap_block(BODY, "vgndassist", ext)
    call = [ln for ln in out.splitlines() if ln.startswith("xva")][0]
    # new port order VSS VGND VDD WA VNW VSUB, the same nets by name
    assert call.split() == ["xva", "vss", "vgnd", "vdd", "wa", "vdd", "vsub", "vgndassist"]
    assert "C1 VGND VSS 1f" in out and out.count(".subckt vgndassist") == 1
    assert "w=2.0u" not in out            # the schematic block is gone
    assert out.splitlines()[0] == "x1 bl wl vgx vsub blb vcell vcell sram6t"


def test_swap_block_names_what_is_wrong(tmp_path):
    with pytest.raises(BlockNetlistError, match="make pex-assist"):
        swap_block(BODY, "vgndassist", tmp_path / "missing.spice")
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt vgndassist VSS VGND VDD WA VNW\n.ends\n")
    with pytest.raises(BlockNetlistError, match="ports"):
        swap_block(BODY, "vgndassist", bad)


def test_vmin_gain_from_paired_margins():
    """Write margin mu/sigma rising linearly with VDD, the assist adds a fixed offset:
    the write Vmin gain is the offset divided by the slope."""
    from bitcellmargins.assist import vmin_gain
    rng = np.random.default_rng(1)
    rows = []
    for vdd in (0.6, 0.7, 0.8, 0.9, 1.0, 1.2):
        z = rng.standard_normal(40)
        z = (z - z.mean()) / z.std(ddof=1)   # exactly unit sigma: mu/sigma = mu / 0.01
        for k in range(41):
            base = dict(set="drawn_vdd" if vdd < 1.1 else "drawn", corner="tt", temp=27.0, vdd=vdd, vbl=vdd,
                        sample=k, status="ok")
            e = 0.01 * (z[k - 1] if k else 0.0)
            rows.append(dict(base, bench="write_butterfly_assist_pex", wnm_off=0.1 * (vdd - 0.4) + e,
                             wnm=0.1 * (vdd - 0.4) + 0.005 + e))
            rows.append(dict(base, bench="hold_butterfly_assist_pex", hold_snm_off=0.3 + e, hold_snm=0.25 + e))
            rows.append(dict(base, bench="read_butterfly", read_snm=0.2 + e))
    t, need = vmin_gain(pd.DataFrame(rows))
    r = t.set_index("corner").loc["tt"]
    # mu/sigma = 10 (vdd - 0.4) [+ 0.5]: meets `need` at 0.4 + need/10 (- 0.05 with assist)
    assert float(r["write"].split()[0]) == pytest.approx(0.4 + need / 10, abs=1e-3)
    assert r["write Vmin gain"] == "50 mV"
    assert r["hold"].startswith("<=")


def test_array_assist_enable_rises_at_the_end_of_the_precharge():
    """The array's assist pattern bench: WA of a column is a stimulus of its own (not WE),
    high in the cycles that write the column, from the end of the precharge (0.3 T: when
    PCHB rises) until WE falls (0.7 T); no WA source without the assist."""
    from bitcellmargins import pattern as P
    ops = P.reduced()["reduced"]             # w r0 ALL, w r1 ALL, w r2 ALL, w r1 mask 0x00FF, 3 reads
    plain = P.stimulus(ops, 1.2)
    lines = P.stimulus(ops, 1.2, assist=True)
    assert not any(ln.startswith("VWA") for ln in plain) and len(lines) == len(plain) + P.N

    def edges(name):
        ln = next(x for x in lines if x.startswith(name + " "))
        pts = ln[ln.index("pwl(") + 4:-1].replace("'vdd'", "1.2").split()
        t, v = np.array(pts[0::2], float), np.array(pts[1::2], float)
        rise = t[1:][(v[1:] > 0.6) & (v[:-1] < 0.6)]
        fall = t[1:][(v[1:] < 0.6) & (v[:-1] > 0.6)]
        return rise, fall
    pch_rise, _ = edges("VPCHB")
    wa0, wa0f = edges("VWA0")
    we0, we0f = edges("VWE0")
    assert len(wa0) == 4 and len(edges("VWA15")[0]) == 3          # column 15 is not in the 0x00FF write
    for k, r in enumerate(wa0):
        assert r == pytest.approx(pch_rise[k], abs=1e-12)        # the same edge as the precharge's end
        assert we0[k] - r == pytest.approx(0.03 * P.T, abs=1e-12)  # 30 ps before the write enable
    assert np.allclose(wa0f, we0f)
