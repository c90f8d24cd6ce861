args:
- datasheet
- --spec
- '{root}/cells/sram6t/spec.yaml'
- --out
- '{out}/ds.md'
- --results
- '{case}/none.csv'
exit: 2
match:
- none.csv
- not found
