#!/usr/bin/env python3
"""Writes the structural Verilog netlist and the flow settings of an FSCL test block.

usage: netlist.py DESCRIPTION OUT_DIR
"""
import sys
import tomllib
from pathlib import Path

KEYS = {
    "": {"design", "stages", "cells", "floorplan"},
    "cells": {"buffer", "bias", "endcap", "fillers"},
    "floorplan": {"utilisation", "rows", "row_sites", "margin"},
}
OPTIONAL = {"rows", "row_sites"}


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
    return {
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


def verilog(block, source):
    stages, buffer = block["stages"], block["buffer"]
    digits = len(str(stages))
    ports = ["A", "A_N", "Y", "Y_N", "IREF"]
    lines = [
        f"// written by block/netlist.py from {source}",
        f"module {block['design']} ({', '.join(ports)});",
        "  input A, A_N, IREF;",
        "  output Y, Y_N;",
    ]
    nodes = [("A", "A_N")] + [(f"n{k:0{digits}}", f"n{k:0{digits}}_n") for k in range(1, stages)] + [("Y", "Y_N")]
    inner = [net for pair in nodes[1:-1] for net in pair]
    for start in range(0, len(inner), 8):
        lines.append(f"  wire {', '.join(inner[start:start + 8])};")
    lines.append("")
    lines.append(f"  {block['bias']} bias (.IREF(IREF));")
    for k in range(1, stages + 1):
        (a, a_n), (y, y_n) = nodes[k - 1], nodes[k]
        lines.append(f"  {buffer} stage{k:0{digits}} (.A({a}), .A_N({a_n}), .Y({y}), .Y_N({y_n}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def settings(block, source):
    row_cells = [block["buffer"], block["bias"], block["endcap"], *block["fillers"]]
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
    print(f"netlist.py: {block['design']}: {block['stages']} stages of {block['buffer']} and one {block['bias']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
