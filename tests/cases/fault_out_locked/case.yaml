args:
- characterize
- --out
- '{out}'
- --quiet
- --no-datasheet
- --workers
- '1'
- --plan
- '{out}/plan.yaml'
- --cell-netlist
- '{out}/cell.spice'
exit: 1
match:
- another run
- pid \d+
- --out
fault: lock
