benches: [hold_butterfly]
sets:
  - {name: n, corners: [tt], temperatures: [warm], vdd: [1.2]}
