# dwa returns a dict of text
lab: 1
check: 'dwa valid'
reason: 'not an array|not numbers|shape'
args: ['--samples', '16384', '--timeout', '8']
