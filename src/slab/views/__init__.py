"""Hand-over views of signed-off cells: Verilog-A model, xschem symbol/schematic, LEF abstract.

    slab.views.veriloga  dac15.va text, OpenVAF compile, unit characterisation, VA-vs-transistor bench
    slab.views.core_va   sar4_core.va (DAC array + comparator): characterisation, threshold bench
    slab.views.xschem    symbol/schematic writers and `xschem -n -s -q -x` netlisting
    slab.views.lef       LEF abstract from a GDS (klayout.db) and a LEF reader
"""
