args:
- characterize
- --out
- '{out}'
- --quiet
- --no-datasheet
- --workers
- '1'
- --workers
- many
exit: 2
match:
- --workers
- not an integer
