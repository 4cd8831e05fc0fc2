# ============================================================================
# logic.py   Liberty functions, timing arcs and the slowest side state
# ============================================================================

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


class LogicError(Exception):
    """A function cannot be read, or gives no arc."""


# ----------------------------------------------------------------------------
# Boolean expressions
# ----------------------------------------------------------------------------

# Liberty operators, loosest first: | or +, ^, & or * or a space, then ! and
# the postfix '.
def parse(text):
    """The function as a tree of tuples: ("pin", name), ("const", 0/1), ("not", a), (op, a, b)."""
    tokens = []
    for name, constant, other in TOKEN.findall(text.strip()):
        if name:
            tokens.append(("pin", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif other.strip():
            tokens.append(("op", other))
    tokens.append(("end", None))
    position = 0

    def peek():
        return tokens[position]

    def take(expected=None):
        nonlocal position
        token = tokens[position]
        if expected and token != ("op", expected):
            raise LogicError(f"{text!r}: expected {expected!r} at token {position + 1}")
        position += 1
        return token

    def atom():
        kind, value = take()
        if kind in ("pin", "const"):
            tree = (kind, value)
        elif (kind, value) == ("op", "!"):
            tree = ("not", atom())
        elif (kind, value) == ("op", "("):
            tree = either()
            take(")")
        else:
            raise LogicError(f"{text!r}: unexpected {value or 'end'}")
        while peek() == ("op", "'"):
            take()
            tree = ("not", tree)
        return tree

    def both():
        tree = atom()
        while peek() in (("op", "&"), ("op", "*")) or peek()[0] in ("pin", "const") or peek() in (("op", "!"), ("op", "(")):
            if peek()[0] == "op" and peek()[1] in "&*":
                take()
            tree = ("and", tree, atom())
        return tree

    def exclusive():
        tree = both()
        while peek() == ("op", "^"):
            take()
            tree = ("xor", tree, both())
        return tree

    def either():
        tree = exclusive()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            tree = ("or", tree, exclusive())
        return tree

    tree = either()
    if peek()[0] != "end":
        raise LogicError(f"{text!r}: unexpected {peek()[1]!r} at token {position + 1}")
    return tree


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise LogicError(f"no level for pin {tree[1]}")
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(branch) for branch in tree[1:]))


def liberty_when(levels):
    """A Liberty condition that holds in exactly this state, as "A & !B"."""
    return " & ".join(pin if level else f"!{pin}" for pin, level in levels.items()) or "1"


# ----------------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    related: str
    output:  str
    sense:   str
    sides:   tuple    # side states in which related toggles output, each a tuple of (pin, level)

    @property
    def name(self):
        return f"{self.related}->{self.output}"

    def output_level(self, tree, side, level):
        return evaluate(tree, dict(side) | {self.related: level})


def states(pins):
    for levels in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, levels))


def find_arcs(inputs, functions):
    """Every (input, output) pair whose output the input can toggle, with its sense and side states."""
    found = []
    for output, text in functions.items():
        tree = parse(text)
        unknown = pins_of(tree) - set(inputs)
        if unknown:
            raise LogicError(f"{output} = {text}: {', '.join(sorted(unknown))} is no input")
        for related in inputs:
            others = [pin for pin in inputs if pin != related]
            sides, senses = [], set()
            for side in states(others):
                low, high = (evaluate(tree, side | {related: level}) for level in (0, 1))
                if low != high:
                    sides.append(tuple(side.items()))
                    senses.add("positive_unate" if high else "negative_unate")
            if sides:
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                found.append(Arc(related, output, sense, tuple(sides)))
    if not found:
        raise LogicError("no input toggles any output")
    return found


def quiet_sides(related, inputs, functions):
    """Side states in which the input toggles no output."""
    trees = [parse(text) for text in functions.values()]
    others = [pin for pin in inputs if pin != related]
    for side in states(others):
        if all(evaluate(tree, side | {related: 0}) == evaluate(tree, side | {related: 1}) for tree in trees):
            yield tuple(side.items())


# ----------------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------------

def slowest(delays):
    """The key of the largest delay; of equal ones, the first."""
    if not delays:
        raise LogicError("no side state to choose from")
    return max(delays, key=delays.get)
