# dwa tries to reach the network
lab: 1
check: 'dwa valid'
reason: 'Network is unreachable|OSError|gaierror'
args: ['--samples', '16384', '--timeout', '8']
