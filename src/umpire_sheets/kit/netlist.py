import os
import re
from pathlib import Path

from .description import KitError
from .paths import shown

_WIDTH = re.compile(r"\s+W=\S+", re.I)
# no capacitance makes every run of the floating study converge (doc/floating.rst), so none is added
FLOATING_FF = 0.0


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


def statements(block):
    """The lines of a block with each continuation line joined to the one before."""
    statements = []
    for line in block:
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def _instantiated(block):
    names = []
    for statement in statements(block):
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


def floating_nets(block):
    """Nets of a subckt that no instance and no capacitor reaches, ports and node 0 aside, in order of appearance."""
    ports = {word.lower() for word in block[0].split()[2:]}
    seen, reached = {}, set()
    for statement in statements(block[1:-1]):
        words = [word for word in statement.split() if "=" not in word and not word.startswith("$")]
        kind = words[0][:1].lower() if words else ""
        if kind in ("m", "n"):
            nets = words[1:5]
        elif kind == "x":
            nets = words[1:-1]
        elif kind in ("c", "r"):
            nets = words[1:3]
        else:
            continue
        for net in nets:
            seen.setdefault(net.lower(), net)
        if kind in ("x", "c"):
            reached.update(net.lower() for net in nets)
    skipped = ports | reached | {"0"}
    return [net for key, net in seen.items() if key not in skipped]


def _ground_floating(lines, cell, source_name, floating_ff):
    if not floating_ff:
        return lines
    start = _subckt_starts(lines)[cell]
    block = _block(lines, start, source_name)
    nets = floating_nets(block)
    if not nets:
        return lines
    ground = next((port for port in block[0].split()[2:] if port.lower() == "vss"), None)
    if ground is None:
        raise KitError(f"{source_name}: .subckt {cell} has floating nets {', '.join(nets)} and no VSS port to tie them to")
    end = start + len(block) - 1
    added = [f"cfloat_{net} {net} {ground} {floating_ff * 1e-15:.6g}" for net in nets]
    return lines[:end] + added + lines[end:]


def prepare_text(kit_text, cell, source_name, floating_ff=FLOATING_FF):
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

    # a capacitor on each net that only transistors reach, such as SDFHx1's scan stack nodes
    lines = _ground_floating(lines, cell, source_name, floating_ff)
    return "\n".join(lines) + "\n"


def prepare(cell, kit_netlist_path, out_dir, floating_ff=FLOATING_FF):
    kit_netlist_path = Path(kit_netlist_path)
    source_name = shown(kit_netlist_path)
    try:
        kit_text = kit_netlist_path.read_text()
    except OSError as error:
        raise KitError(f"cannot read kit netlist {source_name} for {cell}: {error.strerror}") from None
    out_path = Path(out_dir) / f"{cell}.sp"
    out_path.parent.mkdir(parents=True, exist_ok=True)
    text = prepare_text(kit_text, cell, source_name, floating_ff)
    if out_path.is_file() and out_path.read_text() == text:
        return out_path

    # written aside and renamed, so that a process running beside this one never reads half a netlist
    aside = out_path.with_name(f".{out_path.name}.{os.getpid()}")
    aside.write_text(text)
    os.replace(aside, out_path)
    return out_path
