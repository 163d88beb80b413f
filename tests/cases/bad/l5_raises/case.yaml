# layout script raises
lab: 5
check: 'layout script builds the GDS'
reason: 'ZeroDivisionError'
args: ['--no-picture']
