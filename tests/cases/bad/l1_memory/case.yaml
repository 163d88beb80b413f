# dwa allocates without end (memory limit)
lab: 1
check: 'dwa valid'
reason: 'MemoryError|memory'
args: ['--samples', '16384', '--timeout', '8']
