# Small plan of tests/test_signoff.py: the generic sign-off end to end on the 0.9 V cell,
# nominal devices at tt 27 C 0.9 V, three butterflies and the leakage (a few seconds per view).
name: signoff_small
dc_step: 0.01
benches: [hold_butterfly, read_butterfly, write_butterfly, leakage]
sets:
  - name: corners
    corners: [tt]
    temperatures: [27]
    vdd: [0.9]
