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
- '{case}/none.spice'
exit: 2
match:
- none.spice
- not found
