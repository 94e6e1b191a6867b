#!/usr/bin/env python3
"""Writes the structural Verilog netlist and the flow settings of an FSCL test block.

usage: netlist.py DESCRIPTION OUT_DIR
"""
import re
import sys
import tomllib
from pathlib import Path

KEYS = {
    "": {"design", "stages", "cells", "floorplan", "logic"},
    "cells": {"buffer", "bias", "endcap", "fillers"},
    "floorplan": {"utilisation", "rows", "row_sites", "margin"},
}
OPTIONAL = {"rows", "row_sites", "logic"}
LOGIC_KEYS = {"name", "cell", "inputs", "output"}
# each row cell has its own folder, with its symbol
CELLS = Path(__file__).resolve().parent.parent / "cells"


class BadDescription(Exception):
    pass


def number(table, key, low, integer=False):
    value = table[key]
    kinds = (int,) if integer else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds) or value < low:
        kind = "an integer" if integer else "a number"
        raise BadDescription(f"{key} must be {kind} of at least {low}, not {value!r}")
    return value


def word(value, what):
    if not isinstance(value, str) or not value.isidentifier():
        raise BadDescription(f"{what} must be a plain name, not {value!r}")
    return value


def read(path):
    try:
        description = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise BadDescription(f"cannot read it ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise BadDescription(str(error))

    for section, allowed in KEYS.items():
        table = description.get(section) if section else description
        where = f" in [{section}]" if section else ""
        if not isinstance(table, dict):
            raise BadDescription(f"no table [{section}]")
        if unknown := sorted(set(table) - allowed):
            raise BadDescription(f"unknown key {', '.join(unknown)}{where}")
        if missing := sorted(allowed - OPTIONAL - set(table)):
            raise BadDescription(f"missing key {', '.join(missing)}{where}")

    cells, floorplan = description["cells"], description["floorplan"]
    if ("rows" in floorplan) == ("row_sites" in floorplan):
        raise BadDescription("[floorplan] must give exactly one of rows and row_sites")
    shape = "rows" if "rows" in floorplan else "row_sites"
    fillers = cells["fillers"]
    if not isinstance(fillers, list) or not fillers:
        raise BadDescription("fillers must be a list of cell names")
    block = {
        "design": word(description["design"], "design"),
        "stages": number(description, "stages", 1, integer=True),
        "buffer": word(cells["buffer"], "buffer"),
        "bias": word(cells["bias"], "bias"),
        "endcap": word(cells["endcap"], "endcap"),
        "fillers": [word(one, "each filler") for one in fillers],
        "utilisation": number(floorplan, "utilisation", 1),
        "shape": shape,
        "shape_value": number(floorplan, shape, 1, integer=True),
        "margin": number(floorplan, "margin", 0),
    }
    block["logic"] = logic(description.get("logic", []), block["stages"])
    return block


def chain_nodes(stages):
    """Net pair of every node of the chain, the block input first."""
    digits = len(str(stages))
    inner = [(f"n{k:0{digits}}", f"n{k:0{digits}}_n") for k in range(1, stages)]
    return [("A", "A_N"), *inner, ("Y", "Y_N")]


def stage_name(k, stages):
    return f"stage{k:0{len(str(stages))}}"


def pairs_of_symbol(cell):
    """Differential input pairs and output pairs of a row cell, read from its symbol."""
    path = CELLS / cell / f"{cell}.sym"
    try:
        text = path.read_text()
    except OSError:
        raise BadDescription(f"{cell} is not a row cell, there is no symbol cells/{cell}/{cell}.sym")
    pins = dict(re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}", text, flags=re.M))
    inputs = [pin for pin, way in pins.items() if way == "in" and pins.get(pin + "_N") == "in"]
    outputs = [pin for pin, way in pins.items() if way == "out" and pins.get(pin + "_N") == "out"]
    return inputs, outputs


def logic(entries, stages):
    """Logic cells on the chain, each input a chain node or the output of a logic cell above it."""
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise BadDescription("logic must be an array of tables [[logic]]")
    nodes = chain_nodes(stages)
    taken = {"bias", "IREF", *(net for pair in nodes for net in pair)}
    taken |= {stage_name(k, stages) for k in range(1, stages + 1)}
    outputs = {}
    cells = []
    for k, entry in enumerate(entries, 1):
        where = f" in [[logic]] {k}"
        if unknown := sorted(set(entry) - LOGIC_KEYS):
            raise BadDescription(f"unknown key {', '.join(unknown)}{where}")
        if missing := sorted(LOGIC_KEYS - set(entry)):
            raise BadDescription(f"missing key {', '.join(missing)}{where}")
        name = word(entry["name"], f"name{where}")
        cell = word(entry["cell"], f"cell of {name}")
        output = word(entry["output"], f"output of {name}")
        for new in (name, output, output + "_N"):
            if new in taken:
                raise BadDescription(f"{name}: {new} is already a name in the block")
            taken.add(new)

        pins, pairs_out = pairs_of_symbol(cell)
        if not pins or len(pairs_out) != 1:
            raise BadDescription(f"{name}: {cell} is not a logic cell, which needs differential input pairs"
                                 f" and one differential output pair")
        inputs = entry["inputs"]
        if not isinstance(inputs, list) or len(inputs) != len(pins):
            raise BadDescription(f"{name}: {cell} takes {len(pins)} input pairs ({' '.join(pins)}),"
                                 f" not {inputs!r}")
        connections = []
        for pin, node in zip(pins, inputs):
            if isinstance(node, int) and not isinstance(node, bool) and 0 <= node <= stages:
                net, net_n = nodes[node]
            elif isinstance(node, str) and node in outputs:
                net, net_n = outputs[node]
            else:
                raise BadDescription(f"{name}: input {node!r} is no chain node (0 to {stages})"
                                     f" and no logic cell above it")
            connections += [(pin, net), (pin + "_N", net_n)]
        outputs[name] = (output, output + "_N")
        connections += [(pairs_out[0], output), (pairs_out[0] + "_N", output + "_N")]
        cells.append({"name": name, "cell": cell, "ports": outputs[name], "connections": connections})
    return cells


def verilog(block, source):
    stages, buffer = block["stages"], block["buffer"]
    nodes = chain_nodes(stages)
    outputs = ["Y", "Y_N", *(port for cell in block["logic"] for port in cell["ports"])]
    lines = [
        f"// written by block/netlist.py from {source}",
        f"module {block['design']} ({', '.join(['A', 'A_N', *outputs, 'IREF'])});",
        "  input A, A_N, IREF;",
        f"  output {', '.join(outputs)};",
    ]
    inner = [net for pair in nodes[1:-1] for net in pair]
    for start in range(0, len(inner), 8):
        lines.append(f"  wire {', '.join(inner[start:start + 8])};")
    lines.append("")
    lines.append(f"  {block['bias']} bias (.IREF(IREF));")
    for k in range(1, stages + 1):
        (a, a_n), (y, y_n) = nodes[k - 1], nodes[k]
        lines.append(f"  {buffer} {stage_name(k, stages)} (.A({a}), .A_N({a_n}), .Y({y}), .Y_N({y_n}));")
    for cell in block["logic"]:
        pins = ", ".join(f".{pin}({net})" for pin, net in cell["connections"])
        lines.append(f"  {cell['cell']} {cell['name']} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def settings(block, source):
    logic_cells = [cell["cell"] for cell in block["logic"]]
    row_cells = [block["buffer"], block["bias"], *logic_cells, block["endcap"], *block["fillers"]]
    lines = [
        f"# written by block/netlist.py from {source}",
        f"set design {block['design']}",
        f"set endcap {block['endcap']}",
        f"set fillers {{{' '.join(block['fillers'])}}}",
        f"set row_cells {{{' '.join(dict.fromkeys(row_cells))}}}",
        f"set utilisation {block['utilisation']}",
        f"set {block['shape']} {block['shape_value']}",
        f"set margin {block['margin']}",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, out = argv[1], Path(argv[2])
    try:
        block = read(source)
    except BadDescription as problem:
        print(f"netlist.py: {source}: {problem}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{block['design']}.v").write_text(verilog(block, source))
    (out / "settings.tcl").write_text(settings(block, source))
    logic_cells = "".join(f", {cell['name']} ({cell['cell']})" for cell in block["logic"])
    print(f"netlist.py: {block['design']}: {block['stages']} stages of {block['buffer']}, one {block['bias']}{logic_cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
