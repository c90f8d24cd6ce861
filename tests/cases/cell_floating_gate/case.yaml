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
- XMPDL
- gate net nfl is floating
