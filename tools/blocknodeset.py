"""Starting points for a block bench of the whole circuit, from a sign-off bench's nodesets.

The whole circuit's operating point from nothing fails every homotopy at some corners and crossings (the polarity
bench at ff, 3.0 V, 70 C, and by chance at tt). This writes a bench's nodesets (benches/pulse.nodeset, whose first
state is the idle one of the block benches) as plain values at the corner header's vdd and vddd, with the
extracted core's flat node names turned into the schematic core's: ngspice only warns of a plain nodeset on a
node that the block bench lacks.
Nodes that a voltage source of the deck holds against ground get none, since a nodeset there fights the source:
python3 tools/blocknodeset.py corner.spice benches/pulse.nodeset deck.sp > nodeset.spice
"""

import re
import sys
from pathlib import Path

TERM = re.compile(r"^[-+*/(). 0-9e_a-z]+$")


def params(header):
    return {name: float(value) for name, value in re.findall(r"^\.param (\w+)=([-0-9.e+]+)", header, re.M)}


def main(argv):
    header, nodesets, deck = (Path(arg).read_text() for arg in argv[1:4])
    held = {node.lower() for node in re.findall(r"^v\w*\s+(\S+)\s+0\s", deck, re.M | re.I)}
    values = params(header)
    # the nodesets' own offsets, such as nodeset_dv={vdd - 3.3}
    scope = {name: values[param] - float(offset) for name, param, offset
             in re.findall(r"^\.param (nodeset_\w+)=\{(\w+) - ([-0-9.e+]+)\}", nodesets, re.M)}
    for node, expression in re.findall(r"^\.nodeset v\(([^)]+)\)=\{(.*)\}\s*$", nodesets, re.M):
        if not TERM.match(expression):
            sys.exit(f"unexpected nodeset expression for {node}")
        node = re.sub(r"^xdut\.xcore\.(xamp|xtrim)_", r"xdut.xcore.\1.", node)
        if node in held:
            continue
        print(f".nodeset v({node})={eval(expression, {'__builtins__': {}}, scope):.6g}")


if __name__ == "__main__":
    main(sys.argv)
