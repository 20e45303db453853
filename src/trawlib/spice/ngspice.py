import ctypes
import ctypes.util
import os

import numpy as np


class NgspiceError(RuntimeError):
    pass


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
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# lines that void a run, matched in lower case
_ERROR_MARKS = (
    "error",
    "timestep too small",
    "singular matrix",
    "gmin stepping failed",
    "source stepping failed",
    "could not find",
    "unknown",
    "aborted",
)


def library_path():
    path = os.environ.get("TRAWLIB_LIBNGSPICE")
    if path:
        return path
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise NgspiceError("libngspice not found (set TRAWLIB_LIBNGSPICE to its path)")
    return found


class Ngspice:
    """One libngspice instance; a process may hold only one."""

    _instance = None

    def __init__(self, path=None):
        if Ngspice._instance is not None:
            raise NgspiceError("libngspice is already loaded in this process")
        self.lib = ctypes.CDLL(path or library_path())
        self.output = []
        self.exited = None
        self._callbacks = (
            _SEND_CHAR(self._on_char),
            _SEND_STAT(lambda text, ident, user: 0),
            _CONTROLLED_EXIT(self._on_exit),
            _SEND_DATA(lambda data, count, ident, user: 0),
            _SEND_INIT_DATA(lambda data, ident, user: 0),
            _BG_RUNNING(lambda running, ident, user: 0),
        )
        self.lib.ngSpice_Init.argtypes = [
            _SEND_CHAR, _SEND_STAT, _CONTROLLED_EXIT, _SEND_DATA, _SEND_INIT_DATA, _BG_RUNNING,
            ctypes.c_void_p,
        ]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_SetBkpt.argtypes = [ctypes.c_double]
        self.lib.ngSpice_SetBkpt.restype = ctypes.c_bool
        self.lib.ngSpice_Init(*self._callbacks, None)
        Ngspice._instance = self
        self._check("initialisation")

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.output.append(line)
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = status
        return status

    def _errors(self, lines):
        found = []
        for line in lines:
            lower = line.lower()
            if any(mark in lower for mark in _ERROR_MARKS) and "warning" not in lower:
                found.append(line.strip())
        return found

    def _check(self, what, start=0):
        if self.exited is not None:
            raise NgspiceError(f"ngspice exited with status {self.exited} during {what}")
        errors = self._errors(self.output[start:])
        if errors:
            raise NgspiceError(f"{what}: " + " | ".join(errors[:5]))

    def command(self, text):
        start = len(self.output)
        if self.exited is not None:
            raise NgspiceError(f"ngspice has exited, cannot run '{text}'")
        status = self.lib.ngSpice_Command(text.encode())
        self._check(f"'{text}'", start)
        if status != 0:
            tail = " | ".join(line.strip() for line in self.output[start:][-3:])
            raise NgspiceError(f"'{text}' returned {status}" + (f": {tail}" if tail else ""))
        return self.output[start:]

    def breakpoint(self, seconds):
        """Add a breakpoint to the transient in progress (paused by a stop)."""
        if not self.lib.ngSpice_SetBkpt(seconds):
            raise NgspiceError(f"ngspice refused a breakpoint at {seconds:.6g} s")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise NgspiceError(f"no vector '{name}' in plot {self.current_plot()}")
        vector = info.contents
        if not vector.v_realdata or vector.v_length <= 0:
            raise NgspiceError(f"vector '{name}' is empty or complex")
        return np.ctypeslib.as_array(vector.v_realdata, shape=(vector.v_length,)).copy()

    def current_plot(self):
        return self.lib.ngSpice_CurPlot().decode()
