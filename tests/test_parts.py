import tomllib
from pathlib import Path

import pytest

from umpire_sheets import cli
from umpire_sheets.gates import verdict

PARTS = tomllib.loads(Path("signoff/parts.toml").read_text())
PENDING = {key for _, key in verdict.pending_keys("signoff/pending")}
FAULTS = {fault["name"] for fault in tomllib.loads(Path("signoff/umpire.toml").read_text())["fault"]}


def commands():
    parser = cli.command_parser()
    subcommands = next(action for action in parser._actions if action.dest == "command").choices
    found = set(subcommands) | set(cli.GATES)
    if any("--run" in action.option_strings for action in subcommands["trace"]._actions):
        found.add("trace-run")
    return found


def built_libraries(corner, flavour):
    return sorted(Path("lib").glob(f"{corner}/*_ASAP7_75t_{flavour}*.lib"))


def parts():
    found = commands()
    for name in PARTS["commands"]:
        yield f"command {name}", name in found, f"project:command:{name}"
    for name, command in PARTS["checks"].items():
        yield f"check {name}", bool(command) and command in found, f"project:check:{name}"
    for name in PARTS["parts"]["faults"]:
        yield f"fault {name}", name in FAULTS, f"project:fault:{name}"
    for name in PARTS["parts"]["cells"]:
        yield f"cell {name}", bool(list(Path("lib/TT").glob(f"{name}_ASAP7_75t_R.*lib"))), f"umpire:liberty:{name}_ASAP7_75t_R/tt/present"
    for name in PARTS["parts"]["flavours"]:
        yield f"flavour {name}", bool(built_libraries("TT", name)), f"project:flavour:{name}"
    for name in PARTS["parts"]["corners"]:
        yield f"corner {name}", bool(built_libraries(name, "R")), f"umpire:liberty:{name.lower()}/present"
    for name in PARTS["parts"]["later"]:
        yield f"later work {name}", False, f"project:later:{name}"


def holds(built, key, pending):
    return built != (key in pending)


@pytest.mark.parametrize("part, built, key", list(parts()), ids=[part for part, _, _ in parts()])
def test_each_part_is_built_or_stands_on_the_list(part, built, key):
    assert holds(built, key, PENDING), f"{part}: built {built}, and {key} is {'' if key in PENDING else 'not '}on signoff/pending"


def test_every_pending_command_check_fault_flavour_and_later_row_is_a_named_part():
    named = {key for _, _, key in parts()}
    kinds = ("project:command:", "project:check:", "project:fault:", "project:flavour:", "project:later:")
    assert not [key for key in PENDING if key.startswith(kinds) and key not in named]


def test_a_part_on_neither_side_or_on_both_fails():
    # an unbuilt command whose row was dropped, and a built one left on the list
    assert not holds(False, "project:command:sens", PENDING - {"project:command:sens"})
    assert not holds(True, "project:command:char", PENDING | {"project:command:char"})
