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
- '{case}'
exit: 2
match:
- schematic_folder
- is a folder
