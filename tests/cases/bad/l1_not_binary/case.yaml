# dwa returns 0/2
lab: 1
check: 'dwa valid'
reason: 'other than 0 and 1|row sums'
args: ['--samples', '16384', '--timeout', '8']
