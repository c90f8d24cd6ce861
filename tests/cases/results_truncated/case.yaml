args:
- datasheet
- --spec
- '{root}/cells/sram6t/spec.yaml'
- --out
- '{out}/ds.md'
- --results
- '{case}/results.csv'
exit: 2
match:
- results.csv
- truncated
setup: truncate_results
