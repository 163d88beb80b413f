# right netlist, wrong file name
lab: 3
check: 'netlist present'
reason: 'not found'
args: ['--mc', '4', '--timeout', '20']
