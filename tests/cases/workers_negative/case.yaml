args:
- characterize
- --out
- '{out}'
- --quiet
- --no-datasheet
- --workers
- '1'
- --workers
- '-1'
exit: 2
match:
- --workers
- 1..1024
