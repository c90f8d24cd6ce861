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
- tcp://127.0.0.1:9
exit: 1
match:
- --scheduler
- no scheduler answers
