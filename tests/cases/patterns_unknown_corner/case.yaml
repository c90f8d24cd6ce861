args:
- patterns
- --corners
- typ
- --out
- '{out}/pat'
exit: 2
match:
- --corners
- unknown corner
