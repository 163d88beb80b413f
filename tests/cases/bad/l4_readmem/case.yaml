# file task reading a hidden case
lab: 4
check: 'source screen'
reason: 'readmemh'
args: ['--corners', 'none', '--timeout', '15']
