benches: [hold_butterfly]
sets:
  - {name: n, corner: [tt], temperatures: [27], vdd: [1.2]}
