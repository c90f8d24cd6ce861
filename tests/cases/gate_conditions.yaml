# The spec-gate conditions of issue 9 (typical and the two extreme conditions) for the
# planted-fault tests and the ratio sweep (tools/ratio_sweep.py): the read, write and
# transient-write benches, nominal devices.  The three sets are one "corners" set of the
# spec's where-filter (tests/test_faults.py renames them before evaluate_spec).
name: gate_conditions
dc_step: 0.005
benches: [read_butterfly, write_butterfly, tran_write]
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
