import argparse
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
DESIGN = ROOT / "tests" / "cases" / "yosys" / "flops.v"
TOP = "flops"
CELL = "DFFASRHQNx1_ASAP7_75t_R"
YOSYS_TIMEOUT_S = 300
_MESSAGE = re.compile(r"^\s*(Warning|ERROR):\s*(.*)")

# yosys warns about every process with both an asynchronous set and reset, whatever the library
EXPECTED_WARNINGS = (re.compile(r"Complex async reset for dff `\\q_async'\."),)


class MappingError(Exception):
    pass


def script(liberty_path, stat_path, netlist_path):
    liberty = f'"{liberty_path}"'
    return "; ".join([
        f"read_liberty -lib {liberty}",
        f'read_verilog "{DESIGN}"',
        f"synth -top {TOP}",
        f"dfflibmap -liberty {liberty}",
        f"hierarchy -check -top {TOP}",
        f'tee -q -o "{stat_path}" stat -json',
        f'write_verilog -noattr "{netlist_path}"',
    ])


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


def cell_counts(stat_text):
    try:
        design = json.loads(stat_text)["modules"]
        counts = design[f"\\{TOP}"]["num_cells_by_type"]
    except (ValueError, KeyError, TypeError) as error:
        raise MappingError(f"the yosys stat report cannot be read ({type(error).__name__}: {error})") from None
    if not isinstance(counts, dict) or not all(isinstance(value, int) for value in counts.values()):
        raise MappingError("the yosys stat report has no cell counts for the top module")
    return counts


def check_counts(counts):
    flops = [name for name in counts if name.startswith("$") and re.search(r"dff|latch|^\$_?sr", name, re.I)]
    if flops:
        raise MappingError(f"flip-flops left unmapped after dfflibmap: {', '.join(sorted(flops))}")
    if counts.get(CELL, 0) < 1:
        mapped = ", ".join(f"{name} {count}" for name, count in sorted(counts.items())) or "no cells"
        raise MappingError(f"{CELL} is missing from the mapped netlist ({mapped})")


def run_yosys(liberty_path, out_dir):
    if not shutil.which("yosys"):
        raise MappingError("yosys is not on PATH")
    for needed in (liberty_path, DESIGN):
        if not Path(needed).is_file():
            raise MappingError(f"{needed}: no such file")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    stat_path = out_dir / "yosys_stat.json"
    stat_path.unlink(missing_ok=True)
    command = ["yosys", "-q", "-l", str(out_dir / "yosys_map.log"),
               "-p", script(Path(liberty_path).resolve(), stat_path, out_dir / "flops_mapped.v")]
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


def check(liberty_path, out_dir):
    check_counts(cell_counts(run_yosys(liberty_path, out_dir)))


def main(argv):
    parser = argparse.ArgumentParser(prog="yosys_map", description=f"map flops onto {CELL} with yosys")
    parser.add_argument("liberty")
    parser.add_argument("--out-dir", default="build/gates")
    options = parser.parse_args(argv)
    try:
        check(options.liberty, options.out_dir)
    except (MappingError, OSError) as error:
        print(f"yosys map: FAIL: {error}")
        sys.exit(1)
    print(f"yosys map: pass ({CELL} in the mapped netlist)")
    sys.exit(0)


if __name__ == "__main__":
    main(sys.argv[1:])
