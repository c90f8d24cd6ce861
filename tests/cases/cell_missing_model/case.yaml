args:
- characterize
- --out
- '{out}'
- --quiet
- --no-datasheet
- --workers
- '1'
- --plan
- '{case}/plan.yaml'
- --cell-netlist
- '{case}/cell.spice'
exit: 2
match:
- cell.spice
- XMPUL
- sg13_lv_pmoss
- not found
