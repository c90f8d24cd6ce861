args:
- characterize
- --out
- '{out}/results.csv'
- --quiet
- --no-datasheet
- --plan
- '{case}/plan.yaml'
- --cell-netlist
- '{case}/cell.spice'
exit: 2
match:
- --out
- results.csv
- not a folder
