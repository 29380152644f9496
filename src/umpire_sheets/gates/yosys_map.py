import json
import re
import shutil
import subprocess
import sys
from pathlib import Path
from ..options import Parser, output_folder

ROOT = Path(__file__).resolve().parents[3]
DESIGNS = ROOT / "tests" / "cases" / "yosys"
SUFFIX = "_ASAP7_75t_R"
FLOP_CELLS = ("DFFASRHQNx1" + SUFFIX, "DFFHQNx2" + SUFFIX)
NAMED_CELLS = tuple(short + SUFFIX for short in ("DHLx1", "DLLx1", "SDFHx1", "ICGx2"))
CELLS = FLOP_CELLS + NAMED_CELLS
YOSYS_TIMEOUT_S = 300
_MESSAGE = re.compile(r"^\s*(Warning|ERROR):\s*(.*)")
_CELL = re.compile(r'^[ \t]*cell\s*\(\s*"?([^\s")]+)"?\s*\)', re.M)

# yosys warns about every process with both an asynchronous set and reset, whatever the library
EXPECTED_WARNINGS = (re.compile(r"Complex async reset for dff `\\q_async'\."),)


class MappingError(Exception):
    pass


def define(cell):
    """The Verilog macro that puts the cell's part of a design in."""
    return "HAS_" + cell.removesuffix(SUFFIX)


def held_cells(liberty_path):
    path = Path(liberty_path)
    if not path.is_file():
        raise MappingError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MappingError(f"{path}: cannot be read ({error})") from None
    names = set(_CELL.findall(text))
    held = [cell for cell in CELLS if cell in names]
    if not held:
        raise MappingError(f"{path}: holds none of {', '.join(CELLS)}")
    return held


def runs(liberty_paths):
    """Each design with the libraries that hold one of its cells, and the cells it must show."""
    held = {Path(path).resolve(): held_cells(path) for path in liberty_paths}
    found = []
    for top, cells in (("flops", FLOP_CELLS), ("named", NAMED_CELLS)):
        libraries = [path for path, names in held.items() if set(names) & set(cells)]
        expected = [cell for cell in cells if any(cell in names for names in held.values())]
        if libraries:
            found.append((top, libraries, expected))
    return found


def script(top, liberty_paths, expected, stat_path, netlist_path):
    defines = " ".join(f"-D{define(cell)}" for cell in expected)
    commands = [f'read_liberty -lib "{path}"' for path in liberty_paths]
    commands.append(f'read_verilog {defines} "{DESIGNS / f"{top}.v"}"')
    if top == "flops":
        commands += [f"synth -top {top}", "dfflibmap " + " ".join(f'-liberty "{path}"' for path in liberty_paths)]
    commands += [f"hierarchy -check -top {top}",
                 f'tee -q -o "{stat_path}" stat -json',
                 f'write_verilog -noattr "{netlist_path}"']
    return "; ".join(commands)


def check_messages(text):
    """Refuse any error, and any warning other than the expected ones."""
    for line in text.splitlines():
        found = _MESSAGE.match(line)
        if not found:
            continue
        kind, message = found.groups()
        if kind == "Warning" and any(expected.fullmatch(message.strip()) for expected in EXPECTED_WARNINGS):
            continue
        raise MappingError(f"yosys {'error' if kind == 'ERROR' else 'warning'}: {message.strip()}")


def cell_counts(stat_text, top):
    try:
        design = json.loads(stat_text)["modules"]
        counts = design[f"\\{top}"]["num_cells_by_type"]
    except (ValueError, KeyError, TypeError) as error:
        raise MappingError(f"the yosys stat report cannot be read ({type(error).__name__}: {error})") from None
    if not isinstance(counts, dict) or not all(isinstance(value, int) for value in counts.values()):
        raise MappingError(f"the yosys stat report has no cell counts for {top}")
    return counts


def check_counts(counts, expected):
    flops = [name for name in counts if name.startswith("$") and re.search(r"dff|latch|^\$_?sr", name, re.I)]
    if flops:
        raise MappingError(f"flip-flops left unmapped after dfflibmap: {', '.join(sorted(flops))}")
    missing = [cell for cell in expected if counts.get(cell, 0) < 1]
    if missing:
        mapped = ", ".join(f"{name} {count}" for name, count in sorted(counts.items())) or "no cells"
        raise MappingError(f"{', '.join(missing)} missing from the mapped netlist ({mapped})")


def run_yosys(top, liberty_paths, expected, out_dir):
    if not shutil.which("yosys"):
        raise MappingError("yosys is not on PATH")
    design = DESIGNS / f"{top}.v"
    if not design.is_file():
        raise MappingError(f"{design}: no such file")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    stat_path = out_dir / f"{top}_stat.json"
    stat_path.unlink(missing_ok=True)
    command = ["yosys", "-q", "-l", str(out_dir / f"yosys_{top}.log"),
               "-p", script(top, liberty_paths, expected, stat_path, out_dir / f"{top}_mapped.v")]
    try:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=YOSYS_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MappingError(f"yosys did not finish in {YOSYS_TIMEOUT_S} s") from None
    check_messages(done.stdout)
    if done.returncode != 0:
        tail = done.stdout.strip().splitlines()[-1:] or ["no output"]
        raise MappingError(f"yosys exited with status {done.returncode}: {tail[0]}")
    if not stat_path.is_file():
        raise MappingError("yosys wrote no stat report")
    return stat_path.read_text()


def check(liberty_paths, out_dir):
    """Run each design that a given library has cells for, and return the cells found."""
    found = []
    for top, libraries, expected in runs(liberty_paths):
        check_counts(cell_counts(run_yosys(top, libraries, expected, out_dir), top), expected)
        found += expected
    return found


def main(argv):
    parser = Parser(prog="umpire-sheets yosys", description="map small designs onto the Liberty files with yosys")
    parser.add_argument("liberty", nargs="+")
    parser.add_argument("--out-dir", default="build/gates", type=output_folder)
    options = parser.parse_args(argv)

    # inputs are refused before yosys runs
    try:
        runs(options.liberty)
    except (MappingError, OSError) as error:
        print(f"yosys map: {error}", file=sys.stderr)
        sys.exit(2)

    try:
        found = check(options.liberty, options.out_dir)
    except (MappingError, OSError) as error:
        print(f"yosys map: FAIL: {error}")
        sys.exit(1)
    print(f"yosys map: pass ({', '.join(found)} in the netlists)")
    sys.exit(0)


if __name__ == "__main__":
    main(sys.argv[1:])
