args:
- vmin-report
- --results
- '{case}/results.csv'
- --out
- '{out}/vmin.md'
exit: 2
match:
- results.csv
- empty
