args:
- datasheet
- --spec
- '{root}/cells/sram6t/spec.yaml'
- --out
- '{out}/ds.md'
- --results
- '{case}'
exit: 2
match:
- results_folder
- folder
