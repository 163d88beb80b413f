# raises while being imported
lab: 1
check: 'dem.py imports'
reason: 'RuntimeError'
args: ['--samples', '16384', '--timeout', '8']
