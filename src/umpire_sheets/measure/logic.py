import re

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_\[\]]*")


def evaluate(expression, levels):
    """A Liberty boolean expression (! ^ * & + |, a space as AND) at the given pin levels."""
    text = expression.strip().strip('"')
    tokens = re.findall(NAME.pattern + r"|[!()*&+|^]|[01]", text)
    if "".join(tokens) != re.sub(r"\s+", "", text):
        raise ValueError(f"cannot read the expression {expression!r}")
    at = 0

    def peek():
        return tokens[at] if at < len(tokens) else None

    def take():
        nonlocal at
        at += 1
        return tokens[at - 1]

    def factor():
        token = peek()
        if token is None or token in ")*&+|^":
            raise ValueError(f"cannot read the expression {expression!r}")
        take()
        if token == "!":
            return 1 - factor()
        if token == "(":
            value = either()
            if take_closing() != ")":
                raise ValueError(f"unbalanced parentheses in {expression!r}")
            return value
        if token in ("0", "1"):
            return int(token)
        if token not in levels:
            raise ValueError(f"{expression!r} names {token}, which has no level here")
        return int(bool(levels[token]))

    def take_closing():
        return take() if peek() is not None else None

    def exclusive():
        value = factor()
        while peek() == "^":
            take()
            value ^= factor()
        return value

    def both():
        value = exclusive()
        while peek() is not None and peek() not in ")+|":
            if peek() in "*&":
                take()
            value &= exclusive()
        return value

    def either():
        value = both()
        while peek() in ("+", "|"):
            take()
            value |= both()
        return value

    value = either()
    if peek() is not None:
        raise ValueError(f"cannot read the expression {expression!r}")
    return value


def minterms(when, pins):
    """Every full assignment of the pins that satisfies when (all of them for None)."""
    states = []
    for number in range(2 ** len(pins)):
        levels = {pin: (number >> at) & 1 for at, pin in enumerate(reversed(pins))}
        if when is None or evaluate(when, levels):
            states.append(levels)
    return states


def when_states(when, pins):
    """Every assignment of the named pins that satisfies when, as dicts; pins outside when are left out."""
    return minterms(when, [pin for pin in pins if re.search(rf"\b{pin}\b", when or "")])
