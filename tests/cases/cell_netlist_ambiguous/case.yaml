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
- '{case}/cells.spice'
exit: 2
match:
- cells.spice
- mycell
- othercell
- --subckt
