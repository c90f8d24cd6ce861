args:
- characterize
- --out
- '{out}'
- --quiet
- --plan
- '{case}/plan.yaml'
- --spec
- '{case}/spec.yaml'
- --cell-netlist
- '{case}/cell.spice'
exit: 2
match:
- spec.yaml
- specs\[0\] \(hold\)
- unknown metric
