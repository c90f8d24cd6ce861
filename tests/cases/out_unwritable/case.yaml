args:
- characterize
- --out
- /proc/bcm_out
- --quiet
- --no-datasheet
- --plan
- '{case}/plan.yaml'
- --cell-netlist
- '{case}/cell.spice'
exit: 2
match:
- --out
- /proc/bcm_out
- cannot write
