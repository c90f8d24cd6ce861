"""The array level (after the bitcell, as OpenRAM orders its tests): the reduced
write-and-read pattern on the 16x16 schematic and the pattern generator itself."""

from bitcellmargins import pattern as P


def test_march_c_minus_has_ten_n_operations_and_expected_reads():
    m = P.patterns()["march_c-"]
    assert len(m) == 10 * P.MARCH_ROWS
    reads = [op for op in m if op[0] == "r"]
    assert len(reads) == 5 * P.MARCH_ROWS
    # the reads expect what the previous element wrote: simulate the word memory
    mem = {}
    for op in m:
        if op[0] == "w":
            mem[op[1]] = (mem.get(op[1], 0) & ~op[3]) | (op[2] & op[3])
        else:
            assert mem[op[1]] == op[2]


def test_half_select_expectation_is_consistent():
    mem = {}
    for op in P.patterns()["half_select"]:
        if op[0] == "w":
            mem[op[1]] = (mem.get(op[1], 0) & ~op[3]) | (op[2] & op[3])
        else:
            assert mem[op[1]] == op[2]


def test_stimulus_has_one_source_per_control():
    ops = P.reduced()["reduced"]
    lines = P.stimulus(ops, 1.2)
    assert len(lines) == 1 + P.N + 2 * P.N
    # the word line of row 1 is high in cycles 1, 3 (writes) and 5 (read) only
    wl1 = next(ln for ln in lines if ln.startswith("VWLIN1 "))
    assert wl1.count("'vdd'") == 6


def test_reduced_pattern_passes_on_the_schematic_array(tmp_path):
    df = P.run_all(["reduced"], ["tt"], [27.0], [1.2], tmp_path, which=P.reduced(), workers=1)
    r = df.iloc[0]
    assert r.passed, r.reason
    assert r.n_reads == 3 and r.n_bad_bits == 0
    # a read develops the sense threshold well inside the 300 ps word-line pulse
    assert 0 < r.read_time < 0.2e-9
    assert r.min_diff > 2 * P.SENSE
