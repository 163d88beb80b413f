# empty folder
lab: 4
check: 'source screen'
reason: 'not found'
args: ['--corners', 'none', '--timeout', '15']
