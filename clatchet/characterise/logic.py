# Boolean functions, arcs and side states

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def tokens(text):
    found = []
    for name, constant, symbol in TOKEN.findall(text.strip()):
        if name:
            found.append(("name", name))
        elif constant:
            found.append(("constant", constant == "1"))
        elif symbol in "!&|^()":
            found.append(("symbol", symbol))
        elif symbol.strip():
            raise FunctionError(f"unknown symbol {symbol!r} in the function {text!r}")
    return found


class Function:
    """A Liberty function of !, &, ^ and | with parentheses, bound in that order."""

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        if not self.items:
            raise FunctionError("an empty function")
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.items):
            raise FunctionError(f"the function {text!r} does not parse past item {self.position + 1}")
        self.names = sorted({value for kind, value in self.items if kind == "name"})

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else (None, None)

    def take(self, symbol):
        if self.peek() == ("symbol", symbol):
            self.position += 1
            return True
        return False

    def either(self):
        node = self.exclusive()
        while self.take("|"):
            node = ("or", node, self.exclusive())
        return node

    def exclusive(self):
        node = self.both()
        while self.take("^"):
            node = ("xor", node, self.both())
        return node

    def both(self):
        node = self.factor()
        while self.take("&"):
            node = ("and", node, self.factor())
        return node

    def factor(self):
        kind, value = self.peek()
        if self.take("!"):
            return ("not", self.factor())
        if self.take("("):
            node = self.either()
            if not self.take(")"):
                raise FunctionError(f"the function {self.text!r} has an unclosed parenthesis")
            return node
        if kind in ("name", "constant"):
            self.position += 1
            return (kind, value)
        raise FunctionError(f"the function {self.text!r} does not parse at item {self.position + 1}")

    def __call__(self, state):
        return evaluate(self.tree, state)


def evaluate(node, state):
    kind = node[0]
    if kind == "constant":
        return node[1]
    if kind == "name":
        if node[1] not in state:
            raise FunctionError(f"no value for {node[1]}")
        return bool(state[node[1]])
    if kind == "not":
        return not evaluate(node[1], state)
    left, right = evaluate(node[1], state), evaluate(node[2], state)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


class Arc:
    """An input that switches an output, with the side states under which it does."""

    def __init__(self, pin, output, states, sense):
        self.pin = pin
        self.output = output
        self.states = states
        self.sense = sense

    @property
    def timing_sense(self):
        return {"positive": "positive_unate", "negative": "negative_unate"}[self.sense]

    def output_edge(self, input_edge):
        """The output's edge for an input edge, 'rise' or 'fall'."""
        if self.sense == "positive":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


def arcs(inputs, outputs):
    """Arcs of every output function over the cell's inputs, with the side states of each."""
    found = []
    for output, text in outputs.items():
        function = Function(text)
        unknown = [name for name in function.names if name not in inputs]
        if unknown:
            raise FunctionError(f"the function of {output} names {', '.join(unknown)}, which is no input")
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            states, senses = [], set()
            for values in itertools.product((False, True), repeat=len(others)):
                side = dict(zip(others, values))
                low, high = function({**side, pin: False}), function({**side, pin: True})
                if low != high:
                    states.append(side)
                    senses.add("positive" if high else "negative")
            if not states:
                continue
            if len(senses) > 1:
                raise FunctionError(f"{pin} to {output} is not unate; the characteriser writes unate arcs only")
            found.append(Arc(pin, output, states, senses.pop()))
    return found


def input_states(inputs):
    """Every input state, as dictionaries in counting order."""
    return [dict(zip(inputs, values)) for values in itertools.product((False, True), repeat=len(inputs))]


def when(state):
    """A state as a Liberty condition."""
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def slowest(tables):
    """Entry by entry, the greatest of tables of equal shape."""
    if not tables:
        raise ValueError("no table to choose from")
    shape = [len(row) for row in tables[0]]
    for table in tables[1:]:
        if [len(row) for row in table] != shape:
            raise ValueError("tables of unequal shape")
    return [[max(table[row][column] for table in tables) for column in range(width)]
            for row, width in enumerate(shape)]


def worst(rise, fall):
    """The greater of a rise and a fall figure."""
    return max(rise, fall)
