# Every cell bench with a spec row (cells/sram6t/spec.yaml), nominal devices, at the spec
# gate's conditions: typical tt 27 C 1.2 V and the extremes sf -40 C 1.08 V and fs 125 C
# 1.08 V (plans/gate.yaml: fs/hot/low VDD is the read-worst, read SNM 155.5 mV at 1.08 V vs
# 169 mV at 1.2 V; sf/cold/low VDD the write-worst condition).  Used on the extracted cell by tests/test_extracted.py; the
# three sets are the spec's "corners" set (renamed before evaluate_spec).
name: gate_cell
dc_step: 0.005
benches: [hold_butterfly, read_butterfly, write_butterfly, vcell_rm, retention, leakage, tran_write]
retention: {vdd_start: 0.5, vdd_stop: 0.05, resolution: 0.01}
sets:
  - name: corners_tt
    corners: [tt]
    temperatures: [27]
    vdd: [1.2]
  - name: corners_sf
    corners: [sf]
    temperatures: [-40]
    vdd: [1.08]
  - name: corners_fs
    corners: [fs]
    temperatures: [125]
    vdd: [1.08]
