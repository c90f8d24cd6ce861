args:
- datasheet
- --results
- '{out}/results.csv'
- --spec
- '{case}/none.yaml'
- --out
- '{out}/ds.md'
exit: 2
match:
- none.yaml
- not found
