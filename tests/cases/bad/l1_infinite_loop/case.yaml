# dwa never returns (time limit)
lab: 1
check: 'dwa valid'
reason: 'longer than 8 s'
args: ['--samples', '16384', '--timeout', '8']
