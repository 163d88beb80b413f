# .lib of a system file
lab: 3
check: 'no control/shell/outside include'
reason: 'outside|not allowed'
args: ['--mc', '4', '--timeout', '20']
