# dwa tries to read the reference selectors
lab: 1
check: 'dwa valid'
reason: 'FileNotFoundError|PermissionError'
args: ['--samples', '16384', '--timeout', '8']
