# endmodule misspelt
lab: 4
check: 'parses'
reason: 'yosys'
args: ['--corners', 'none', '--timeout', '15']
