import os
import re
from pathlib import Path

from .corners import NETLIST, OSDI, corner as find_corner
from .description import KitError

VARIABLES = ("PDK_ROOT", "FLOW_HOME")
_VARIABLE = re.compile(r"\$\{?(\w+)\}?")


def expand(text):
    def value(match):
        name = match.group(1)
        setting = os.environ.get(name)
        if not setting:
            raise KitError(f"environment variable {name} is not set (needed for {text})")
        return setting

    path = Path(_VARIABLE.sub(value, text))
    if not path.is_file():
        raise KitError(f"kit file {text} not found (looked for {path})")
    return path


def shown(path):
    text = str(path)
    for name in VARIABLES:
        root = os.environ.get(name)
        if root and text.startswith(root.rstrip("/") + "/"):
            return f"${name}{text[len(root.rstrip('/')):]}"
    return text


def _corner(corner):
    return find_corner(corner) if isinstance(corner, str) else corner


def models_path(corner):
    return expand(_corner(corner).models)


def liberty_path(corner):
    return expand(_corner(corner).liberty)


def netlist_path():
    return expand(NETLIST)


def osdi_path():
    return expand(OSDI)
