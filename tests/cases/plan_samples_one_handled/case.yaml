args:
- characterize
- --out
- '{out}'
- --quiet
- --workers
- '1'
- --plan
- '{case}/plan.yaml'
- --cell-netlist
- '{case}/cell.spice'
- --spec
- '{case}/spec.yaml'
exit: 0
match:
- 2 rows, 0 failed samples
- datasheet ->
out: fresh
