"""ngspice shared library"""

import ctypes
import math
import os
import re

LIBRARY = "/usr/local/lib/libngspice.so"

# Lines that void a run. ngspice only warns of the last group and then goes on with clipped
# model parameters, a missing initial condition, a floating node that its transient fallback
# fills in or the first of two subcircuits of one name, so they are treated as errors too.
ERROR = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|Undefined parameter|"
    r"Unable to open input file|could not find a valid modelname|unknown subckt|"
    r"Too (few|many) parameters for subcircuit|circuit not parsed|no circuit loaded|"
    r"Warning from checkvalid|Warning: (upper|lower) limit|IC on non-existent node|singular matrix|"
    r"redefinition of \.subckt",
    re.I)


class SimulationError(Exception):
    """ngspice could not load or simulate the circuit."""


def kit_environment(folder):
    """Environment for a batch ngspice run with the kit's start-up settings, as the sign-off runs it.

    The kit's spinit selects ngbehavior=hsa, which changes how W and nf are read, so a run without
    it simulates another circuit than the sign-off does.
    """
    spinit = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "ngspice", "spinit")
    try:
        with open(spinit) as kit_file:
            lines = [line.strip() for line in kit_file if line.strip() and not line.lstrip().startswith("*")]
    except OSError as error:
        raise SimulationError(f"cannot read the kit's ngspice start-up file {spinit}: {error.strerror}") from None
    if "set ngbehavior=hsa" not in lines:
        raise SimulationError(f"{spinit} no longer selects ngbehavior=hsa")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("\n".join(lines + ["set num_threads=1"]) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                    ctypes.c_int, ctypes.c_void_p)
_BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Ngspice:
    """One ngspice instance in this process. The library holds global state, so make only one."""

    def __init__(self, log_path=None, library=LIBRARY):
        try:
            self._lib = ctypes.CDLL(library)
        except OSError as error:
            raise SimulationError(f"cannot load {library}: {error}") from None
        self._lib.ngSpice_Init.restype = ctypes.c_int
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.restype = ctypes.c_int
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p

        self.lines = []
        self.exited = None
        self.fallbacks = 0
        self._log = open(log_path, "w") if log_path else None

        # Keep the callbacks referenced, because ngspice calls them long after this returns.
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(self._on_stat),
                           _CONTROLLED_EXIT(self._on_exit), _BACKGROUND(self._on_background))
        send_char, send_stat, controlled_exit, background = self._callbacks
        self._lib.ngSpice_Init(send_char, send_stat, controlled_exit, None, None, background, None)
        self.command("set num_threads=1")
        self._run_user_init()

    def _run_user_init(self):
        """Run the start-up file that batch ngspice would read. The shared library skips it."""
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder or not os.path.isfile(os.path.join(folder, ".spiceinit")):
            return
        with open(os.path.join(folder, ".spiceinit")) as init:
            for line in init:
                if line.strip() and not line.lstrip().startswith("*"):
                    self.command(line.strip())

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ", "", line)
        self.lines.append(line)
        if self._log:
            self._log.write(line + "\n")
            self._log.flush()
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, immediate, quit, ident, user):
        self.exited = status
        return 0

    def _on_background(self, running, ident, user):
        return 0

    def command(self, text):
        """Run one control command and raise on any error line it printed."""
        if self.exited is not None:
            raise SimulationError(f"ngspice has exited with status {self.exited}")
        start = len(self.lines)
        status = self._lib.ngSpice_Command(text.encode())
        printed = self.lines[start:]
        errors = [re.sub(r"^(error|warning)\s*:\s*", "", line.strip(), flags=re.I) for line in printed if ERROR.search(line)]
        if errors:
            raise SimulationError(f"ngspice, {text}: {errors[0]}")
        if status != 0:
            raise SimulationError(f"ngspice, {text}: returned {status}")
        if self.exited is not None:
            raise SimulationError(f"ngspice, {text}: exited with status {self.exited}")
        return printed

    def source(self, path):
        self.command(f"source {path}")

    def value(self, name):
        """The last point of a real vector of the current plot."""
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.v_length < 1 or not info.contents.v_realdata:
            raise SimulationError(f"no vector {name} in plot {self.plot()}")
        number = info.contents.v_realdata[info.contents.v_length - 1]
        if not math.isfinite(number):
            raise SimulationError(f"vector {name} is {number}")
        return number

    def vector(self, name):
        """A whole vector of the current plot, as a list of floats or of complex numbers."""
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.v_length < 1:
            raise SimulationError(f"no vector {name} in plot {self.plot()}")
        length = info.contents.v_length
        if info.contents.v_realdata:
            values = info.contents.v_realdata[:length]
        elif info.contents.v_compdata:
            pairs = ctypes.cast(info.contents.v_compdata, ctypes.POINTER(ctypes.c_double * 2))
            values = [complex(*pairs[index]) for index in range(length)]
        else:
            raise SimulationError(f"vector {name} holds no data")
        if not all(math.isfinite(abs(value)) for value in values):
            raise SimulationError(f"vector {name} holds a value that is not finite")
        return values

    def plot(self):
        name = self._lib.ngSpice_CurPlot()
        return name.decode() if name else ""

    def operating_point(self, *nodes):
        """Solve the operating point and return the voltages of the nodes."""
        before = self.plot()
        printed = self.command("op")
        if self.plot() == before:
            raise SimulationError("op made no new plot")
        self.fallbacks += any("transient op" in line.lower() for line in printed)
        return {node: self.value(node) for node in nodes}

    def close(self):
        if self._log:
            self._log.close()
            self._log = None
