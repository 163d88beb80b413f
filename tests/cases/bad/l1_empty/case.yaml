# empty folder: no dem.py
lab: 1
check: 'dem.py imports'
reason: 'dem.py not found'
args: ['--samples', '16384', '--timeout', '8']
