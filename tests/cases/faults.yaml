comment: written by tools/ratio_sweep.py (make ratio-curves); read by tests/test_faults.py
factor: 1.25
access_widened:
  role: pg
  nominal_um: 0.15
  crossing_um: 0.3938
  crossing_cell_ratio: 0.762
  fault_um: 0.455
  fault_cell_ratio: 0.659
  row: read_snm
  limit: 0.12
pullup_widened:
  role: pu
  nominal_um: 0.15
  crossing_um: 0.3944
  crossing_pullup_ratio: 2.629
  fault_um: 0.46
  fault_pullup_ratio: 3.067
  row: wnm
  limit: 0.2
pullup_doubled:
  role: pu
  fault_um: 0.3
  row: wnm
  limit: 0.2
  caught: false
  wnm_mV:
    tt 27 C 1.2 V: 423.9
    sf -40 C 1.08 V: 291.5
    fs 125 C 1.08 V: 402.9
