"""One ngspice session in this process, through the shared library, so that a search keeps one mismatch draw."""

import ctypes
import ctypes.util
import os
import re
import sys
from pathlib import Path

# the transient fallback's operating point is refused, because it is the state after a fixed time of transient,
# settled or not
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Undefined parameter|Transient op (started|finished)")


KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimulationError(RuntimeError):
    pass


def run_bench(name, main):
    """Run a command bench: a simulator, parse or file fault ends it with one line on stderr and exit status 1."""
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"* cpu time: {cpu_seconds():.1f} s", flush=True)


def cpu_seconds():
    """User and system time of this process and of the simulators it waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def startup():
    """ngspice commands that load the kit's compiled device models, as signoff's own runs do."""
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for model in OSDI:
        if not (KIT_MODELS / model).is_file():
            raise SimulationError(f"no compiled model {KIT_MODELS / model}")
        lines.append(f"osdi '{KIT_MODELS / model}'")
    return lines


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """Commands go in one at a time; every line ngspice writes is kept, echoed, and scanned for errors."""

    def __init__(self, echo=print, library=None):
        self.echo, self.lines, self.exited = echo, [], None
        self.library = ctypes.CDLL(library or ctypes.util.find_library("ngspice") or "libngspice.so")
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        # the callbacks must outlive the session, or ngspice calls freed code
        self.callbacks = (SEND_CHAR(self._output), SEND_STAT(lambda *_: 0), EXIT(self._exit), None, None, RUNNING(lambda *_: 0))
        if self.library.ngSpice_Init(*self.callbacks, None) != 0:
            raise SimulationError("ngspice did not start")

    def _output(self, text, _id, _user):
        line = text.decode(errors="replace").split(" ", 1)[-1]
        self.lines.append(line)
        self.echo(line)
        return 0

    def _exit(self, status, _unload, _quit, _id, _user):
        self.exited = status
        return 0

    def command(self, text):
        start = len(self.lines)
        self.library.ngSpice_Command(text.encode())
        errors = [line for line in self.lines[start:] if ERROR.search(line)]
        if errors or self.exited is not None:
            raise SimulationError(f"ngspice, at '{text}': {errors[0] if errors else f'exit {self.exited}'}")

    def value(self, name, index=-1):
        """One point of a vector of the current plot, the last one unless index says otherwise."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 1:
            raise SimulationError(f"ngspice has no vector {name}")
        length = info.contents.length
        if not -length <= index < length:
            raise SimulationError(f"ngspice's vector {name} has no point {index} (length {length})")
        return info.contents.real[index % length]

    def vector(self, name):
        """Every point of a vector of the current plot."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 1:
            raise SimulationError(f"ngspice has no vector {name}")
        return [info.contents.real[index] for index in range(info.contents.length)]

    def nodes(self, point=-1):
        """{node: volts} at one point of the current plot, the last one by default, branch currents left out."""
        names = self.library.ngSpice_AllVecs(self.library.ngSpice_CurPlot())
        result, index = {}, 0
        while names and names[index]:
            name = names[index].decode()
            index += 1
            if "#" not in name and not name.endswith("-sweep"):
                result[name] = self.value(name, point)
        if not result:
            raise SimulationError("ngspice has no node voltages in its current plot")
        return result
