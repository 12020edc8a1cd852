# ----------------------------------------------------------------------
# function.py  Liberty function strings, parsed and evaluated
# ----------------------------------------------------------------------

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def _tokens(text):
    tokens = []
    for name, constant, symbol in TOKEN.findall(text):
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("constant", constant == "1"))
        elif symbol.strip():
            if symbol not in "!&|^()":
                raise FunctionError(f"{text!r}: {symbol!r} is not a Liberty operator this library uses")
            tokens.append(("symbol", symbol))
    return tokens


class Function:
    """A Boolean function of named pins, in the Liberty operators ! & | ^ and parentheses."""

    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        self._position = 0
        if not self._tokens:
            raise FunctionError("an empty function")
        self._tree = self._either()
        if self._position != len(self._tokens):
            raise FunctionError(f"{text!r}: unexpected {self._tokens[self._position][1]!r}")
        self.pins = sorted(set(self._names(self._tree)))

    # parsing by precedence: | below ^ below & below !
    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else (None, None)

    def _take(self, symbol):
        if self._peek() == ("symbol", symbol):
            self._position += 1
            return True
        return False

    def _either(self):
        tree = self._exclusive()
        while self._take("|"):
            tree = ("|", tree, self._exclusive())
        return tree

    def _exclusive(self):
        tree = self._both()
        while self._take("^"):
            tree = ("^", tree, self._both())
        return tree

    def _both(self):
        tree = self._unary()
        while self._take("&"):
            tree = ("&", tree, self._unary())
        return tree

    def _unary(self):
        if self._take("!"):
            return ("!", self._unary())
        if self._take("("):
            tree = self._either()
            if not self._take(")"):
                raise FunctionError(f"{self.text!r}: a parenthesis is not closed")
            return tree
        kind, value = self._peek()
        if kind in ("name", "constant"):
            self._position += 1
            return (kind, value)
        raise FunctionError(f"{self.text!r}: an operand is missing")

    def _names(self, tree):
        if tree[0] == "name":
            yield tree[1]
        elif tree[0] != "constant":
            for branch in tree[1:]:
                yield from self._names(branch)

    def _value(self, tree, state):
        kind = tree[0]
        if kind == "name":
            return state[tree[1]]
        if kind == "constant":
            return tree[1]
        if kind == "!":
            return not self._value(tree[1], state)
        left, right = self._value(tree[1], state), self._value(tree[2], state)
        return {"&": left and right, "|": left or right, "^": left != right}[kind]

    def __call__(self, state):
        missing = [pin for pin in self.pins if pin not in state]
        if missing:
            raise FunctionError(f"{self.text!r}: no level for {', '.join(missing)}")
        return bool(self._value(self._tree, state))


def states(pins):
    """Every assignment of levels to pins, in binary order of the pins as given."""
    for levels in itertools.product((False, True), repeat=len(pins)):
        yield dict(zip(pins, levels))


def condition(state):
    """The Liberty when string of a state, pins in the given order."""
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def sensitising(function, pin, inputs):
    """The side states of the other inputs under which pin moves the output, with the sense of each."""
    others = [name for name in inputs if name != pin]
    found = []
    for side in states(others):
        low, high = function({**side, pin: False}), function({**side, pin: True})
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    return found
