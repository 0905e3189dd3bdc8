"""Liberty function strings: parsing, evaluation and the states that sensitise an arc."""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(\S))")


class FunctionError(ValueError):
    pass


def _tokens(text: str) -> list[str]:
    tokens, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            break
        tokens.append(match.group(0).strip())
        position = match.end()
    return tokens


class _Parser:
    # precedence: ! and ' above &, * and juxtaposition, above ^, above | and +
    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokens(text)
        self.at = 0

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.at += 1
        return token

    def fail(self, what: str):
        raise FunctionError(f"function '{self.text}': {what}")

    def parse(self):
        if not self.tokens:
            self.fail("empty")
        tree = self.either()
        if self.peek() is not None:
            self.fail(f"unexpected '{self.peek()}'")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.both())
        return tree

    def both(self):
        tree = self.unary()
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
            elif token is None or token in ("|", "+", "^", ")"):
                return tree
            tree = ("and", tree, self.unary())

    def unary(self):
        token = self.take()
        if token is None:
            self.fail("ends early")
        if token == "!":
            tree = ("not", self.unary())
        elif token == "(":
            tree = self.either()
            if self.take() != ")":
                self.fail("unbalanced parenthesis")
        elif token in ("0", "1"):
            tree = ("const", token == "1")
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            tree = ("pin", token)
        else:
            self.fail(f"unexpected '{token}'")
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree


def parse(text: str):
    return _Parser(text).parse()


def pins(tree) -> list[str]:
    if tree[0] == "pin":
        return [tree[1]]
    if tree[0] == "const":
        return []
    found = []
    for branch in tree[1:]:
        found += [pin for pin in pins(branch) if pin not in found]
    return found


def evaluate(tree, state: dict[str, bool]) -> bool:
    kind = tree[0]
    if kind == "pin":
        try:
            return state[tree[1]]
        except KeyError:
            raise FunctionError(f"no value for pin {tree[1]}") from None
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], state)
    left, right = evaluate(tree[1], state), evaluate(tree[2], state)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def states(inputs: list[str]):
    """Every assignment of the inputs, in counting order with the first input as the high bit."""
    for bits in itertools.product((False, True), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def sensitising(tree, pin: str, inputs: list[str]) -> list[tuple[dict[str, bool], str]]:
    """Side states under which pin moves the output, each with the arc's sense."""
    others = [name for name in inputs if name != pin]
    found = []
    for side in states(others):
        low = evaluate(tree, {**side, pin: False})
        high = evaluate(tree, {**side, pin: True})
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    return found


def when(state: dict[str, bool]) -> str:
    return "&".join(name if value else f"!{name}" for name, value in state.items())
