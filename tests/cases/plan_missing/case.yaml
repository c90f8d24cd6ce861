args:
- characterize
- --out
- '{out}'
- --quiet
- --no-datasheet
- --workers
- '1'
- --plan
- '{case}/nothere.yaml'
exit: 2
match:
- nothere.yaml
- not found
