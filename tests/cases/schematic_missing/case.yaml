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
- '{case}/none.sch'
exit: 2
match:
- none.sch
- not found
