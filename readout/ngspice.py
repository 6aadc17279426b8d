"""Shared ngspice session."""
import ctypes
import ctypes.util
import os
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    """ngspice reported an error or gave no result."""


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(_Complex)), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _library():
    for name in (os.environ.get("NGSPICE_LIBRARY"), ctypes.util.find_library("ngspice"), "libngspice.so.0"):
        if name:
            try:
                return ctypes.CDLL(name)
            except OSError:
                continue
    raise SpiceError("libngspice is not installed")


class Session:
    """One libngspice instance; commands run to completion before they return.

    Lines that ngspice prints go to `lines`, and every command checks them for errors.
    """

    def __init__(self, log=None):
        self.lines = []
        self.log = log
        self.exited = False
        self.library = _library()
        # Keep the callbacks referenced, or ctypes frees them under ngspice.
        self._callbacks = (_PRINT(self._printed), _STATUS(lambda *_: 0), _EXIT(self._exit),
                           _DATA(lambda *_: 0), _INIT(lambda *_: 0), _RUNNING(lambda *_: 0))
        printed, status, exit_, data, init, running = self._callbacks
        self.library.ngSpice_Init(printed, status, exit_, data, init, running, None)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p

    def _printed(self, text, _identity, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            self.log(line)
        return 0

    def _exit(self, status, _unload, _quit, _identity, _user):
        self.exited = True
        return 0

    def command(self, text):
        """Run one command; raise on an error line that it printed."""
        start = len(self.lines)
        if self.library.ngSpice_Command(text.encode()) != 0 or self.exited:
            raise SpiceError(f"ngspice refused '{text}'")
        errors = [line for line in self.lines[start:] if _is_error(line)]
        if errors:
            raise SpiceError(f"'{text}': {errors[0]}")
        return self.lines[start:]

    def load(self, path):
        """Read a deck as a new circuit."""
        path = Path(path)
        if not path.is_file():
            raise SpiceError(f"{path} is missing")
        return self.command(f"source {path}")

    def plot(self):
        return self.library.ngSpice_CurPlot().decode()

    def vector(self, name):
        """A real vector of the current plot, as an array."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0 or not info.contents.real:
            raise SpiceError(f"no vector {name} in plot {self.plot()}")
        length = info.contents.length
        return np.ctypeslib.as_array(info.contents.real, shape=(length,)).copy()

    def complex_vector(self, name):
        """A complex vector of the current plot (an AC result), as an array."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0 or not info.contents.complex:
            raise SpiceError(f"no complex vector {name} in plot {self.plot()}")
        length = info.contents.length
        pairs = np.ctypeslib.as_array(ctypes.cast(info.contents.complex, ctypes.POINTER(ctypes.c_double)), shape=(2 * length,))
        return pairs[0::2] + 1j * pairs[1::2]


def started(osdi=(), folder=None):
    """A session on one thread, with compiled models loaded and includes read from folder.

    The shared library reads no start-up file, so the kit's and the project's models are loaded here.
    """
    session = Session()
    session.command("set num_threads=1")
    session.command("set ng_nomodcheck")
    if folder is not None:
        session.command(f"setcs sourcepath = ( $sourcepath {folder} )")
    for path in osdi:
        session.command(f"osdi {path}")
    return session


def _is_error(line):
    # A singular matrix or a failed gmin stepping is only a warning, because ngspice goes on to
    # step the sources; it prints an error line if the operating point fails in the end.
    lowered = line.lower()
    return (lowered.startswith("error") or "error:" in lowered or "timestep too small" in lowered
            or "no such vector" in lowered or "aborted" in lowered or "iteration limit" in lowered)
