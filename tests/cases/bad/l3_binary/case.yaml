# comparator.spice is binary garbage
lab: 3
check: 'no control/shell/outside include'
reason: 'not a text file|not allowed|subckt'
args: ['--mc', '4', '--timeout', '20']
