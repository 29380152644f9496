import re


def evaluate(expression, levels):
    """A Liberty boolean expression (! * & + | ^, spaces as AND) at the given pin levels."""
    text = expression.strip().strip('"')
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[!()*&+|^]|[01]", text)
    if "".join(tokens) != re.sub(r"\s+", "", text):
        raise ValueError(f"cannot read the expression {expression!r}")
    python, previous = [], None
    for token in tokens:
        operand_start = token == "(" or token == "!" or re.match(r"[A-Za-z_01]", token)
        if previous in ("operand", ")") and operand_start:
            python.append(" and ")
        if token == "!":
            python.append(" not ")
            previous = "!"
        elif token in ("*", "&"):
            python.append(" and ")
            previous = "op"
        elif token in ("+", "|"):
            python.append(" or ")
            previous = "op"
        elif token == "^":
            python.append(" != ")
            previous = "op"
        elif token in "()":
            python.append(token)
            previous = token
        elif token in ("0", "1"):
            python.append(f"({token == '1'})")
            previous = "operand"
        else:
            if token not in levels:
                raise ValueError(f"{expression!r} names {token}, which has no level here")
            python.append(f"({bool(levels[token])})")
            previous = "operand"
    return int(eval("".join(python), {"__builtins__": {}}))


def when_states(when, pins):
    """Every assignment of the named pins that satisfies when, as dicts; pins outside when are left out."""
    names = [pin for pin in pins if re.search(rf"\b{pin}\b", when or "")]
    states = []
    for number in range(2 ** len(names)):
        levels = {pin: (number >> at) & 1 for at, pin in enumerate(reversed(names))}
        if when is None or evaluate(when, levels):
            states.append(levels)
    return states
