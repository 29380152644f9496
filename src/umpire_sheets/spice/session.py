import ctypes
import ctypes.util
import os
import re
from dataclasses import dataclass, field

import numpy as np

LIBRARY_NAMES = ("/usr/local/lib/libngspice.so", "libngspice.so.0", "libngspice.so")


@dataclass(frozen=True)
class LinePattern:
    name: str
    regex: re.Pattern
    fails: bool
    reason: str
    # a harmless line that passes only when a later line of the same output matches this
    needs: re.Pattern | None = None


# the first pattern that matches decides, so the harmless ones come first and the general error last
LINE_PATTERNS = (
    LinePattern("gmin_resolved_singular",
                re.compile(r"^stderr Warning: singular matrix:\s+check node (n\.xdut\.nm8#t|xdut\.n_se_3)$"), False,
                "the kit's ICGx2 starts its operating point singular on these two nodes, and dynamic gmin stepping "
                "then completes it", re.compile(r"Dynamic gmin stepping completed")),
    LinePattern("singular_matrix", re.compile(r"singular", re.I), True,
                "a node without a DC path or a loop of voltage sources, even where the transient then runs"),
    LinePattern("timestep_too_small", re.compile(r"timestep too small", re.I), True,
                "the operating point failed or the transient stopped before its stop time"),
    LinePattern("no_convergence", re.compile(r"not converge|non-convergence|without convergence", re.I), True,
                "Newton iteration gave up"),
    LinePattern("aborted", re.compile(r"\baborted\b", re.I), True, "the analysis was abandoned"),
    LinePattern("no_such", re.compile(r"\bno such\b", re.I), True,
                "an alter or a command names a device, parameter or command that is not there"),
    LinePattern("unknown", re.compile(r"\bunknown\b", re.I), True,
                "the deck names a subcircuit, device or parameter that ngspice does not know"),
    LinePattern("cannot", re.compile(r"\bcan(not|'t)\b", re.I), True,
                "a model or file is missing, or libngspice must be reset"),
    LinePattern("dropped_instance", re.compile(r"is not a valid \S+ instance line", re.I), True,
                "ngspice leaves the element out and simulates the rest of the circuit"),
    LinePattern("error", re.compile(r"\berror", re.I), True, "the deck, a command or an analysis failed"),
)


# a stored state is solved with its nodes held by .ic, whose first Newton steps can be singular on any node of the
# held loop; such a step is harmless where a stepping method then completes the point, which the run's output
# check at 1 ps then confirms
STEPPED = LinePattern("stepped_singular", re.compile(r"^stderr Warning: singular matrix:\s+check node \S+$"), False,
                      "a held stored state's operating point passes a singular step that gmin or source stepping "
                      "then completes", re.compile(r"(Dynamic gmin|True gmin|Source) stepping completed"))


def line_pattern(line, stepped=False):
    patterns = ((STEPPED,) if stepped else ()) + LINE_PATTERNS
    return next((pattern for pattern in patterns if pattern.regex.search(line)), None)


def failure(line, later=(), stepped=False):
    """The line, stripped, when it fails the load or run, else None; later holds the lines printed after it, and
    stepped admits the singular steps of a held stored state's operating point."""
    pattern = line_pattern(line, stepped)
    if pattern is None:
        return None
    if pattern.fails or (pattern.needs is not None and not any(pattern.needs.search(text) for text in later)):
        return line.strip()
    return None


def failures(lines, stepped=False):
    return [found for at, line in enumerate(lines) for found in [failure(line, lines[at + 1:], stepped)] if found]


class SpiceError(Exception):
    pass


@dataclass
class Run:
    ok: bool
    message: str
    waves: dict[str, np.ndarray] = field(default_factory=dict)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_path():
    for name in LIBRARY_NAMES:
        if os.path.isabs(name) and os.path.exists(name):
            return name
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise SpiceError("libngspice is not installed (looked for " + ", ".join(LIBRARY_NAMES) + ")")
    return found


class Session:
    """One libngspice instance for one worker process, one circuit loaded at a time."""

    _loaded = None

    def __init__(self, osdi, workdir):
        if Session._loaded is not None:
            raise SpiceError("libngspice holds global state, so a process has one session")
        if not os.path.exists(osdi):
            raise SpiceError(f"{osdi}: no such OSDI file")
        os.makedirs(workdir, exist_ok=True)
        self.workdir = workdir
        self.lines = []
        self.exited = None
        self._lib = ctypes.CDLL(library_path())
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)

        # the callbacks must outlive the library's use of them
        self._callbacks = (_SEND_CHAR(self._char), _SEND_STAT(lambda *args: 0), _EXIT(self._exit))
        self._lib.ngSpice_Init(*self._callbacks, None, None, None, None)
        Session._loaded = self
        self.command("set num_threads=1")
        self.command(f"osdi {osdi}")
        self.lines.clear()
        self.command("version -s")
        found = [match.group(0) for line in self.lines for match in [re.search(r"ngspice-\S+", line)] if match]
        self.version = found[0] if found else ""
        if not self.version:
            raise SpiceError("libngspice printed no version")
        self.deck = None

    def _char(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        status = self._lib.ngSpice_Command(text.encode())
        if self.exited is not None:
            raise SpiceError(f"ngspice exited with status {self.exited} on: {text}")
        return status

    def load(self, deck_text):
        if deck_text == self.deck:
            return
        if self.deck is not None:
            self.command("remcirc")
        path = os.path.join(self.workdir, "deck.sp")
        with open(path, "w") as handle:
            handle.write(deck_text)
        self.lines.clear()
        self.command(f"source {path}")
        errors = failures(self.lines)
        if errors:
            self.deck = None
            raise SpiceError("the deck did not load: " + errors[0])
        self.deck = deck_text

    def vector(self, name):
        pointer = self._lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            return None
        info = pointer.contents
        if not info.v_realdata or info.v_length <= 0:
            return None
        return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()

    def names(self):
        """The vectors of the current plot."""
        found = self._lib.ngSpice_AllVecs(self._lib.ngSpice_CurPlot())
        names = []
        while found and found[len(names)]:
            names.append(found[len(names)].decode())
        return names

    def operating_point(self, deck_text, commands, stepped=False):
        """Apply the alter commands and the closing op command, and return every node voltage."""
        return self._analysis(deck_text, commands, self._point, stepped)

    def _point(self):
        # an op gives one value a node, a transient's operating point is its first time point
        waves = {name: self.vector(name) for name in self.names() if "#" not in name and name != "time"}
        if not waves or any(values is None or len(values) < 1 for values in waves.values()):
            return Run(False, "the operating point holds no node voltages")
        return Run(True, "", {name: values[:1] for name, values in waves.items()})

    def run(self, deck_text, commands, stop, vectors):
        """Apply the alter commands and the closing tran command, and return the named vectors."""
        return self._analysis(deck_text, commands, lambda: self._transient(stop, vectors))

    def _transient(self, stop, vectors):
        waves = {"time": self.vector("time")}
        for name in vectors:
            waves[name] = self.vector(name)
        missing = [name for name, values in waves.items() if values is None]
        if missing:
            return Run(False, "no vector " + ", ".join(missing))
        if waves["time"][-1] < stop * (1 - 1e-9):
            return Run(False, f"the transient stopped at {waves['time'][-1]:.4g} s of {stop:.4g} s")
        return Run(True, "", waves)

    def _analysis(self, deck_text, commands, read, stepped=False):
        self.load(deck_text)
        self.lines.clear()
        try:
            for text in commands:
                status = self.command(text)
                errors = failures(self.lines, stepped)
                if status != 0 or errors:
                    return Run(False, errors[0] if errors else f"ngspice returned {status} on: {text}")
            return read()
        finally:
            self.command("destroy all")
