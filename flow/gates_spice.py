#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gates_spice.py   Yosys gate netlist to a SPICE subcircuit
# ----------------------------------------------------------------------------
"""Write a Yosys JSON netlist of kit standard cells as one SPICE subcircuit.

With --style cells each gate is an instance of the kit's own transistor
subcircuit. With --style logic each gate is the XSPICE digital model of the
cell's Liberty function, behind bridges at the subcircuit's pins.
"""

import argparse
import json
import re
import sys


# ----------------------------------------------------------------------------
# Cell functions as XSPICE primitives
# ----------------------------------------------------------------------------

# Each entry lists (primitive, inputs, output); "~" inverts an input and
# names starting with "_" are nets inside the cell.
FUNCTIONS = {
    "sg13g2_inv_1":     [("d_inverter", ["A"], "Y")],
    "sg13g2_buf_1":     [("d_buffer", ["A"], "X")],
    "sg13g2_and2_1":    [("d_and", ["A", "B"], "X")],
    "sg13g2_and3_1":    [("d_and", ["A", "B", "C"], "X")],
    "sg13g2_and4_1":    [("d_and", ["A", "B", "C", "D"], "X")],
    "sg13g2_nand2_1":   [("d_nand", ["A", "B"], "Y")],
    "sg13g2_nand3_1":   [("d_nand", ["A", "B", "C"], "Y")],
    "sg13g2_nand4_1":   [("d_nand", ["A", "B", "C", "D"], "Y")],
    "sg13g2_nand2b_1":  [("d_nand", ["~A_N", "B"], "Y")],
    "sg13g2_nand3b_1":  [("d_nand", ["~A_N", "B", "C"], "Y")],
    "sg13g2_or2_1":     [("d_or", ["A", "B"], "X")],
    "sg13g2_or3_1":     [("d_or", ["A", "B", "C"], "X")],
    "sg13g2_or4_1":     [("d_or", ["A", "B", "C", "D"], "X")],
    "sg13g2_nor2_1":    [("d_nor", ["A", "B"], "Y")],
    "sg13g2_nor3_1":    [("d_nor", ["A", "B", "C"], "Y")],
    "sg13g2_nor4_1":    [("d_nor", ["A", "B", "C", "D"], "Y")],
    "sg13g2_nor2b_1":   [("d_nor", ["A", "~B_N"], "Y")],
    "sg13g2_xor2_1":    [("d_xor", ["A", "B"], "X")],
    "sg13g2_xnor2_1":   [("d_xnor", ["A", "B"], "Y")],
    "sg13g2_a21o_1":    [("d_and", ["A1", "A2"], "_a"), ("d_or", ["_a", "B1"], "X")],
    "sg13g2_a21oi_1":   [("d_and", ["A1", "A2"], "_a"), ("d_nor", ["_a", "B1"], "Y")],
    "sg13g2_a22oi_1":   [("d_and", ["A1", "A2"], "_a"), ("d_and", ["B1", "B2"], "_b"),
                         ("d_nor", ["_a", "_b"], "Y")],
    "sg13g2_a221oi_1":  [("d_and", ["A1", "A2"], "_a"), ("d_and", ["B1", "B2"], "_b"),
                         ("d_nor", ["_a", "_b", "C1"], "Y")],
    "sg13g2_o21ai_1":   [("d_or", ["A1", "A2"], "_a"), ("d_nand", ["_a", "B1"], "Y")],
    "sg13g2_mux2_1":    [("d_and", ["~S", "A0"], "_a"), ("d_and", ["S", "A1"], "_b"),
                         ("d_or", ["_a", "_b"], "X")],
    "sg13g2_dfrbpq_1":  [("d_dff", ["D", "CLK", "null", "~RESET_B"], "Q")],
    "sg13g2_tiehi":     [("d_pullup", [], "L_HI")],
    "sg13g2_tielo":     [("d_pulldown", [], "L_LO")],
}


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def read_pin_orders(path):
    orders = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 2 and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    return orders


def spice_name(label):
    return re.sub(r"[^A-Za-z0-9_]", "_", label.lstrip("\\$")).strip("_")


def net_names(module):
    names = {}
    for name, net in sorted(module["netnames"].items(),
                            key=lambda item: (item[1].get("hide_name", 0), item[0])):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            names[bit] = name if len(bits) == 1 else f"{name}[{index}]"
    return names


def read_netlist(netlist, top, ports):
    """Gates as (cell type, {pin: node}) and the port pins in order, with
    their directions."""
    module = netlist["modules"].get(top)
    if module is None:
        raise ValueError(f"no module {top} in the netlist")
    names = net_names(module)

    port_bits = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            key = name if len(bits) == 1 else f"{name}[{index}]"
            port_bits[key] = (bit, port["direction"])
    sources = [port.partition("=")[0] for port in ports]
    missing = [source for source in sources if source not in port_bits]
    if missing:
        raise ValueError(f"ports not in the netlist: {' '.join(missing)}")
    unlisted = set(port_bits) - set(sources)
    if unlisted:
        raise ValueError(f"netlist ports not listed: {' '.join(sorted(unlisted))}")

    pins = []
    pin_of = {}
    for port in ports:
        source, _, pin = port.partition("=")
        bit, direction = port_bits[source]
        if bit in pin_of:
            raise ValueError(f"{source} shares a net with another port; insert a buffer")
        pin = pin or spice_name(source)
        pin_of[bit] = pin
        pins.append((pin, direction))

    def node(bit):
        if isinstance(bit, str):
            raise ValueError(f"constant {bit} on a cell pin; map ties to cells")
        return pin_of.get(bit) or "n_" + spice_name(names.get(bit, f"bit{bit}"))

    gates = []
    for name, cell in sorted(module["cells"].items()):
        connections = {}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1:
                raise ValueError(f"pin {pin} of {name} is a bus")
            connections[pin] = node(bits[0])
        gates.append((cell["type"], connections))
    return gates, pins


# ----------------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------------

def cell_lines(gates, orders, supply, ground):
    lines = []
    for index, (cell_type, connections) in enumerate(gates, start=1):
        order = orders.get(cell_type)
        if order is None:
            raise ValueError(f"cell {cell_type} is not in the kit netlist")
        extra = set(connections) - set(order)
        if extra:
            raise ValueError(f"{cell_type} has no pin {' '.join(sorted(extra))}")
        nodes = []
        for pin in order:
            if pin == "VDD":
                nodes.append(supply)
            elif pin == "VSS":
                nodes.append(ground)
            elif pin in connections:
                nodes.append(connections[pin])
            else:
                raise ValueError(f"pin {pin} of gate {index} ({cell_type}) is open")
        lines.append(f"X{index} {' '.join(nodes)} {cell_type}")
    return lines


def model_name(cell_type, primitive, last, drives_pin):
    """Only a cell's output primitive carries the cell's delay, and a cell
    that drives a pin has a model of its own, since the pin's bridge adds
    its ramp to the delay."""
    if not last:
        return f"{primitive}_inner"
    cell = cell_type.removeprefix("sg13g2_")
    return f"{cell}_pin" if drives_pin else f"{cell}_cell"


def logic_lines(gates, pins, orders, reset_skew=False):
    """Gates as XSPICE primitives; nets are digital inside, so each pin of
    the subcircuit goes through a bridge. With reset_skew each flop takes
    its reset through a buffer of its own delay."""
    pin_names = {pin for pin, _ in pins}

    def digital(node):
        return node.lower() + "_d" if node in pin_names else node

    lines = []
    skew_lines = []
    used = set()
    flops = 0
    for index, (cell_type, connections) in enumerate(gates, start=1):
        if cell_type not in FUNCTIONS:
            raise ValueError(f"cell {cell_type} has no logic function here")
        order = orders.get(cell_type, [])
        expected = set(order) - {"VDD", "VSS"}
        if expected != set(connections):
            raise ValueError(f"gate {index} ({cell_type}) pins differ from the kit cell")
        parts = FUNCTIONS[cell_type]
        for part, (primitive, inputs, output) in enumerate(parts):
            def resolve(pin):
                invert = pin.startswith("~")
                pin = pin.lstrip("~")
                if pin == "null":
                    return "null"
                net = f"g{index}{pin}" if pin.startswith("_") else digital(connections[pin])
                return ("~" if invert else "") + net
            nodes = [resolve(pin) for pin in inputs]
            out = resolve(output)
            last = part == len(parts) - 1
            model = model_name(cell_type, primitive, last, connections.get(output) in pin_names)
            used.add(model)
            name = f"A{index}_{part}"
            if primitive == "d_dff":
                if reset_skew:
                    skew_lines.append(f"A{index}_skew {nodes[3]} g{index}_reset reset_skew_{flops}")
                    nodes[3] = f"g{index}_reset"
                    flops += 1
                lines.append(f"{name} {' '.join(nodes)} {out} null {model}")
            elif primitive in ("d_pullup", "d_pulldown"):
                lines.append(f"{name} {out} {model}")
            elif primitive in ("d_inverter", "d_buffer"):
                lines.append(f"{name} {nodes[0]} {out} {model}")
            else:
                lines.append(f"{name} [{' '.join(nodes)}] {out} {model}")

    inputs = [pin for pin, direction in pins if direction == "input"]
    outputs = [pin for pin, direction in pins if direction == "output"]
    bridges = [
        f"ASENSE [{' '.join(inputs)}] [{' '.join(digital(pin) for pin in inputs)}] gate_sense",
        f"ADRIVE [{' '.join(digital(pin) for pin in outputs)}] [{' '.join(outputs)}] gate_drive",
    ]
    if reset_skew:
        skew_lines += skew_models(flops)
    return bridges, lines, skew_lines, sorted(used)


def skew_models(flops):
    """Flop k is late by skew when bit k of its number, counted in steps of
    stride, differs from flip. Over strides 1, 2, 4 and so on and both
    values of flip, every flop is late against every other flop once."""
    lines = []
    for flop in range(flops):
        bit = f"(floor({flop}/stride) - 2*floor({flop}/(2*stride)))"
        delay = f"{{1p + skew*abs({bit} - flip)}}"
        lines.append(f".model reset_skew_{flop} d_buffer rise_delay={delay} fall_delay={delay}")
    return lines


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("cells", help="the kit's standard-cell SPICE netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True,
                        help="port bits in order, as name or name[i]=PIN")
    parser.add_argument("--style", choices=("cells", "logic"), default="cells")
    parser.add_argument("--models", default="",
                        help="with --style logic: file of .model lines to copy in")
    parser.add_argument("--supply", default="VDD")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--title", required=True,
                        help="banner line: file name and a short description")
    parser.add_argument("--note", default="", help="comment put under the banner")
    parser.add_argument("--name", default="", help="subcircuit name, the top module's by default")
    parser.add_argument("--reset-skew", action="store_true",
                        help="with --style logic: each flop's reset through its own delay, "
                             "set by the parameters stride, flip and skew, for tests only")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            netlist = json.load(handle)
        orders = read_pin_orders(args.cells)
        gates, pins = read_netlist(netlist, args.top, args.ports.split())
        name = args.name or args.top
        header = f".subckt {name} {' '.join(pin for pin, _ in pins)} {args.supply} {args.ground}"
        if args.reset_skew:
            if args.style != "logic":
                raise ValueError("--reset-skew needs --style logic")
            header += " stride=1 flip=0 skew=0"
        if args.style == "cells":
            body = ["* Gates"] + cell_lines(gates, orders, args.supply, args.ground)
        else:
            bridges, gate_lines, skew_lines, used = logic_lines(gates, pins, orders,
                                                                 args.reset_skew)
            with open(args.models) as handle:
                models = [line.rstrip("\n") for line in handle]
            declared = {line.split()[1] for line in models
                        if line.lower().startswith(".model")}
            absent = [model for model in used + ["gate_sense", "gate_drive"]
                      if model not in declared]
            if absent:
                raise ValueError(f"{args.models} lacks {' '.join(absent)}")
            body = ["* Pins"] + bridges + ["", "* Gates"] + gate_lines + [""] + models
            if skew_lines:
                body += ["", "* Reset skew"] + skew_lines
    except (OSError, ValueError, json.JSONDecodeError) as error:
        print(f"gates_spice: {error}", file=sys.stderr)
        return 1

    rule = "* " + "=" * 76
    print(rule)
    print(f"* {args.title}")
    print(rule)
    if args.note:
        print(f"* {args.note}")
    print()
    print(header)
    print("\n".join(body))
    print(f".ends {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
