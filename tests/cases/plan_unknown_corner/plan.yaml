benches: [hold_butterfly]
sets:
  - {name: n, corners: [typ], temperatures: [27], vdd: [1.2]}
