import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class LogicError(Exception):
    pass


# PARSER

def _tokens(text: str) -> list[str]:
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            break
        position = match.end()
        name, constant, symbol = match.groups()
        if name:
            tokens.append(name)
        elif constant:
            tokens.append(constant)
        elif symbol:
            if symbol not in "!'&*|+^()":
                raise LogicError(f"unexpected character {symbol!r} in function {text!r}")
            tokens.append(symbol)
    return tokens


class _Parser:
    # Liberty precedence, loosest first: | and +, then & * and juxtaposition, then ^, then ! and '
    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise LogicError(f"function {self.text!r} ends early")
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise LogicError("empty function")
        tree = self.either()
        if self.peek() is not None:
            raise LogicError(f"unexpected {self.peek()!r} in function {self.text!r}")
        return tree

    def either(self):
        tree = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.exclusive()
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
                tree = ("and", tree, self.exclusive())
            elif token is not None and (token in ("!", "(") or token[0].isalnum() or token[0] == "_"):
                tree = ("and", tree, self.exclusive())
            else:
                return tree

    def exclusive(self):
        tree = self.unary()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        token = self.take()
        if token == "!":
            tree = ("not", self.unary())
        elif token == "(":
            tree = self.either()
            if self.take() != ")":
                raise LogicError(f"unbalanced parentheses in function {self.text!r}")
        elif token in ("0", "1"):
            tree = ("const", token == "1")
        elif token[0].isalpha() or token[0] == "_":
            tree = ("pin", token)
        else:
            raise LogicError(f"unexpected {token!r} in function {self.text!r}")
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree


def parse_function(text: str):
    return _Parser(text).parse()


def evaluate(tree, levels: dict[str, bool]) -> bool:
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise LogicError(f"function uses pin {tree[1]}, which is not an input")
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], levels)
    first, second = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": first and second, "or": first or second, "xor": first != second}[kind]


# TABLES

def truth_table(tree, pins: list[str]) -> tuple[bool, ...]:
    """Output for every input vector, pins[0] being the top bit."""
    return tuple(evaluate(tree, dict(zip(pins, levels)))
                 for levels in itertools.product((False, True), repeat=len(pins)))


def equivalent(first, second, pins: list[str]) -> bool:
    return truth_table(first, pins) == truth_table(second, pins)


def to_liberty(table, pins: list[str]) -> str:
    """A minimal sum of products for a truth table, in Liberty syntax."""
    width = len(pins)
    if len(table) != 2 ** width:
        raise LogicError(f"truth table has {len(table)} rows for {width} inputs")
    ones = {row for row, value in enumerate(table) if value}
    if not ones:
        return "0"
    if len(ones) == len(table):
        return "1"

    # Implicants as (care mask, value); a cube is kept when every row it covers is a one
    cubes = []
    for mask in range(2 ** width):
        for value in range(2 ** width):
            if value & ~mask:
                continue
            covered = {row for row in range(2 ** width) if row & mask == value}
            if covered <= ones:
                cubes.append((mask, value, frozenset(covered)))
    primes = [c for c in cubes
              if not any(o[2] > c[2] for o in cubes)]

    # Smallest cover by exhaustive search, fine for the few inputs of a standard cell
    for count in range(1, len(primes) + 1):
        for chosen in itertools.combinations(primes, count):
            if set().union(*(c[2] for c in chosen)) == ones:
                return _text(chosen, pins)
    raise LogicError("no cover found")


def _text(cubes, pins: list[str]) -> str:
    width = len(pins)
    terms = []
    for mask, value, _ in sorted(cubes, key=lambda c: (-c[0], c[1])):
        literals = []
        for bit, pin in enumerate(pins):
            weight = 1 << (width - 1 - bit)
            if mask & weight:
                literals.append(pin if value & weight else f"!{pin}")
        terms.append("&".join(literals))
    if len(terms) == 1:
        return f"({terms[0]})"
    return " | ".join(f"({term})" for term in terms)
