"""One ngspice session in this process, through the shared library."""
import ctypes
import ctypes.util
import os

import numpy as np


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Lines on stderr that ngspice prints for a working run
BENIGN = ("warning", "note:", "using sparse", "using klu", "doing analysis", "reference value",
          "no. of data rows", "total analysis time", "option scale")


def _library():
    for candidate in (os.environ.get("NGSPICE_LIBRARY"), "/usr/local/lib/libngspice.so",
                      ctypes.util.find_library("ngspice")):
        if candidate and os.path.exists(candidate):
            return ctypes.CDLL(candidate)
    raise SimulationError("libngspice not found")


class Session:
    """A deck loaded once and run many times with alterparam and reset."""

    def __init__(self, log_path=None):
        self.lines = []
        self.errors = []
        self.exited = None
        self._log = open(log_path, "a") if log_path else None
        self._lib = _library()
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *args: 0), _EXIT(self._exit))
        self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                               None, None, None, None)
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        for line in ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"):
            self.command(line)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self._log:
            self._log.write(line + "\n")
        stream, _, message = line.partition(" ")
        lower = message.lower()
        failed = any(word in lower for word in ("error", "aborted", "too small", "singular", "failed"))
        if stream == "stderr" and failed and not lower.startswith(BENIGN):
            self.errors.append(message)
        return 0

    def _exit(self, status, unload, quit_request, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        start = len(self.lines)
        self.errors.clear()
        status = self._lib.ngSpice_Command(text.encode())
        if status != 0 or self.errors or self.exited is not None:
            raise SimulationError(f"ngspice failed on '{text}': " + "; ".join(self.errors or self.lines[start:][-5:]))
        return [line.partition(" ")[2] for line in self.lines[start:]]

    def load(self, deck):
        self.command(f"source {deck}")

    def run(self):
        self.command("run")

    def rerun(self, **params):
        for name, value in params.items():
            self.command(f"alterparam {name}={value:.9g}")
        self.command("reset")
        self.command("run")

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0 or not info.contents.real:
            raise SimulationError(f"no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def measure(self, text):
        """A .meas-style line; a failed measure raises, since ngspice keeps an old value."""
        lines = self.command(f"meas {text}")
        name = text.split()[1]
        for line in lines:
            words = line.replace("=", " = ").split()
            if len(words) >= 3 and words[0].lower() == name.lower() and words[1] == "=":
                return float(words[2])
        raise SimulationError(f"measure {name} failed: " + " ".join(lines))
