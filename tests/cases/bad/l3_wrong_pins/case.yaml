# vss pin left off
lab: 3
check: 'subckt and pins'
reason: '6 pins'
args: ['--mc', '4', '--timeout', '20']
