# empty folder
lab: 5
check: 'layout script builds the GDS'
reason: 'not found'
args: ['--no-picture']
