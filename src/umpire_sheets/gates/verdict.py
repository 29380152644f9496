import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

WITHIN, PAST, UNDECIDED = "within", "past", "undecided"
# 2 is the exit status of input refused before any run
EXIT = {WITHIN: 0, PAST: 1, UNDECIDED: 3}
MARK = {WITHIN: "ok  ", PAST: "PAST", UNDECIDED: "UNDECIDED"}



@dataclass(frozen=True)
class Gate:
    title: str
    pending: tuple[str, ...]


# the accuracy gates: the name each prints, and the signoff/pending keys that none of them may stand under
ACCURACY = {
    "unseen": Gate("unseen points", ("project:check:unseen",)),
    "sweep": Gate("sweep", ("project:check:sweep",)),
    "clocked": Gate("clocked setups", ("project:check:clocked",)),
    "paths": Gate("timed paths", ("project:check:paths", "project:check:timed-paths")),
    "kit": Gate("kit median", ("project:check:kit", "project:check:kit-median", "umpire:reference")),
}


class PendingError(Exception):
    pass


def outcome(decided, within):
    if not decided:
        return UNDECIDED
    return WITHIN if within else PAST


def counted(outcomes):
    found = Counter(outcomes)
    unknown = set(found) - set(EXIT)
    if unknown:
        raise ValueError(f"not an outcome: {', '.join(sorted(map(str, unknown)))}")
    return found[WITHIN], found[PAST], found[UNDECIDED]


def status(outcomes):
    """The gate's outcome over its items: undecided when any item is, else past when any item is."""
    within, past, undecided = counted(outcomes)
    if undecided or not within + past:
        return UNDECIDED
    return PAST if past else WITHIN


def lines(gate, outcomes, items, limit, measured_past):
    """The count line and the verdict lines of an accuracy gate. The measured-miss line, which [[fault]]
    catches match, is printed only when an item was measured past the limit."""
    gate = ACCURACY[gate].title
    within, past, undecided = counted(outcomes)
    total = within + past + undecided
    if not total:
        return [f"{gate}: FAIL, nothing to judge"]
    shown = [f"{gate}: {within} of {total} {items} within {limit}"]
    if past:
        shown.append(f"{gate}: FAIL, {past} of {total} {items} {measured_past}")
    if undecided:
        shown.append(f"{gate}: FAIL, {undecided} of {total} {items} undecided")
    if not past and not undecided:
        shown.append(f"{gate}: PASS")
    return shown


def exit_status(outcomes):
    return EXIT[status(outcomes)]


# the guard of signoff/pending

def pending_keys(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: cannot be read ({error})") from None
    keys = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        if line[0].isspace() or ":" not in line.split()[0]:
            raise PendingError(f"{path}:{number}: not a row (a key NAME:CHECK[:ITEM] then its reason): {line.strip()}")
        keys.append((number, line.split()[0]))
    return keys


def accuracy_rows(path, gates=ACCURACY):
    """The rows of signoff/pending whose key is, or lies under, an accuracy gate's key."""
    found = []
    for number, key in pending_keys(path):
        for gate, entry in gates.items():
            if any(key == prefix or key.startswith(prefix + ":") for prefix in entry.pending):
                found.append((number, key, gate))
    return found


def guard(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        found = accuracy_rows(path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2
    for number, key, gate in found:
        print(f"pending: FAIL, {path}:{number} {key} puts the accuracy gate {gate} on the list")
    if not found:
        print(f"pending: no accuracy gate ({', '.join(ACCURACY)}) stands on {path}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(guard())
