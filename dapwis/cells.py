import itertools
import re
from dataclasses import asdict, dataclass


class FunctionError(ValueError):
    pass


# BOOLEAN FUNCTIONS

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


def tokenize(text):
    tokens = []
    for name, symbol in TOKEN.findall(text):
        if name:
            tokens.append(name)
        elif symbol.strip():
            tokens.append(symbol)
    return tokens


class Parser:
    # Liberty precedence, loosest first: | and +, then ^, then & and * (or juxtaposition), then ! and '.

    def __init__(self, text):
        self.tokens = tokenize(text)
        self.position = 0
        self.text = text

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise FunctionError(f"function ends early: {self.text!r}")
        self.position += 1
        return token

    def parse(self):
        tree = self.parse_or()
        if self.peek() is not None:
            raise FunctionError(f"unexpected {self.peek()!r} in function {self.text!r}")
        return tree

    def parse_or(self):
        tree = self.parse_xor()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.parse_xor())
        return tree

    def parse_xor(self):
        tree = self.parse_and()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.parse_and())
        return tree

    def parse_and(self):
        tree = self.parse_not()
        while self.peek() is not None and self.peek() not in ("|", "+", "^", ")"):
            if self.peek() in ("&", "*"):
                self.take()
            tree = ("and", tree, self.parse_not())
        return tree

    def parse_not(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.parse_not())
        tree = self.parse_atom()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def parse_atom(self):
        token = self.take()
        if token == "(":
            tree = self.parse_or()
            if self.take() != ")":
                raise FunctionError(f"unbalanced parenthesis in {self.text!r}")
            return tree
        if token in ("0", "1"):
            return ("const", int(token))
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            return ("pin", token)
        raise FunctionError(f"unexpected {token!r} in function {self.text!r}")


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"function names unknown pin {tree[1]}")
        return bool(values[tree[1]])
    if kind == "const":
        return bool(tree[1])
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


# TIMING ARCS

@dataclass
class Arc:
    cell: str
    related_pin: str
    pin: str
    sense: str
    states: list
    when: str

    @property
    def name(self):
        suffix = {"positive_unate": "pos", "negative_unate": "neg"}[self.sense]
        return f"{self.related_pin}_{self.pin}_{suffix}"

    def to_dict(self):
        return {**asdict(self), "name": self.name}


def condition(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in sorted(state.items()))


def derive_arcs(cell, inputs, output, function):
    tree = Parser(function).parse()
    arcs = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        by_sense = {"positive_unate": [], "negative_unate": []}
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, levels))
            low = evaluate(tree, {**state, pin: 0})
            high = evaluate(tree, {**state, pin: 1})
            if low == high:
                continue
            by_sense["positive_unate" if high else "negative_unate"].append(state)
        senses = [sense for sense in by_sense if by_sense[sense]]
        if not senses:
            raise FunctionError(f"{cell}: output {output} does not depend on {pin}")
        for sense in senses:
            states = by_sense[sense]
            when = ""
            if len(senses) > 1:
                when = " | ".join(f"({condition(state)})" if len(states) > 1 else condition(state)
                                  for state in states)
            arcs.append(Arc(cell, pin, output, sense, states, when))
    return arcs
