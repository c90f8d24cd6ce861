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
exit: 2
match:
- plan.yaml
- sets\[0\]\.vdd
- '1.65'
