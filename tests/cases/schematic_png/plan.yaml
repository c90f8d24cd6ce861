benches: [hold_butterfly]
sets:
  - {name: n, corners: [tt], temperatures: [27], vdd: [1.2]}
