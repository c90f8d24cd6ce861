# the patterns subcommand's --patterns are pattern names (not CSV files as in array-report)
args: [patterns, --patterns, no_such_pattern, --corners, tt, --out, '{out}/pat']
exit: 2
match: ['--patterns', "no_such_pattern", 'unknown pattern']
