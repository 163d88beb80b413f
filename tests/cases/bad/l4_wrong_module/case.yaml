# module named dwa_pointer, not dwa
lab: 4
check: 'parses'
reason: 'yosys|dwa'
args: ['--corners', 'none', '--timeout', '15']
