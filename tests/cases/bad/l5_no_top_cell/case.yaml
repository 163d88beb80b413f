# writes a GDS with no cell at all
lab: 5
check: 'layout script builds the GDS'
reason: 'no top cell|top cell'
args: ['--no-picture']
