# syntax error in vq1's signature
lab: 1
check: 'dem.py imports'
reason: 'SyntaxError'
args: ['--samples', '16384', '--timeout', '8']
