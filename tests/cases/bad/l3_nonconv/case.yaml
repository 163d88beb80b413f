# ngspice does not converge (copy of lab3_nonconv)
lab: 3
check: 'decision time tt_27_3v3'
reason: 'Timestep too small|failed'
args: ["--mc", "4", "--timeout", "30"]
