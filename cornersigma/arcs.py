"""Timing arcs of combinational cells, derived from the Liberty function by truth table."""

import itertools
import json
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import kit as kit_files

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"

EDGES = {
    POSITIVE: {"rise": "rise", "fall": "fall"},
    NEGATIVE: {"rise": "fall", "fall": "rise"},
}


class ArcError(RuntimeError):
    pass


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None


@dataclass
class Arc:
    output: str
    related_pin: str
    timing_sense: str
    side_states: list[dict[str, int]]
    whens: list[str]
    output_edges: dict[str, str]

    def to_json(self):
        return asdict(self)


@dataclass
class CellArcs:
    cell: str
    pins: list[Pin]
    arcs: list[Arc] = field(default_factory=list)

    @property
    def inputs(self):
        return [pin.name for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins if pin.direction == "output"]

    def to_json(self):
        return {
            "cell": self.cell,
            "pins": [asdict(pin) for pin in self.pins],
            "arcs": [arc.to_json() for arc in self.arcs],
        }

    @classmethod
    def from_json(cls, data):
        return cls(
            cell=data["cell"],
            pins=[Pin(**pin) for pin in data["pins"]],
            arcs=[Arc(**arc) for arc in data["arcs"]],
        )


# Function parser
#
# Liberty precedence, tightest first: NOT ('!' prefix, "'" postfix), XOR, AND, OR.
# AND may also be written as plain juxtaposition, with or without a space.

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\].]*)|([0-9]+)|([!'&*|+^()]))")


def _tokens(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None:
            raise ArcError(f"function '{text}': unexpected character at '{text[position:]}'")
        name, number, operator = match.groups()
        if name is not None:
            tokens.append(("pin", name))
        elif number is not None:
            if number not in ("0", "1"):
                raise ArcError(f"function '{text}': constant {number} is not 0 or 1")
            tokens.append(("const", int(number)))
        else:
            tokens.append(("op", operator))
        position = match.end()
    return tokens


class _Parser:
    def __init__(self, text, inputs):
        self.text = text
        self.inputs = set(inputs)
        self.tokens = _tokens(text)
        self.index = 0

    def fail(self, reason):
        raise ArcError(f"function '{self.text}': {reason}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, *operators):
        token = self.peek()
        if token is not None and token[0] == "op" and token[1] in operators:
            self.index += 1
            return token[1]
        return None

    def parse(self):
        if not self.tokens:
            self.fail("empty")
        expression = self.parse_or()
        if self.peek() is not None:
            self.fail(f"unexpected '{self.peek()[1]}'")
        return expression

    def parse_or(self):
        expression = self.parse_and()
        while self.take("|", "+"):
            expression = ("or", expression, self.parse_and())
        return expression

    def starts_operand(self):
        token = self.peek()
        return token is not None and (token[0] != "op" or token[1] in ("(", "!"))

    def parse_and(self):
        expression = self.parse_xor()
        while self.take("&", "*") or self.starts_operand():
            expression = ("and", expression, self.parse_xor())
        return expression

    def parse_xor(self):
        expression = self.parse_not()
        while self.take("^"):
            expression = ("xor", expression, self.parse_not())
        return expression

    def parse_not(self):
        if self.take("!"):
            return ("not", self.parse_not())
        expression = self.parse_primary()
        while self.take("'"):
            expression = ("not", expression)
        return expression

    def parse_primary(self):
        token = self.peek()
        if token is None:
            self.fail("ends early")
        self.index += 1
        kind, value = token
        if kind == "pin":
            if value not in self.inputs:
                self.fail(f"'{value}' is not an input pin (inputs: {', '.join(sorted(self.inputs))})")
            return ("pin", value)
        if kind == "const":
            return ("const", value)
        if value == "(":
            expression = self.parse_or()
            if not self.take(")"):
                self.fail("missing ')'")
            return expression
        self.fail(f"unexpected '{value}'")


def parse_function(text, inputs):
    return _Parser(text, inputs).parse()


def evaluate(expression, state):
    kind = expression[0]
    if kind == "pin":
        return state[expression[1]]
    if kind == "const":
        return expression[1]
    if kind == "not":
        return 1 - evaluate(expression[1], state)
    left = evaluate(expression[1], state)
    right = evaluate(expression[2], state)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def when_string(side_state):
    return "&".join(pin if value else f"!{pin}" for pin, value in side_state.items())


# Arc derivation

def derive_arcs(function, inputs, output="Y"):
    """Arcs of one output, with side states in counting order over the other inputs."""
    expression = parse_function(function, inputs)
    arcs = []
    for related_pin in inputs:
        others = [pin for pin in inputs if pin != related_pin]
        states = {NEGATIVE: [], POSITIVE: []}
        for values in itertools.product((0, 1), repeat=len(others)):
            side_state = dict(zip(others, values))
            low = evaluate(expression, {**side_state, related_pin: 0})
            high = evaluate(expression, {**side_state, related_pin: 1})
            if low != high:
                states[POSITIVE if high else NEGATIVE].append(side_state)

        for sense in (NEGATIVE, POSITIVE):
            if states[sense]:
                arcs.append(Arc(
                    output=output,
                    related_pin=related_pin,
                    timing_sense=sense,
                    side_states=states[sense],
                    whens=[when_string(state) for state in states[sense]],
                    output_edges=dict(EDGES[sense]),
                ))
    return arcs


def _text(value):
    return None if value is None else str(value).strip().strip('"')


def cell_arcs(cell):
    """Arcs of a liberty-parser cell group, outputs and inputs in declaration order."""
    name = _text(cell.args[0])
    pins = []
    for group in cell.get_groups("pin"):
        pins.append(Pin(
            name=_text(group.args[0]),
            direction=_text(group.get("direction")),
            function=_text(group.get("function")),
        ))
    result = CellArcs(cell=name, pins=pins)

    if not result.outputs:
        raise ArcError(f"cell {name}: no output pin")
    for pin in pins:
        if pin.direction != "output":
            continue
        if not pin.function:
            raise ArcError(f"cell {name}: output {pin.name} has no function")
        try:
            result.arcs.extend(derive_arcs(pin.function, result.inputs, pin.name))
        except ArcError as error:
            raise ArcError(f"cell {name}, output {pin.name}: {error}") from error
    return result


def full_cell_name(kit, cell):
    prefix = kit_files.library_name(kit) + "__"
    return cell if cell.startswith(prefix) else prefix + cell


def read_arcs(kit, corner, cell):
    group = kit_files.read_cell(kit_files.liberty_file(kit, corner), full_cell_name(kit, cell))
    return cell_arcs(group)


def write_arcs(cells, kit, corner, path):
    results = [read_arcs(kit, corner, cell) for cell in cells]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps([result.to_json() for result in results], indent=1) + "\n")
    return results
