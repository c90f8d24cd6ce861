benches: [hold_butterfly]
sets:
  - {name: corners, corners: [tt], temperatures: [27], vdd: [1.2]}
