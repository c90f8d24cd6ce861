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
exit: 1
match:
- 1 failed samples
- ngspice exit
out: fresh
