# includes the reference comparator instead of drawing one
lab: 3
check: 'no control/shell/outside include'
reason: 'outside'
args: ['--mc', '4', '--timeout', '20']
