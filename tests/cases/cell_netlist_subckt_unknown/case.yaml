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
- --subckt
- nocell
exit: 2
match:
- cells.spice
- nocell
- mycell, othercell
