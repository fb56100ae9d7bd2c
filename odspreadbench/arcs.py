import itertools
import re
from dataclasses import dataclass
from typing import Callable

import numpy as np

Evaluator = Callable[[dict[str, int]], int]

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([0-9]+)|(.))")
_AND = {"&", "*"}
_OR = {"|", "+"}
_SYMBOLS = _AND | _OR | {"!", "'", "^", "(", ")"}


@dataclass(frozen=True)
class SideState:
    related: str
    values: dict[str, int]
    sense: str

    def when(self) -> str:
        return "&".join(pin if value else "!" + pin for pin, value in self.values.items())

    def output_edge(self, input_edge: str) -> str:
        if input_edge not in ("rise", "fall"):
            raise ValueError(f"unknown edge {input_edge!r}")
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


@dataclass(frozen=True)
class Arc:
    output: str
    related: str
    sense: str
    states: tuple[SideState, ...]


def _tokenize(function: str) -> list[tuple[str, str]]:
    tokens = []
    position = 0
    text = function.rstrip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        name, number, symbol = match.groups()
        if name:
            tokens.append(("pin", name))
        elif number:
            if number not in ("0", "1"):
                raise ValueError(f"bad constant {number!r} in {function!r}")
            tokens.append(("const", number))
        elif symbol in _SYMBOLS:
            tokens.append(("op", symbol))
        else:
            raise ValueError(f"unexpected {symbol!r} in {function!r}")
        position = match.end()
    return tokens


class _Parser:
    # xor binds tighter than and here, as the liberty reference orders them

    def __init__(self, function: str):
        self.function = function
        self.tokens = _tokenize(function)
        self.index = 0
        self.pins: list[str] = []

    def run(self) -> Evaluator:
        if not self.tokens:
            raise ValueError("empty function")
        node = self.disjunction()
        if self.index != len(self.tokens):
            raise ValueError(f"unexpected {self.tokens[self.index][1]!r} in {self.function!r}")
        return node

    def peek(self) -> tuple[str, str] | None:
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take_op(self, symbols: set[str]) -> bool:
        token = self.peek()
        if token and token[0] == "op" and token[1] in symbols:
            self.index += 1
            return True
        return False

    def starts_operand(self) -> bool:
        token = self.peek()
        return token is not None and (token[0] != "op" or token[1] in ("(", "!"))

    def disjunction(self) -> Evaluator:
        terms = [self.conjunction()]
        while self.take_op(_OR):
            terms.append(self.conjunction())
        if len(terms) == 1:
            return terms[0]
        return lambda values: int(any(term(values) for term in terms))

    def conjunction(self) -> Evaluator:
        factors = [self.exclusive()]
        while self.take_op(_AND) or self.starts_operand():
            factors.append(self.exclusive())
        if len(factors) == 1:
            return factors[0]
        return lambda values: int(all(factor(values) for factor in factors))

    def exclusive(self) -> Evaluator:
        operands = [self.unary()]
        while self.take_op({"^"}):
            operands.append(self.unary())
        if len(operands) == 1:
            return operands[0]
        return lambda values: sum(operand(values) for operand in operands) % 2

    def unary(self) -> Evaluator:
        if self.take_op({"!"}):
            return _invert(self.unary())
        node = self.primary()
        while self.take_op({"'"}):
            node = _invert(node)
        return node

    def primary(self) -> Evaluator:
        token = self.peek()
        if token is None:
            raise ValueError(f"{self.function!r} ends early")
        kind, text = token
        self.index += 1

        if kind == "const":
            constant = int(text)
            return lambda values: constant

        if kind == "pin":
            if text not in self.pins:
                self.pins.append(text)
            return lambda values: _lookup(values, text)

        if text == "(":
            node = self.disjunction()
            if not self.take_op({")"}):
                raise ValueError(f"unbalanced parentheses in {self.function!r}")
            return node

        raise ValueError(f"unexpected {text!r} in {self.function!r}")


def _invert(node: Evaluator) -> Evaluator:
    return lambda values: 1 - node(values)


def _lookup(values: dict[str, int], pin: str) -> int:
    if pin not in values:
        raise ValueError(f"no value for pin {pin!r}")
    value = values[pin]
    if value not in (0, 1):
        raise ValueError(f"pin {pin!r} has value {value!r}, expected 0 or 1")
    return int(value)


def parse(function: str) -> Evaluator:
    return _Parser(function).run()


def variables(function: str) -> list[str]:
    parser = _Parser(function)
    parser.run()
    return parser.pins


def arcs(function: str, output: str, inputs: list[str]) -> list[Arc]:
    evaluate = parse(function)
    pins = variables(function)

    missing = [pin for pin in pins if pin not in inputs]
    if missing:
        raise ValueError(f"{output}: function {function!r} names pins {missing} not among inputs {inputs}")
    if len(set(inputs)) != len(inputs):
        raise ValueError(f"{output}: repeated input in {inputs}")

    result = []
    for related in inputs:
        if related not in pins:
            continue
        others = sorted(pin for pin in pins if pin != related)

        # binary count, first sorted pin most significant
        states = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            values = dict(zip(others, bits))
            low = evaluate({**values, related: 0})
            high = evaluate({**values, related: 1})
            if low == high:
                continue
            sense = "positive_unate" if high else "negative_unate"
            states.append(SideState(related, values, sense))

        if not states:
            continue
        senses = {state.sense for state in states}
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        result.append(Arc(output, related, sense, tuple(states)))
    return result


def timing_groups(arc: Arc) -> list[Arc]:
    """The timing groups that the Liberty carries for an arc.

    A unate arc is one group. A non-unate arc is one group for each sense, holding the side states of that sense,
    as the kit writes the select pin of its mux: the positive unate group's cell_rise is the output rising from the
    input rising, the negative unate group's from the input falling, so each input edge keeps its own delay, slew
    and sigma, and a min analysis sees the faster edge.
    """
    if arc.sense != "non_unate":
        return [arc]
    groups = []
    for sense in ("positive_unate", "negative_unate"):
        states = tuple(state for state in arc.states if state.sense == sense)
        if not states:
            raise ValueError(f"{arc.output}: the non-unate arc from {arc.related} has no {sense} side state")
        groups.append(Arc(arc.output, arc.related, sense, states))
    return groups


def _state_tables(delays: dict[str, np.ndarray]) -> tuple[list[str], list[np.ndarray]]:
    if not delays:
        raise ValueError("no delays to compare")
    names = sorted(delays)
    tables = [np.asarray(delays[name], dtype=float) for name in names]
    shape = tables[0].shape
    for name, table in zip(names, tables):
        if table.shape != shape:
            raise ValueError(f"state {name!r} has shape {table.shape}, expected {shape}")
        if not np.all(np.isfinite(table)):
            raise ValueError(f"state {name!r} has non-finite delays")
    return names, tables


def slowest(delays: dict[str, np.ndarray]) -> np.ndarray:
    names, tables = _state_tables(delays)

    # argmax keeps the first maximum, which is the key that sorts first
    index = np.argmax(np.stack(tables), axis=0)
    labels = np.array(names, dtype=object)
    return np.asarray(labels[index], dtype=object).reshape(tables[0].shape)


def reference_state(delays: dict[str, np.ndarray]) -> str:
    """The side state whose tables an arc's timing group without `when` carries for one output edge.

    It is the state whose nominal delay summed over the whole table is largest, so the choice never turns on a tie of
    delays at one entry; on an equal sum the key that sorts first is kept.
    """
    names, tables = _state_tables(delays)
    if tables[0].size == 0:
        raise ValueError("the states have no delays")
    sums = [float(table.sum()) for table in tables]
    return names[int(np.argmax(sums))]


def slowest_state(nominal, related: str, edge: str, slew: float, load: float) -> str:
    """The side state of an arc with the slowest nominal delay at one point, from a table of nominal runs."""
    at = nominal[(nominal.related == related) & (nominal.edge == edge) & (nominal.slew == slew) & (nominal.load == load)]
    if at.empty:
        raise ValueError(f"no nominal run of {related} {edge} at {slew} ns, {load} pF")
    delays = {row["when"] if isinstance(row["when"], str) else "": np.array(row["delay"]) for _, row in at.iterrows()}
    return str(slowest(delays)[()])
