# dem.py is binary garbage
lab: 1
check: 'dem.py imports'
reason: 'does not import'
args: ['--samples', '16384', '--timeout', '8']
