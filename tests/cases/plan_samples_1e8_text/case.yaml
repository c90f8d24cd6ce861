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
- mc\.samples
- expected a number
