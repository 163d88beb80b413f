# binary garbage
lab: 4
check: 'source screen'
reason: 'not a text file'
args: ['--corners', 'none', '--timeout', '15']
