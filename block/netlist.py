#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# netlist.py   structural netlist of the routed block
# ------------------------------------------------------------------------------
"""Writes the gate-level Verilog of asterpad_block to standard output.

The flow reads it in place of synthesis (SYNTH_NETLIST_FILES), because the
library has no logic gate yet. OpenROAD's Verilog reader takes no generate
loops, so the netlist is written flat.
"""

import sys

CHAINS       = 8
CHAIN_LENGTH = 10
BRANCHES     = 4
LEAVES       = 4
TIES         = 4
SHIFT_BITS   = 8


def instance(cell, name, pins):
    connections = ", ".join(f".{pin}({net})" for pin, net in pins)
    return f"  {cell} {name} ({connections});"


def netlist():
    wires = []
    body = []

    # Inverter chains
    for chain in range(CHAINS):
        source = f"chain_in[{chain}]"
        for stage in range(CHAIN_LENGTH):
            if stage == CHAIN_LENGTH - 1:
                target = f"chain_out[{chain}]"
            else:
                target = f"chain_{chain}_{stage}"
                wires.append(target)
            body.append(instance("asterpad__inv_1", f"chain_{chain}_stage_{stage}",
                                 [("A", source), ("Y", target)]))
            source = target

    # Buffer fan-out tree
    wires.append("tree_trunk")
    body.append(instance("asterpad__buf_2", "tree_root", [("A", "tree_in"), ("X", "tree_trunk")]))
    for branch in range(BRANCHES):
        wires.append(f"tree_branch_{branch}")
        body.append(instance("asterpad__buf_2", f"tree_branch_{branch}",
                             [("A", "tree_trunk"), ("X", f"tree_branch_{branch}")]))
        for leaf in range(LEAVES):
            body.append(instance("asterpad__inv_1", f"tree_leaf_{branch}_{leaf}",
                                 [("A", f"tree_branch_{branch}"),
                                  ("Y", f"tree_out[{branch * LEAVES + leaf}]")]))

    # Tie cells driving used inputs
    for tie in range(TIES):
        wires += [f"tie_high_{tie}", f"tie_low_{tie}"]
        body.append(instance("asterpad__tie_1", f"tie_{tie}",
                             [("HI", f"tie_high_{tie}"), ("LO", f"tie_low_{tie}")]))
        body.append(instance("asterpad__inv_1", f"tie_inverter_{tie}",
                             [("A", f"tie_high_{tie}"), ("Y", f"tie_out[{2 * tie}]")]))
        body.append(instance("asterpad__buf_2", f"tie_buffer_{tie}",
                             [("A", f"tie_low_{tie}"), ("X", f"tie_out[{2 * tie + 1}]")]))

    # Shift register, clocked through the flow's clock tree
    for bit in range(SHIFT_BITS):
        source = "shift_in" if bit == 0 else f"shift_{bit - 1}"
        target = "shift_out" if bit == SHIFT_BITS - 1 else f"shift_{bit}"
        if bit < SHIFT_BITS - 1:
            wires.append(target)
        body.append(instance("asterpad__dff_1", f"shift_bit_{bit}",
                             [("CLK", "clk"), ("D", source), ("Q", target)]))

    lines = [
        "// Written by block/netlist.py; do not edit.",
        "module asterpad_block (clk, chain_in, tree_in, shift_in, chain_out, tree_out, tie_out, shift_out);",
        "  input  clk;",
        f"  input  [{CHAINS - 1}:0] chain_in;",
        "  input  tree_in;",
        "  input  shift_in;",
        f"  output [{CHAINS - 1}:0] chain_out;",
        f"  output [{BRANCHES * LEAVES - 1}:0] tree_out;",
        f"  output [{2 * TIES - 1}:0] tie_out;",
        "  output shift_out;",
        "",
    ]
    lines += [f"  wire {wire};" for wire in wires]
    lines += [""] + body + ["endmodule"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(netlist())
