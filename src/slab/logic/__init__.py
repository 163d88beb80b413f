"""Digital flow for the course's logic blocks: Yosys synthesis onto sg13g2_stdcell, Icarus simulation
(RTL and gate level), and conversion of a gate netlist into a SPICE subcircuit with the kit's pin order.

- `slab.logic.yosys.synthesise(src, top, outdir)` -> SynthResult (netlist .v/.json, cells, area, latches, loops)
- `slab.logic.icarus.run(sources, top, outdir, defines, timeout)` -> stdout of vvp
- `slab.logic.netlist.to_spice(json_or_v, top, out)` -> writes a .subckt (ports: module bits then VDD VSS)
- `slab.logic.dwa`: the DWA behavioural model and the checks shared by lab 4 and its grader.
"""
