import csv
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..kit.corners import corner as find_corner
from ..kit.description import KitError
from ..kit.netlist import prepare
from ..kit.paths import models_path, netlist_path, osdi_path
from ..measure.stimulus import Edge, Stimulus, StimulusError, pwl_text, ramp
from ..measure.waves import first_crossing
from ..options import Parser, add_jobs, output_folder
from ..spice.decks import subckt_ports
from ..spice.session import Session, SpiceError
from . import verdict

ROOT = Path(__file__).resolve().parents[3]
SCRIPT = ROOT / "sta" / "timed_paths.tcl"
DESIGN = ROOT / "tests" / "cases" / "timed_paths" / "top.v"
CELL = "DFFASRHQNx1_ASAP7_75t_R"
LATCH = "DHLx1_ASAP7_75t_R"
CLOCK_GATE = "ICGx2_ASAP7_75t_R"
CELLS = (CELL, LATCH, CLOCK_GATE)
CORNER = "TT"
TOLERANCE = 0.10
STA_TIMEOUT_S = 120
SUM_TOLERANCE_PS = 0.002
WINDOW_PS = 200.0
STOP_PS = 2500.0
MAX_SLEW_PS = 80.0
FIELDS = ("group", "path", "edge", "delay", "sta_ps", "spice_ps", "error_pct", "ok")
GROUPS = ("flop", "clock gate", "latch")


class GateError(Exception):
    pass


@dataclass(frozen=True)
class Measured:
    path: str
    edge: str
    port: str
    start_ps: float
    port_rising: bool
    delay: str
    group: str = "flop"
    node: str = "ff2d"
    route: tuple[str, ...] = ()

    @property
    def key(self):
        return self.path, self.edge, self.delay

    @property
    def start_pin(self):
        return self.route[0] if self.route else self.port

    @property
    def end_pin(self):
        return self.route[-1] if self.route else "ff2/D"


# Every measured edge starts from a known state. RESETN is asserted at time zero, so ff1/QN is high
# after the operating point. The max path takes the slowest preset arc (when "CLK * SETN"), so the
# first RESETN edge is placed while CLK is high. The min path takes the fastest one, with CLK low, so
# RESETN is released, a clock edge with D high brings QN low again, and RESETN is asserted once more
# while CLK is low. ff3 repeats ff1 behind the clock gate, whose enable is held high. The latch's ld starts
# high, so the first open phase sets Q high, and each later ld edge falls either in an open phase (D to Q)
# or in a closed one, to be passed on at the next opening edge (CLK to Q).
GATED = ("clk", "icg/GCLK", "ff3/CLK", "ff3/QN", "gq")
OPENING = ("clk", "latch/CLK", "latch/Q", "lq")
TRANSPARENT = ("latch/D", "latch/Q", "lq")
MEASURED = (
    Measured("CLK->QN", "fall", "clk", 300.0, True, "max"),
    Measured("CLK->QN", "rise", "clk", 800.0, True, "max"),
    Measured("RESETN->QN", "rise", "rstn", 1500.0, False, "max"),
    Measured("RESETN->QN", "rise", "rstn", 2200.0, False, "min"),
    Measured("CLK->GCLK->QN", "fall", "clk", 300.0, True, "max", "clock gate", "gq", GATED),
    Measured("CLK->GCLK->QN", "rise", "clk", 800.0, True, "max", "clock gate", "gq", GATED),
    Measured("CLK->Q", "rise", "clk", 800.0, True, "max", "latch", "lq", OPENING),
    Measured("CLK->Q", "fall", "clk", 1300.0, True, "max", "latch", "lq", OPENING),
    Measured("D->Q", "fall", "ld", 425.0, False, "max", "latch", "lq", TRANSPARENT),
    Measured("D->Q", "rise", "ld", 1425.0, True, "max", "latch", "lq", TRANSPARENT),
)
EVENTS = (
    ("rstn", 100.0, True),
    ("clk", 300.0, True),
    ("d", 425.0, False),
    ("ld", 425.0, False),
    ("clk", 550.0, False),
    ("ld", 675.0, True),
    ("clk", 800.0, True),
    ("d", 925.0, True),
    ("clk", 1050.0, False),
    ("ld", 1175.0, False),
    ("clk", 1300.0, True),
    ("ld", 1425.0, True),
    ("rstn", 1500.0, False),
    # CLK falls 150 ps after RESETN, because a CLK edge while QN is still rising moves the delay by 1 to 2 %
    ("clk", 1650.0, False),
    ("rstn", 1700.0, True),
    ("clk", 1800.0, True),
    ("clk", 2050.0, False),
    ("rstn", 2200.0, False),
)
INITIAL = {"clk": 0, "d": 1, "rstn": 0, "ld": 1}
INSTANCES = {
    "ff1": (CELL, {"CLK": "clk", "D": "d", "RESETN": "rstn", "SETN": "setn", "QN": "ff2d"}),
    "ff2": (CELL, {"CLK": "clk", "D": "ff2d", "RESETN": "rstn2", "SETN": "setn", "QN": "q"}),
    "icg": (CLOCK_GATE, {"CLK": "clk", "ENA": "en", "SE": "se", "GCLK": "gclk"}),
    "ff3": (CELL, {"CLK": "gclk", "D": "d", "RESETN": "rstn", "SETN": "setn", "QN": "gq"}),
    "latch": (LATCH, {"CLK": "clk", "D": "ld", "Q": "lq"}),
}
SUPPLIES = {"VSS": "0", "VDD": "vdd"}
LOADS = ("q", "gq", "lq")


# OpenSTA report

@dataclass(frozen=True)
class Point:
    pin: str
    edge: str
    time: float


@dataclass
class ReportPath:
    startpoint: str
    endpoint: str
    path_type: str
    points: list[Point] = field(default_factory=list)
    arrival: float | None = None


_NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")
_PHRASES = (
    (re.compile(r"clock \S+ \((rise|fall) edge\)"), 2),
    (re.compile(r"clock source latency"), 2),
    (re.compile(r"clock network delay \((ideal|propagated)\)"), 2),
    (re.compile(r"clock reconvergence pessimism"), 2),
    (re.compile(r"(input|output) external delay"), 2),
    (re.compile(r"time given to startpoint"), 2),
    (re.compile(r"library (setup|hold|recovery|removal) time"), 2),
    (re.compile(r"data (arrival|required) time"), 1),
    (re.compile(r"slack \((MET|VIOLATED)\)"), 1),
)
_PIN = re.compile(r"([\w/\[\]\.]+) \((in|out|\w+)\)")
_HEADER = {"Startpoint": "startpoint", "Endpoint": "endpoint", "Path Group": None, "Path Type": "path_type"}
_COLUMNS = {"Fanout", "Cap", "Slew", "Delay", "Time", "Description"}
_WARNING = re.compile(r"^\s*(Warning|Error)\b")


def check_messages(text):
    """Refuse the whole report if OpenSTA printed any warning or error."""
    found = [line.strip() for line in text.splitlines() if _WARNING.match(line)]
    if found:
        raise GateError(f"OpenSTA printed {len(found)} warning or error line(s), first: {found[0]}")


def _row(line, number):
    """Split one report row into its numbers, its edge mark and what it describes."""
    words = line.split()
    numbers = []
    while words and _NUMBER.fullmatch(words[0]):
        numbers.append(float(words.pop(0)))
    edge = None
    if words and words[0] in ("^", "v"):
        edge = "rise" if words.pop(0) == "^" else "fall"
    description = " ".join(words)
    for phrase, count in _PHRASES:
        if phrase.fullmatch(description):
            if len(numbers) != count:
                raise GateError(f"OpenSTA report line {number}: {count} number(s) expected for "
                                f"'{description}', found {len(numbers)}: {line.strip()}")
            return numbers, edge, description, None
    pin = _PIN.fullmatch(description)
    if pin and edge and 1 <= len(numbers) <= 4:
        return numbers, edge, description, pin.group(1)
    raise GateError(f"OpenSTA report line {number} is not understood: {line.strip()}")


def parse_report(text):
    """Paths from report_checks -format full_clock; any line outside that format is an error."""
    paths = []
    path = None
    state = "outside"
    last_time = None
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if state == "outside":
            if not stripped or stripped == "No paths found.":
                continue
            if not stripped.startswith("Startpoint:"):
                raise GateError(f"OpenSTA report line {number} is not understood: {stripped}")
            path = ReportPath(stripped.split(":", 1)[1].strip(), "", "")
            paths.append(path)
            state = "header"
            continue

        if state == "header":
            key, _, value = stripped.partition(":")
            if key in _HEADER and value:
                if _HEADER[key]:
                    setattr(path, _HEADER[key], value.strip())
            elif not stripped:
                pass
            elif set(stripped.split()) <= _COLUMNS:
                state = "columns"
            else:
                raise GateError(f"OpenSTA report line {number} is not understood: {stripped}")
            continue

        if state == "columns":
            if not set(stripped) == {"-"}:
                raise GateError(f"OpenSTA report line {number}: a ruled line expected, found: {stripped}")
            state = "arrival"
            last_time = None
            continue

        if not stripped or set(stripped) == {"-"}:
            continue
        if state == "required" and stripped == "(Path is unconstrained)":
            # a library with no setup arc on D leaves ff2/D without a check, so only the arrival is reported
            state = "outside"
            continue
        numbers, edge, description, pin = _row(line, number)
        if state == "arrival":
            if description == "data arrival time":
                if last_time is None or abs(numbers[0] - last_time) > SUM_TOLERANCE_PS:
                    raise GateError(f"OpenSTA report line {number}: arrival {numbers[0]} does not match "
                                    f"the last point's time {last_time}")
                path.arrival = numbers[0]
                state = "required"
                continue
            if len(numbers) < 2:
                raise GateError(f"OpenSTA report line {number}: a delay and a time expected: {stripped}")
            delay, time = numbers[-2], numbers[-1]
            if last_time is not None and abs(last_time + delay - time) > SUM_TOLERANCE_PS:
                raise GateError(f"OpenSTA report line {number}: {last_time} + {delay} is not {time}")
            last_time = time
            if pin:
                path.points.append(Point(pin, edge, time))
        elif description.startswith("slack"):
            state = "outside"

    if state != "outside":
        raise GateError("the OpenSTA report ends inside a path")
    return paths


def arrival(paths, port, end_pin, edge, path_type="max", route=()):
    """Arrival at a pin, measured from the start pin's own arrival on the same path.

    A route names every pin of the path from the start pin to the end pin, so that a latch's CLK to Q path
    cannot be taken for its D to Q path, which passes latch/CLK as well.
    """
    found = []
    for path in paths:
        if path.path_type != path_type or not path.points:
            continue
        end = path.points[-1]
        starts = [index for index, point in enumerate(path.points) if point.pin == port]
        if end.pin != end_pin or end.edge != edge or len(starts) != 1:
            continue
        if route and tuple(point.pin for point in path.points[starts[0]:]) != tuple(route):
            continue
        found.append(end.time - path.points[starts[0]].time)
    if len(found) != 1:
        along = f" along {' '.join(route)}" if route else ""
        raise GateError(f"OpenSTA reported {len(found)} {path_type} path(s) from {port} "
                        f"to a {edge} at {end_pin}{along}, not one")
    return found[0]


_CELL = re.compile(r'^[ \t]*cell\s*\(\s*"?([^\s")]+)"?\s*\)', re.M)
_INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((\s*\..*)\);", re.M)
_CONNECTION = re.compile(r"\.(\w+)\((\w+)\)")


def design_instances(text):
    """Cell and pin connections of every instance in the Verilog netlist."""
    return {name: (cell, dict(_CONNECTION.findall(pins))) for cell, name, pins in _INSTANCE.findall(text)}


def liberty_cells(liberty_paths):
    """The given Liberty file that holds each cell of the netlist; every cell must be in exactly one."""
    try:
        needed = sorted({cell for cell, _ in design_instances(Path(DESIGN).read_text()).values()})
    except OSError as error:
        raise GateError(f"{DESIGN}: cannot be read ({error.strerror})") from None
    held = {}
    for path in map(Path, liberty_paths):
        if "\n" in str(path):
            raise GateError(f"{str(path)!r}: a Liberty path with a line break cannot be passed to OpenSTA")
        if not path.is_file():
            raise GateError(f"{path}: no such file")
        try:
            names = set(_CELL.findall(path.read_text()))
        except (OSError, UnicodeDecodeError) as error:
            raise GateError(f"{path}: cannot be read ({error})") from None
        if not names & set(needed):
            raise GateError(f"{path}: holds none of {', '.join(needed)}")
        for name in sorted(names & set(needed)):
            if name in held:
                raise GateError(f"{name} is in both {held[name]} and {path}")
            held[name] = path
    missing = [cell for cell in needed if cell not in held]
    if missing:
        raise GateError(f"{', '.join(missing)} of the netlist is in none of the given Liberty files")
    return held


def run_sta(liberty_paths, slew_ps, load_ff):
    for needed in (SCRIPT, DESIGN):
        if not Path(needed).is_file():
            raise GateError(f"{needed}: no such file")
    liberty_cells(liberty_paths)
    if not shutil.which("sta"):
        raise GateError("OpenSTA (sta) is not on PATH")
    environment = dict(os.environ, TIMED_PATHS_LIBERTIES="\n".join(map(str, liberty_paths)),
                       TIMED_PATHS_NETLIST=str(DESIGN), TIMED_PATHS_SLEW_PS=f"{slew_ps:g}",
                       TIMED_PATHS_LOAD_FF=f"{load_ff:g}")
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise GateError(f"OpenSTA did not finish in {STA_TIMEOUT_S} s") from None
    if done.returncode != 0:
        tail = done.stdout.strip().splitlines()[-1:] or ["no output"]
        raise GateError(f"OpenSTA exited with status {done.returncode}: {tail[0]}")
    return done.stdout


def sta_arrivals(text):
    check_messages(text)
    paths = parse_report(text)
    values = {}
    for measured in MEASURED:
        try:
            values[measured.key] = arrival(paths, measured.start_pin, measured.end_pin, measured.edge,
                                           measured.delay, measured.route)
        except GateError as error:
            values[measured.key] = error
    return values


# transistor level

def stimulus(slew_ps):
    edges = [Edge(pin, at_ps, rising, slew_ps) for pin, at_ps, rising in EVENTS]
    return Stimulus(dict(INITIAL), edges)


def deck(netlists, ports, vdd, temp, models, pwl, load_ff):
    """The netlist of top.v as a deck; netlists and ports are keyed by cell, ports in subckt order."""
    for cell, connections in INSTANCES.values():
        wanted = set(SUPPLIES) | set(connections)
        if set(ports[cell]) != wanted or len(ports[cell]) != len(wanted):
            raise GateError(f"{cell} has ports {' '.join(ports[cell])}, expected {' '.join(sorted(wanted))}")
    lines = [
        f"timed paths through {', '.join(CELLS)}",
        ".options klu method=gear",
        f".temp {temp:g}",
        f".include {models}",
    ]
    lines += [f".include {netlists[cell]}" for cell in CELLS]
    lines += [
        "",
        f"vvdd vdd 0 {vdd:g}",
        f"vsetn setn 0 {vdd:g}",
        f"vrstn2 rstn2 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        "vse se 0 0",
    ]
    lines += [f"v{pin} {pin} 0 pwl({text})" for pin, text in pwl.items()]
    for name, (cell, connections) in INSTANCES.items():
        nodes = SUPPLIES | connections
        lines.append(f"x{name} {' '.join(nodes[port] for port in ports[cell])} {cell}")
    lines += [f"c{node} {node} 0 {load_ff:g}f" for node in LOADS]
    lines.append(".end")
    return "\n".join(lines) + "\n"


_session = None


def session(workdir):
    # libngspice keeps global state, so one session serves every check in a process
    global _session
    if _session is None:
        _session = Session(str(osdi_path()), str(workdir))
    return _session


def measure(waves, vdd, slew_ps):
    """Port 50 % crossing to the output's 50 % crossing for each measured edge, or the reason it is missing."""
    time = waves["time"]
    values = {}
    for measured in MEASURED:
        key = measured.key
        begin = (measured.start_ps - ramp(slew_ps)) * 1e-12
        start = first_crossing(time, waves[f"v({measured.port})"], vdd / 2, measured.port_rising, begin)
        if start is None:
            values[key] = GateError(f"{measured.port} has no 50 % crossing after {begin * 1e12:g} ps")
            continue
        end = first_crossing(time, waves[f"v({measured.node})"], vdd / 2, measured.edge == "rise", start)
        if end is None or end - start > WINDOW_PS * 1e-12:
            values[key] = GateError(f"{measured.end_pin} does not {measured.edge} within {WINDOW_PS:g} ps of the "
                                    f"{measured.port} edge at {start * 1e12:.1f} ps")
            continue
        values[key] = (end - start) * 1e12
    return values


def spice_arrivals(out_dir, slew_ps, load_ff):
    corner = find_corner(CORNER)
    netlists, ports = {}, {}
    for cell in CELLS:
        netlists[cell] = prepare(cell, netlist_path(), Path(out_dir) / "netlists")
        try:
            ports[cell] = subckt_ports(Path(netlists[cell]).read_text(), cell)
        except ValueError as error:
            raise GateError(f"{netlists[cell]}: {error}") from None
    vdd = corner.vdd
    pwl = {pin: pwl_text(stimulus(slew_ps).pwl(pin, vdd)) for pin in INITIAL}
    text = deck(netlists, ports, vdd, corner.temp, models_path(corner), pwl, load_ff)
    vectors = sorted({f"v({node})" for measured in MEASURED for node in (measured.port, measured.node)})
    run = session(Path(out_dir) / "spice").run(text, [f"tran 1p {STOP_PS:g}p 0 1p"], STOP_PS * 1e-12, vectors)
    if not run.ok:
        raise GateError(f"ngspice run failed: {run.message}")
    return measure(run.waves, vdd, slew_ps)


# comparison

def compare(sta_ps, spice_ps, tolerance=TOLERANCE):
    """Relative error in percent and whether it is within the tolerance of the SPICE value."""
    if sta_ps is None or spice_ps is None or spice_ps <= 0:
        return None, False
    error = sta_ps - spice_ps
    return 100.0 * error / spice_ps, abs(error) <= tolerance * spice_ps


def rows(sta, spice):
    table = []
    for measured in MEASURED:
        key = measured.key
        sta_ps, spice_ps = sta.get(key), spice.get(key)
        notes = [str(value) for value in (sta_ps, spice_ps) if isinstance(value, Exception)]
        if key not in sta:
            notes.append("no OpenSTA number")
        if key not in spice:
            notes.append("no ngspice number")
        sta_ps = sta_ps if isinstance(sta_ps, float) else None
        spice_ps = spice_ps if isinstance(spice_ps, float) else None
        error_pct, ok = compare(sta_ps, spice_ps)
        if error_pct is None and not notes:
            notes.append(f"no relative error of {_cell(sta_ps)} ps against {_cell(spice_ps)} ps")
        if error_pct is not None and not ok:
            notes.append(f"beyond {TOLERANCE * 100:g} %")
        outcome = verdict.outcome(error_pct is not None, ok)
        table.append({"group": measured.group, "path": measured.path, "edge": measured.edge,
                      "delay": measured.delay, "sta_ps": sta_ps, "spice_ps": spice_ps, "error_pct": error_pct,
                      "outcome": outcome, "ok": outcome == verdict.WITHIN, "note": "; ".join(notes)})
    return table


def write_csv(table, out_dir):
    path = Path(out_dir) / "timed_paths.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS + ("note",))
        writer.writeheader()
        for row in table:
            writer.writerow({key: _cell(row[key]) for key in writer.fieldnames})
    return path


def _cell(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.3f}"
    return str(value)


def settings(slew_ps, load_ff):
    # the stimulus leaves 125 ps between a clock edge and the next D edge
    if not 0 < slew_ps <= MAX_SLEW_PS:
        raise GateError(f"slew {slew_ps:g} ps must be above 0 and at most {MAX_SLEW_PS:g} ps")
    if load_ff < 0:
        raise GateError(f"load {load_ff:g} fF is negative")


def check(liberty_paths, out_dir, slew_ps=20.0, load_ff=2.0):
    settings(slew_ps, load_ff)
    sta = sta_arrivals(run_sta(liberty_paths, slew_ps, load_ff))
    spice = spice_arrivals(out_dir, slew_ps, load_ff)
    table = rows(sta, spice)
    write_csv(table, out_dir)
    return table


def summary(table):
    """One line for each group of rows, and the verdict over all of them. A row without both numbers is
    undecided, never outside the tolerance."""
    lines = []
    for group in GROUPS:
        members = [row["outcome"] for row in table if row["group"] == group]
        within, past, undecided = verdict.counted(members)
        line = f"{group} paths: {within} of {len(members)} within {TOLERANCE * 100:g} %"
        if past:
            line += f", {past} measured past it"
        if undecided:
            line += f", {undecided} undecided"
        lines.append(line)
    return lines + verdict.lines("paths", [row["outcome"] for row in table], "paths", f"{TOLERANCE * 100:g} %",
                                 f"measured past {TOLERANCE * 100:g} %")


def main(argv):
    parser = Parser(prog="umpire-sheets paths", description="OpenSTA arrivals against ngspice")
    parser.add_argument("liberty", nargs="+")
    parser.add_argument("--out-dir", default="build/gates", type=output_folder)
    parser.add_argument("--slew-ps", type=float, default=20.0)
    parser.add_argument("--load-ff", type=float, default=2.0)
    add_jobs(parser, help="worker processes, checked as for the other commands; the one ngspice run is made in this process")
    options = parser.parse_args(argv)

    # inputs are refused before any run
    try:
        settings(options.slew_ps, options.load_ff)
        liberty_cells(options.liberty)
    except GateError as error:
        print(f"timed paths: {error}", file=sys.stderr)
        sys.exit(2)

    try:
        table = check(options.liberty, options.out_dir, options.slew_ps, options.load_ff)
    except (GateError, KitError, SpiceError, StimulusError, OSError) as error:
        print(f"timed paths: FAIL, undecided: {error}")
        sys.exit(verdict.EXIT[verdict.UNDECIDED])

    print(f"{'path':<15}{'edge':<6}{'delay':<7}{'sta ps':>9}{'spice ps':>10}{'error %':>9}  result")
    for row in table:
        print(f"{row['path']:<15}{row['edge']:<6}{row['delay']:<7}{_cell(row['sta_ps']):>9}"
              f"{_cell(row['spice_ps']):>10}{_cell(row['error_pct']):>9}  "
              f"{'ok' if row['ok'] else verdict.MARK[row['outcome']] + ' ' + row['note']}")
    for line in summary(table):
        print(line)
    sys.exit(verdict.exit_status([row["outcome"] for row in table]))


if __name__ == "__main__":
    main(sys.argv[1:])
