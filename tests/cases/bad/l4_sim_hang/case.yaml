# a zero-delay loop in simulation (time limit)
lab: 4
check: 'RTL simulation'
reason: 'did not finish|timeout'
args: ['--corners', 'none', '--timeout', '8']
