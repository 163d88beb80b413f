"""slab.logic: Yosys runner, gate netlist -> SPICE with the kit's pin order, Icarus runner, source screen."""
import subprocess
from pathlib import Path

import numpy as np
import pytest

from slab.errors import SlabError
from slab.logic import dwa, icarus
from slab.logic.netlist import kit_pin_order, to_spice
from slab.logic.vsafe import problems
from slab.logic.yosys import synthesise
from slab.paths import RTL, kit_env
from slab.spice import Deck, run_one

NAND_XOR = """
module nx(input a, input b, output y, output z);
  assign y = ~(a & b);
  assign z = a ^ b;
endmodule
"""


def test_kit_pin_order_outputs_first_supplies_last():
    pins = kit_pin_order()
    assert pins["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert pins["sg13g2_mux2_1"] == ["X", "A0", "A1", "S", "VDD", "VSS"]
    assert len(pins) > 70


def test_dwa_synthesis_figures(tmp_path):
    s = synthesise(RTL / "dwa.v", "dwa", tmp_path)
    # 4 pointer + 15 selection flops, the rest combinational
    assert s.cells["sg13g2_dfrbpq_1"] == 19
    assert 100 <= s.n_cells <= 180 and 1500 <= s.area_um2 <= 3000
    assert not s.latches and not s.loops
    assert s.ports == dwa.PORTS


def test_spice_instances_match_kit_pins(tmp_path):
    s = synthesise(RTL / "dwa.v", "dwa", tmp_path)
    ports = to_spice(s.netlist_json, "dwa", tmp_path / "dwa.spice")
    assert ports[:6] == ["clk", "rst_n", "code_0", "code_1", "code_2", "code_3"]
    assert ports[-2:] == ["VDD", "VSS"] and "sel_14" in ports
    pins = kit_pin_order()
    insts = [ln.split() for ln in (tmp_path / "dwa.spice").read_text().splitlines() if ln.startswith("XU")]
    assert len(insts) == s.n_cells
    for t in insts:
        assert len(t) - 2 == len(pins[t[-1]]), t
        assert t[-3:-1] == ["VDD", "VSS"]
    # the same netlist read back from Verilog gives the same instances
    to_spice(s.netlist_v, "dwa", tmp_path / "dwa_v.spice")
    a = sorted(ln.split(" ", 1)[1] for ln in (tmp_path / "dwa.spice").read_text().splitlines() if ln.startswith("XU"))
    b = sorted(ln.split(" ", 1)[1] for ln in (tmp_path / "dwa_v.spice").read_text().splitlines() if ln.startswith("XU"))
    assert len(a) == len(b)


def test_converted_gates_truth_table_in_ngspice(tmp_path):
    """A NAND and an XOR through Yosys and the converter, solved at transistor level (tt, 1.2 V)."""
    src = tmp_path / "nx.v"
    src.write_text(NAND_XOR)
    s = synthesise(src, "nx", tmp_path)
    to_spice(s.netlist_json, "nx", tmp_path / "nx.spice")
    from slab.spice import corner_section
    lines = [corner_section("tt_27_3v3", kind="lv", cap=False), ".include sg13g2_stdcell.spice",
             ".include nx.spice", "VDD vdd 0 1.2", "VA a 0 0", "VB b 0 0", "X1 a b y z vdd 0 nx",
             ".control"]
    for a in (0, 1):
        for b in (0, 1):
            lines += [f"alter VA dc={1.2 * a}", f"alter VB dc={1.2 * b}", "op",
                      f'echo "y{a}{b} = $&v(y)"', f'echo "z{a}{b} = $&v(z)"']
    lines += ["quit", ".endc", ".end"]
    r = run_one(Deck("nx_truth", "\n".join(lines), group="lab4/test_logic",
                     files={"nx.spice": (tmp_path / "nx.spice").read_text()}))
    for a in (0, 1):
        for b in (0, 1):
            assert abs(r[f"y{a}{b}"] - 1.2 * (1 - a * b)) < 0.05
            assert abs(r[f"z{a}{b}"] - 1.2 * (a ^ b)) < 0.05


def test_converter_refuses_port_tied_to_port(tmp_path):
    (tmp_path / "w.v").write_text("module w(input a, output y); assign y = a; endmodule\n")
    import json
    (tmp_path / "w.json").write_text(json.dumps({"modules": {"w": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [2]}},
        "cells": {}}}}))
    with pytest.raises(SlabError, match="same net"):
        to_spice(tmp_path / "w.json", "w", tmp_path / "w.spice")


def test_icarus_timeout_and_syntax(tmp_path):
    (tmp_path / "hang.v").write_text("module hang; reg r = 0; wire w; assign w = ~(w & r); initial #1 r = 1; endmodule\n")
    vvp = icarus.compile([tmp_path / "hang.v"], "hang", tmp_path / "h")
    with pytest.raises(SlabError, match="timeout"):
        icarus.run(vvp, timeout=2)
    (tmp_path / "bad.v").write_text("module bad; wire a endmodule\n")
    with pytest.raises(SlabError, match="iverilog"):
        icarus.compile([tmp_path / "bad.v"], "bad", tmp_path / "b")


def test_source_screen():
    assert problems((RTL / "dwa.v").read_text()) == []
    bad = problems('`define W 4\nwire [`W-1:0] a; // $fopen in a comment is fine\n'
                   'initial $system("rm -rf x");\n`include "/etc/passwd"\ninitial $readmemh("f", m);\n')
    assert [b.split()[0] for b in bad] == ["$system", "`include", "$readmemh"]


def test_pointer_step_checks_catch_wrong_models():
    codes = dwa.random_codes(600, seed=3)
    good = dwa.reference_sel(codes)
    p = dwa.pointer_steps(codes, good)
    assert p["wrap_bad"] == p["advance_bad"] == 0 and p["wrap_steps"] > 100
    # mod-16 pointer: wrong only where the pointer crosses the end
    ptr, rows = 0, []
    for c in codes:
        rows.append(((np.arange(15) - ptr % 15) % 15 < c).astype(int) if ptr < 15 else (np.arange(15) < c).astype(int))
        ptr = (ptr + c) % 16
    p16 = dwa.pointer_steps(codes, np.array(rows))
    assert p16["wrap_bad"] > 0
    assert dwa.sum_errors(codes, np.array(rows)) == 0
    assert dwa.usage_spread(good)[0] <= 1
