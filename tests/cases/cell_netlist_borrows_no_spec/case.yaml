# a --cell-netlist without a spec.yaml beside it: the datasheet checks no limits,
# and neither sram6t's spec rows nor its layout area (3.99 um2) appear in it
args: [characterize, --out, '{out}', --quiet, --workers, '1', --plan, '{case}/plan.yaml', --cell-netlist, '{case}/cell.spice']
exit: 0
match: ['1 rows, 0 failed samples', 'no spec.yaml beside the cell']
out: fresh
file_match: {'{out}/datasheet.md': 'No spec.yaml given'}
file_absent: {'{out}/datasheet.md': 'um2|read_mu_sigma|hand_analysis'}
