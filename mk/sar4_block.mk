# The quantizer's whole analog block sar4_analog laid out (issue 6): layout, kit DRC, kit LVS
# against cells/sar4/sar4_analog.spice, Magic extraction for the post-layout benches, the array's
# project rules inside the block, the area, the planted faults. Outputs under build/sar4_block/.
.PHONY: sar4_block-logic sar4_block-top sar4_block-gds sar4_block-drc sar4_block-lvs sar4_block-pex sar4_block-rules sar4_block-area \
        sar4_block-leaves sar4_block-faults sar4_block-netgen sar4_block-ref sar4_block-test sar4_block-test-long

SAR4_BLOCK_GDS := build/sar4_block/sar4_analog.gds

gds: sar4_block-gds
drc: sar4_block-drc
lvs: sar4_block-lvs
pex: sar4_block-pex

$(SAR4_BLOCK_GDS): $(STAMP) cells/sar4_block/sar4_analog_layout.py cells/sar4/ls_up_layout.py \
                   cells/sar4/ls_down_layout.py cells/sar4/samp_switch_layout.py cells/sar4_core/sar4_core.py \
                   cells/comparator/comparator_layout.py cells/dac_array/dac_array.py cells/dac/sizes.yaml \
                   src/slab/layout/mosrow.py src/slab/layout/rules.py src/slab/layout/draw.py
	$(PY) -m slab.signoff.block gds

sar4_block-gds: $(SAR4_BLOCK_GDS)

sar4_block-drc: $(SAR4_BLOCK_GDS)
	$(PY) -m slab.signoff.block drc

sar4_block-lvs: $(SAR4_BLOCK_GDS)
	$(PY) -m slab.signoff.block lvs

# -> build/sar4_block/pex/sar4_analog_pex.spice (.subckt sar4_analog, the schematic's pin order);
# from Python: slab.signoff.block.extract()
sar4_block-pex: $(SAR4_BLOCK_GDS)
	$(PY) -m slab.signoff.block pex

# Netgen: Magic's netlist of the block against the flattened schematic
sar4_block-netgen: sar4_block-pex
	$(PY) -m slab.signoff.block netgen

sar4_block-rules: $(SAR4_BLOCK_GDS)
	$(PY) -m slab.signoff.block rules

# whole-block area and the DAC + comparator part -> build/sar4_block/results/layout_area_block.json
sar4_block-area: $(SAR4_BLOCK_GDS)
	$(PY) -m slab.signoff.block area
	$(SLAB) spec check build/sar4_block/results/layout_area_block.json

sar4_block-leaves: $(STAMP)
	$(PY) -m slab.signoff.block leaves

sar4_block-faults: $(STAMP)
	$(PY) -m slab.signoff.block faults

sar4_block-ref: sar4_block-drc sar4_block-lvs sar4_block-pex sar4_block-netgen sar4_block-rules sar4_block-area sar4_block-leaves

sar4_block-test: $(STAMP)
	$(PY) -m pytest -ra tests/test_sar4_block.py

sar4_block-test-long: $(STAMP)
	$(PY) -m pytest -ra --long tests/test_sar4_block.py

# The SAR logic (rtl/sar4.v) placed and routed by OpenROAD-flow-scripts as its own block
# (about 6 min on 2 cores) -> build/sar4_block/orfs/results/ihp-sg13g2/sar4_logic/base/6_final.gds
SAR4_ORFS_WORK := $(CURDIR)/build/sar4_block/orfs
sar4_block-logic: $(STAMP)
	mkdir -p $(SAR4_ORFS_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/cells/sar4_block/orfs/config.mk \
	    WORK_HOME=$(SAR4_ORFS_WORK) SLAB_ROOT=$(CURDIR) NUM_CORES=2
	$(PY) -m slab.signoff.block logic

# the logic joined to sar4_analog: build/sar4_block/top/sar4_top.gds, kit DRC and LVS (about 2 min)
sar4_block-top: $(STAMP)
	$(PY) -m slab.signoff.block top
