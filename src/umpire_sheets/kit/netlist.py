import re
from pathlib import Path

from .description import KitError
from .paths import shown

_WIDTH = re.compile(r"\s+W=\S+", re.I)


def _words(line):
    words = line.split()
    return [words[0].lower()] + words[1:2] if words else [""]


def _subckt_starts(lines):
    starts = {}
    for number, line in enumerate(lines):
        words = _words(line)
        if words[0] == ".subckt" and len(words) > 1:
            starts[words[1]] = number
    return starts


def _block(lines, start, source_name):
    for number in range(start + 1, len(lines)):
        keyword = _words(lines[number])[0]
        if keyword == ".ends":
            return lines[start:number + 1]
        if keyword == ".subckt":
            break
    raise KitError(f"{source_name} (line {start + 1}): {lines[start].strip()} has no .ends")


def _instantiated(block):
    statements = []
    for line in block:
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    names = []
    for statement in statements:
        if statement[:1] in ("x", "X"):
            words = [word for word in statement.split() if "=" not in word]
            names.append(words[-1])
    return names


def cut(kit_text, cell, source_name):
    lines = kit_text.splitlines()
    starts = _subckt_starts(lines)
    if cell not in starts:
        raise KitError(f"{source_name}: no .subckt {cell}")
    main = _block(lines, starts[cell], source_name)
    wanted = {cell}
    for name in _instantiated(main):
        if name not in starts:
            raise KitError(f"{source_name}: .subckt {cell} instantiates {name}, which is not defined")
        wanted.add(name)
    blocks = [_block(lines, starts[name], source_name) for name in sorted(wanted, key=starts.get)]
    return "".join(line + "\n" for block in blocks for line in block)


def prepare_text(kit_text, cell, source_name):
    lines = [f"* {cell} from {source_name}"]
    in_device = False
    for line in cut(kit_text, cell, source_name).splitlines():
        if line[:1] in ("M", "m"):
            in_device = True
            line = "N" + line
        elif not line.startswith("+"):
            in_device = False
        # bsim-cmg has no W instance parameter, its width comes from nfin
        if in_device:
            line = _WIDTH.sub("", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def prepare(cell, kit_netlist_path, out_dir):
    kit_netlist_path = Path(kit_netlist_path)
    source_name = shown(kit_netlist_path)
    try:
        kit_text = kit_netlist_path.read_text()
    except OSError as error:
        raise KitError(f"cannot read kit netlist {source_name} for {cell}: {error.strerror}") from None
    out_path = Path(out_dir) / f"{cell}.sp"
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(prepare_text(kit_text, cell, source_name))
    return out_path
