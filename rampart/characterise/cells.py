# Cell functions
"""The logic function of every characterised cell, and its arcs.

Each output has its own function in Liberty's syntax. The pairs come from the
schematic's pin directions, so an output Y has its complement Y_N and an
input A its complement A_N. A flip-flop's output moves only at an edge of its
clock or its clear, so it has no combinational arc.
"""

import itertools
import re
from dataclasses import dataclass

from rampart.bench import BenchError, logic_cell
from rampart.functions import FLIPFLOPS, FUNCTIONS, LATCHES


class CellError(Exception):
    """A cell has no function, or its function cannot be read."""


@dataclass(frozen=True)
class Arc:
    """One timing arc: an output, the input that moves it, and the side inputs' state."""

    pin: str
    related: str
    sense: str
    side: tuple


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    functions: dict
    latch: dict = None
    flipflop: dict = None

    @property
    def storage(self):
        """Return the latch's or the flip-flop's pins, or None for a combinational cell."""
        return self.latch or self.flipflop

    def value(self, pin, state):
        """Return an output's value (0 or 1) for a state of the true inputs, or None where a latch or a
        flip-flop holds."""
        if pin.endswith("_N") and pin[:-2] in self.functions:
            value = self.value(pin[:-2], state)
            return None if value is None else 1 - value
        if self.flipflop or self.latch and not state[self.latch["enable"]]:
            return None
        return int(evaluate(self.functions[pin], state))

    def states(self):
        return [dict(zip(self.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(self.inputs))]

    def function(self, pin):
        """Return an output's function in Liberty's syntax; the outputs of a latch or a flip-flop are
        the states IQ and IQB of its two groups, one for each rail."""
        if self.storage:
            return "IQB" if pin.endswith("_N") else "IQ"
        if pin.endswith("_N") and pin[:-2] in self.functions:
            return f"!({self.functions[pin[:-2]]})" if len(self.inputs) > 1 else f"!{self.functions[pin[:-2]]}"
        return self.functions[pin]

    def arcs(self):
        """Return every arc from a true input, with the side states in which it moves its output."""
        found = []
        for pin in [rail for output in self.outputs for rail in (output, f"{output}_N")]:
            for related in self.inputs:
                others = [name for name in self.inputs if name != related]
                for bits in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, bits))
                    low = self.value(pin, side | {related: 0})
                    high = self.value(pin, side | {related: 1})
                    if None not in (low, high) and low != high:
                        sense = "positive_unate" if high > low else "negative_unate"
                        found.append(Arc(pin, related, sense, tuple(sorted(side.items()))))
        return found


def evaluate(expression, state):
    """Return the value of a Liberty function such as '!(A & B)' or 'A ^ B' for a state.

    The operators bind as in Liberty: ! first, then ^, then & and *, then | and +.
    """
    tokens = re.findall(r"[A-Za-z_]\w*|[!&*|+^()]|\S", expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def operand():
        token = peek()
        if token == "!":
            take()
            return not operand()
        if token == "(":
            take()
            value = either()
            if take_if(")") is None:
                raise CellError(f"unbalanced brackets in the function {expression!r}")
            return value
        if token is not None and re.fullmatch(r"[A-Za-z_]\w*", token):
            take()
            if token not in state:
                raise CellError(f"the function {expression!r} names {token}, which is no input")
            return bool(state[token])
        raise CellError(f"cannot read the function {expression!r} at {token!r}")

    def take_if(token):
        return take() if peek() == token else None

    def exclusive():
        value = operand()
        while take_if("^"):
            value = value != operand()
        return value

    def both():
        value = exclusive()
        while peek() in ("&", "*"):
            take()
            value = exclusive() and value
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value = both() or value
        return value

    value = either()
    if position != len(tokens):
        raise CellError(f"cannot read the function {expression!r} at {peek()!r}")
    return value


def cell(name):
    """Return a cell's pairs from its schematic and its functions from the table."""
    if name not in FUNCTIONS:
        raise CellError(f"{name} has no function in rampart.characterise.cells")
    try:
        pairs = logic_cell(name)
    except BenchError as error:
        raise CellError(str(error)) from error
    if sorted(FUNCTIONS[name]) != sorted(pairs.outputs):
        raise CellError(f"{name}: functions for {sorted(FUNCTIONS[name])}, outputs {sorted(pairs.outputs)}")
    latch = LATCHES.get(name)
    if latch and (latch["data"] not in pairs.inputs or latch["enable"] not in pairs.inputs
                  or latch["output"] not in pairs.outputs):
        raise CellError(f"{name}: the latch's pins {latch} are not its pairs")
    flipflop = FLIPFLOPS.get(name)
    if flipflop and (any(flipflop[key] not in pairs.inputs for key in ("data", "clock", "clear"))
                     or flipflop["output"] not in pairs.outputs):
        raise CellError(f"{name}: the flip-flop's pins {flipflop} are not its pairs")
    return Cell(name, pairs.ports, pairs.inputs, pairs.outputs, FUNCTIONS[name], latch, flipflop)
