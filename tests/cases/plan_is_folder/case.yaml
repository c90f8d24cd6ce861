args:
- characterize
- --out
- '{out}'
- --quiet
- --no-datasheet
- --workers
- '1'
- --plan
- '{case}'
exit: 2
match:
- plan_is_folder
- (?i)director|folder
