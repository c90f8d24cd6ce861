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
- --subckt
- mycell
exit: 2
match:
- --subckt
- --cell-netlist
