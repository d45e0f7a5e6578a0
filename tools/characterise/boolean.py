import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def tokens(text):
    out = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise FunctionError(f"cannot read function {text!r} at {position}")
        name, constant, symbol = match.groups()
        if name:
            out.append(("name", name))
        elif constant:
            out.append(("const", constant))
        elif symbol in "!&|^()'+*":
            out.append(("op", {"+": "|", "*": "&"}.get(symbol, symbol)))
        elif symbol.strip():
            raise FunctionError(f"unknown symbol {symbol!r} in function {text!r}")
        position = match.end()
    return out


# binary operators, loosest first
LEVELS = [("|", "or"), ("&", "and"), ("^", "xor")]


class Parser:
    """Liberty precedence, loosest first: | (or +), & (or *), ^, then ! and the postfix '."""

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else (None, None)

    def take(self, symbol=None):
        item = self.peek()
        if symbol is not None and item != ("op", symbol):
            raise FunctionError(f"expected {symbol!r} in function {self.text!r}")
        self.position += 1
        return item

    def parse(self):
        tree = self.binary()
        if self.position != len(self.items):
            raise FunctionError(f"unexpected {self.peek()[1]!r} in function {self.text!r}")
        return tree

    def binary(self, level=0):
        if level == len(LEVELS):
            return self.unary()
        symbol, kind = LEVELS[level]
        tree = self.binary(level + 1)
        while self.peek() == ("op", symbol):
            self.take()
            tree = (kind, tree, self.binary(level + 1))
        return tree

    def unary(self):
        kind, value = self.peek()
        if (kind, value) == ("op", "!"):
            self.take()
            tree = ("not", self.unary())
        elif (kind, value) == ("op", "("):
            self.take()
            tree = self.binary()
            self.take(")")
        elif kind == "name":
            self.take()
            tree = ("pin", value)
        elif kind == "const":
            self.take()
            tree = ("const", value == "1")
        else:
            raise FunctionError(f"function {self.text!r} ends early or has a stray operator")
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree


def parse(text):
    return Parser(text).parse()


def pins(tree):
    kind = tree[0]
    if kind == "pin":
        return {tree[1]}
    if kind == "const":
        return set()
    return set().union(*(pins(child) for child in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"no value for pin {tree[1]}")
        return bool(values[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def verilog(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return "1'b1" if tree[1] else "1'b0"
    if kind == "not":
        return "~" + verilog(tree[1])
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({verilog(tree[1])} {symbol} {verilog(tree[2])})"


def states(names):
    """Every assignment of names, in binary order with the first name as the most significant bit."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def when(state):
    """Liberty condition for a state, such as "A&!B"."""
    return "&".join(name if value else "!" + name for name, value in state.items())


def sensitising(tree, pin, inputs):
    """Side states of the other inputs in which pin controls the output, each with its sense:
    'positive' when the output follows pin, 'negative' when it inverts it."""
    others = [name for name in inputs if name != pin]
    found = []
    for side in states(others):
        low = evaluate(tree, {**side, pin: 0})
        high = evaluate(tree, {**side, pin: 1})
        if low != high:
            found.append((side, "positive" if high else "negative"))
    return found


def timing_sense(senses):
    kinds = set(senses)
    if kinds == {"positive"}:
        return "positive_unate"
    if kinds == {"negative"}:
        return "negative_unate"
    return "non_unate"
