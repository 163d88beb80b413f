# dwa forks without end (process limit, pid namespace)
lab: 1
check: 'dwa valid'
reason: 'BlockingIOError|Resource temporarily unavailable|longer than|killed'
args: ['--samples', '16384', '--timeout', '8']
