# dwa returns one column too many
lab: 1
check: 'dwa valid'
reason: 'shape'
args: ['--samples', '16384', '--timeout', '8']
