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
- '{case}/cell.png'
exit: 2
match:
- cell.png
- not an xschem schematic
