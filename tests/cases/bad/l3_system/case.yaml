# shell line in the netlist
lab: 3
check: 'no control/shell/outside include'
reason: 'shell command'
args: ['--mc', '4', '--timeout', '20']
