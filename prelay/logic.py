# ------------------------------------------------------------------
# logic.py  Liberty function strings, unateness and side states
# ------------------------------------------------------------------
import itertools
import re


class LogicError(Exception):
    pass


TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[()!'&*|+^])")


def _tokens(text):
    position, tokens = 0, []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read function {text!r} at {text[position:]!r}")
        tokens.append(match.group(1))
        position = match.end()
    return tokens


class Function:
    """Parsed Liberty function, evaluated on a dict of pin levels."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise LogicError(f"unexpected {self.tokens[self.position]!r} in {text!r}")
        self.pins = sorted({t for t in self.tokens if re.match(r"[A-Za-z_]", t)})

    # ---- recursive descent ----

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise LogicError(f"function {self.text!r} ends early")
        self.position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() in ("|", "+"):
            self._take()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == "^":
            self._take()
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while self._peek() is not None and self._peek() not in ("|", "+", "^", ")"):
            if self._peek() in ("&", "*"):
                self._take()
            node = ("and", node, self._not())
        return node

    def _not(self):
        if self._peek() == "!":
            self._take()
            node = ("not", self._not())
        else:
            node = self._atom()
        while self._peek() == "'":
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        token = self._take()
        if token == "(":
            node = self._or()
            if self._take() != ")":
                raise LogicError(f"unbalanced parentheses in {self.text!r}")
            return node
        if token in ("0", "1"):
            return ("const", int(token))
        if re.match(r"[A-Za-z_]", token):
            return ("pin", token)
        raise LogicError(f"unexpected {token!r} in {self.text!r}")

    # ---- evaluation ----

    def __call__(self, levels):
        return self._eval(self.tree, levels)

    def _eval(self, node, levels):
        kind = node[0]
        if kind == "pin":
            if node[1] not in levels:
                raise LogicError(f"no level given for pin {node[1]}")
            return int(bool(levels[node[1]]))
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self._eval(node[1], levels)
        left, right = self._eval(node[1], levels), self._eval(node[2], levels)
        if kind == "and":
            return left & right
        if kind == "or":
            return left | right
        return left ^ right


def drive(function, three_state, levels):
    """Output level, or None where the three-state condition releases it."""
    if three_state is not None and three_state(levels):
        return None
    return function(levels)


def _others(pin, inputs):
    others = [name for name in inputs if name != pin]
    for levels in itertools.product((0, 1), repeat=len(others)):
        yield dict(zip(others, levels))


def side_states(function, pin, inputs, three_state=None):
    """Levels of the other inputs for which the driven output follows pin."""
    states = []
    for side in _others(pin, inputs):
        low = drive(function, three_state, {**side, pin: 0})
        high = drive(function, three_state, {**side, pin: 1})
        if low is not None and high is not None and low != high:
            states.append(side)
    if not states:
        raise LogicError(f"output of {function.text!r} never depends on {pin}")
    return states


def timing_sense(function, pin, inputs, three_state=None):
    senses = set()
    for side in side_states(function, pin, inputs, three_state):
        senses.add("positive_unate" if function({**side, pin: 1}) else "negative_unate")
    return senses.pop() if len(senses) == 1 else "non_unate"


def enable_states(function, three_state, pin, inputs):
    """Other-input levels for which pin alone switches the output between
    released and driven: a list of (side, driven level, enabling level of pin)."""
    states = []
    for side in _others(pin, inputs):
        low = drive(function, three_state, {**side, pin: 0})
        high = drive(function, three_state, {**side, pin: 1})
        if (low is None) != (high is None):
            enabling = 0 if high is None else 1
            states.append((side, low if high is None else high, enabling))
    return states


def state_name(side):
    return "&".join(f"{pin}" if level else f"!{pin}" for pin, level in sorted(side.items())) or "-"
