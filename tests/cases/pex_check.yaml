# tests/test_extracted.py: the extracted vs schematic cell at one condition
name: pex_check
dc_step: 0.005
sets:
  - name: nominal
    corners: [tt]
    temperatures: [27]
    vdd: [1.2]
    benches: [read_butterfly, write_butterfly]
