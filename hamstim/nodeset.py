"""Starting points for whole-circuit operating points, as .nodeset lines.

An operating point of the whole circuit reached from nothing needs gmin stepping (5 to 8 s, and at some mismatch
samples it fails), while one started from a nodeset of every node close to the answer converges in about 20
Newton iterations. A nodeset of only some nodes is worse than none, so every guess here covers every node: a
previous solution of the same session, with the nodes that a change of code or condition moves taken from the
typical operating points of benches/typical_op.csv.
"""

import math
import re

from hamstim import trim

TRIM_VDD = 3.3
TRIM_TEMP = 27.0

# level shifters and their top-level outputs, by input pin
SHIFTERS = {f"amp{bit}": (f"xla{bit}", f"a{bit}") for bit in range(6)}
SHIFTERS.update({f"trim{bit}": (f"xlt{bit}", f"t{bit}") for bit in range(6)})
SHIFTERS.update({"cath": ("xlc", "ch"), "anod": ("xln", "ah"), "short": ("xls", "sh")})

# schematic names (xtrim.unit4) or the extracted core's flat ones (xtrim_unit4)
TRIM_UNIT = re.compile(r"^xdut\.xcore\.xtrim[._](unit|casc)(\d)$")
TRIM_SIGN = re.compile(r"^xdut\.xcore\.xtrim[._](mag|diode|pin|pout)$")


class TableError(ValueError):
    pass


def key(code, vdd, temp):
    return f"code={code} vdd={vdd:g} temp={temp:g}"


def parse_key(text):
    match = re.fullmatch(r"code=(-?\d+) vdd=([0-9.]+) temp=(-?[0-9.]+)", text.strip())
    if not match:
        raise TableError(f"column {text!r} is not 'code=N vdd=V temp=T'")
    return int(match.group(1)), float(match.group(2)), float(match.group(3))


def read_table(text):
    """{(code, vdd, temp): {node: volts}} from the typical table; comment lines start with '#'."""
    rows = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if len(rows) < 2:
        raise TableError("the typical table has no rows")
    head = rows[0].split(",")
    if head[0] != "node" or len(head) < 2:
        raise TableError(f"the typical table starts with {rows[0]!r}, not a 'node' column and solutions")
    columns = [parse_key(text) for text in head[1:]]
    solutions = {column: {} for column in columns}
    for number, row in enumerate(rows[1:], 2):
        fields = row.split(",")
        if len(fields) != len(head):
            raise TableError(f"row {number} has {len(fields)} fields, not {len(head)}")
        for column, field in zip(columns, fields[1:]):
            value = float(field)
            if not math.isfinite(value):
                raise TableError(f"row {number}: {field!r} is no voltage")
            solutions[column][fields[0]] = value
    return solutions


def write_table(solutions, comment):
    columns = sorted(solutions)
    nodes = sorted(solutions[columns[0]])
    lines = [f"# {line}" for line in comment.splitlines()]
    lines.append(",".join(["node"] + [key(*column) for column in columns]))
    for node in nodes:
        lines.append(",".join([node] + [f"{solutions[column][node]:.6g}" for column in columns]))
    return "\n".join(lines) + "\n"


def deck_lines(nodes):
    return "".join(f".nodeset v({node})={volts:.6g}\n" for node, volts in sorted(nodes.items()))


def logic(nodes, inputs, vdda, vddd):
    """Set every level shifter's nodes to the rails its input bit selects; inputs maps pin name to 0 or 1."""
    result = dict(nodes)
    result["vddd"] = vddd
    for pin, bit in inputs.items():
        cell, out = SHIFTERS[pin]
        result[f"s_{pin}"] = result[pin] = bit * vddd
        result[f"xdut.{cell}.inb"] = (1 - bit) * vddd
        result[f"xdut.{cell}.set"] = result[f"xdut.{out}"] = bit * vdda
        result[f"xdut.{cell}.setb"] = result[f"xdut.{out}b"] = (1 - bit) * vdda
    return result


def trim_inputs(code):
    return dict(zip([f"trim{bit}" for bit in range(5, -1, -1)], trim.bits(code)))


def trim_state(node, code):
    """What a trim-array node depends on at a code, or None for a node that the code hardly moves."""
    bits = trim.bits(code)
    unit = TRIM_UNIT.match(node)
    if unit:
        on = bits[5 - int(unit.group(2))]
        return ("on", code < 0) if on else ("off",)
    if TRIM_SIGN.match(node):
        return (code < 0, code != 0)
    return None


class Typical:
    """Typical operating points (tt, no mismatch) at code 0 over a grid of supply and temperature, and at the
    trim condition with every magnitude bit on, of either sign."""

    def __init__(self, solutions):
        self.solutions = solutions
        self.nodes = set(solutions[next(iter(solutions))])
        for column, nodes in solutions.items():
            if set(nodes) != self.nodes:
                raise TableError(f"column {key(*column)} has other nodes than the first")
        self.vdds = sorted({vdd for code, vdd, temp in solutions if code == 0})
        self.temps = sorted({temp for code, vdd, temp in solutions if code == 0})
        missing = [key(0, vdd, temp) for vdd in self.vdds for temp in self.temps if (0, vdd, temp) not in solutions]
        missing += [key(code, TRIM_VDD, TRIM_TEMP) for code in (0, trim.FULL, -trim.FULL)
                    if (code, TRIM_VDD, TRIM_TEMP) not in solutions]
        if missing or len(self.vdds) < 2 or len(self.temps) < 2:
            raise TableError(f"the typical table lacks {', '.join(missing) or 'a grid of two supplies and two temperatures'}")

    def at(self, vdd, temp):
        """Code-0 solution at any supply and temperature, bilinear on the grid and linear beyond it."""
        def bracket(grid, value):
            low = max([index for index, point in enumerate(grid[:-1]) if point <= value] or [0])
            return grid[low], grid[low + 1]

        v0, v1 = bracket(self.vdds, vdd)
        t0, t1 = bracket(self.temps, temp)
        a, b = (vdd - v0) / (v1 - v0), (temp - t0) / (t1 - t0)
        corners = [(v0, t0, (1 - a) * (1 - b)), (v1, t0, a * (1 - b)), (v0, t1, (1 - a) * b), (v1, t1, a * b)]
        return {node: sum(weight * self.solutions[(0, v, t)][node] for v, t, weight in corners) for node in self.nodes}

    def template(self, node, state):
        for code in (0, trim.FULL, -trim.FULL):
            if trim_state(node, code) == state:
                return self.solutions[(code, TRIM_VDD, TRIM_TEMP)][node]
        raise TableError(f"no typical solution holds {node} in state {state}")

    def start(self, vdd, temp, inputs, vddd):
        return logic(self.at(vdd, temp), inputs, vdd, vddd)

    def recode(self, nodes, old, new, vdd, temp, vddd):
        """A solution at trim code old, moved to code new: logic levels, and trim-array nodes whose state changed,
        from the typical solution in that state, moved to the condition by the typical change at code 0."""
        result = logic(nodes, trim_inputs(new), vdd, vddd)
        here, there = self.at(TRIM_VDD, TRIM_TEMP), self.at(vdd, temp)
        for node in nodes:
            state = trim_state(node, new)
            if node in self.nodes and state is not None and state != trim_state(node, old):
                result[node] = self.template(node, state) + there[node] - here[node]
        return result

    def move(self, nodes, old, new):
        """A solution at condition old (vdd, temp) moved to new by the typical change between the two."""
        before, after = self.at(*old), self.at(*new)
        return {node: volts + after[node] - before[node] if node in after else volts
                for node, volts in nodes.items()}
