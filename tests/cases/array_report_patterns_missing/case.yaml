args: [array-report, --patterns, '{case}/none.csv', --out, '{out}/array.md']
exit: 2
match: ['none.csv', '--patterns', 'not found']
