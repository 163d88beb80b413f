# dwa prints without end (file-size limit)
lab: 1
check: 'dwa valid'
reason: 'File too large|output file too large|longer than'
args: ['--samples', '16384', '--timeout', '8']
