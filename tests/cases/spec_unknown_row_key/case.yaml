args:
- datasheet
- --results
- '{out}/results.csv'
- --spec
- '{case}/spec.yaml'
- --out
- '{out}/ds.md'
exit: 2
match:
- spec.yaml
- specs\[0\] \(hold\)
- limits
- unknown key
