args:
- characterize
- --out
- '{out}'
- --quiet
- --no-datasheet
- --workers
- '1'
- --plan
- '{case}/plan.yaml'
- --schematic
- '{root}/cells/sram6t/sram6t.sch'
exit: 2
match:
- xschem
- PATH
env:
  PATH: '{bin_ngspice_only}'
