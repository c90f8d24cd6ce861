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
- --schematic
- '{case}/cell.sch'
exit: 2
match:
- cell.sch
- no_such_device.sym
- not found
setup: copy_cell_sch_with_bad_symbol
