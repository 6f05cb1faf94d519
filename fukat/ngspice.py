import ctypes
import os
import re

import numpy as np

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "libngspice.so.0")
COMMAND_LIMIT = 1000
ERROR = re.compile(r"^(stderr )?(error|fatal)\b|\berror:|not found|could not find|singular matrix|timestep too small",
                   re.IGNORECASE)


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


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One circuit loaded once; every analysis after that keeps its mismatch draw."""

    _library = None

    def __init__(self, deck_path, log_path=None):
        if Session._library is not None:
            raise SimulationError("one ngspice session per process")
        self.output = []
        self.exited = None
        self.log = open(log_path, "w") if log_path else None
        library = ctypes.CDLL(LIBRARY)
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_SetBkpt.argtypes = [ctypes.c_double]
        library.ngSpice_SetBkpt.restype = ctypes.c_bool
        # Keep the callbacks referenced, or ctypes frees them under ngspice.
        self._callbacks = (_SEND_CHAR(self._on_text), _SEND_STAT(lambda *_: 0), _EXIT(self._on_exit))
        library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        Session._library = library
        self.library = library
        self.command(f"source {os.path.abspath(deck_path)}", check_errors=True)

    def _on_text(self, text, _ident, _user):
        line = text.decode(errors="replace")
        self.output.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self.exited = status
        return 0

    def command(self, text, check_errors=True):
        # ngspice cuts a command line at 1023 characters and runs the rest as another command.
        if len(text) > COMMAND_LIMIT:
            raise SimulationError(f"command of {len(text)} characters: ngspice would cut it")
        start = len(self.output)
        status = self.library.ngSpice_Command(text.encode())
        new = self.output[start:]
        if status != 0 or self.exited is not None:
            raise SimulationError(f"ngspice failed on '{text}': " + " | ".join(new[-5:]))
        if check_errors:
            bad = [line for line in new if ERROR.search(line.replace("stdout ", "", 1))]
            if bad:
                raise SimulationError(f"ngspice reported on '{text}': " + " | ".join(bad[:5]))
        return new

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def transient(self, step, stop, vectors, maximum=None):
        self.command("destroy all", check_errors=False)
        self.command(f"tran {step} {stop}" + (f" 0 {maximum}" if maximum else ""))
        return {name: self.vector(name) for name in ["time"] + list(vectors)}

    # PAUSED TRANSIENT
    def start(self, step, stop, maximum):
        """A transient that runs until its first pause, or to its end."""
        self.command("destroy all", check_errors=False)
        self.command(f"tran {step} {stop} 0 {maximum}")

    def pause_at(self, time):
        """The running transient halts at its first time point past time; earlier halts are dropped."""
        self.command("delete all", check_errors=False)
        self.command(f"stop when time > {time:.9g}")

    def breakpoint(self, time):
        """A time point exactly at time, for a source corner added while the transient is halted:
        ngspice arms a PWL corner only from the corner before it."""
        if not self.library.ngSpice_SetBkpt(time):
            raise SimulationError(f"ngspice refused a breakpoint at {time:g} s")

    def resume(self):
        self.command("resume")

    def finish(self):
        self.command("delete all", check_errors=False)
        self.command("resume")

    def now(self):
        return float(self.vector("time")[-1])
