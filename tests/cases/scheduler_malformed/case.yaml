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
- --scheduler
- http//nowhere
exit: 2
match:
- --scheduler
- tcp://HOST:PORT
