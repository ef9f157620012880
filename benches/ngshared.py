"""One ngspice session in this process, through libngspice (ctypes): commands in, real vectors out.

Every line that ngspice prints goes to the log (the bench's stdout, which signoff reads); a line
that signoff would count as an error, or an ngspice exit, raises NgspiceError at the command that
caused it. Used by the trim bench, whose trim and check must be one session."""
from __future__ import annotations

import ctypes
import ctypes.util
import re
import sys

# An operating point that did not converge: ngspice then goes on from a failed one ('source
# stepping failed', its last resort; a failed gmin stepping before it is only a warning) or from
# a transient one ('Transient op').
NOT_CONVERGED = re.compile(r"source stepping failed|Transient op|Timestep too small")
# As signoff counts errors, plus NOT_CONVERGED. One definition for every ngspice run of the project.
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|no such command|" + NOT_CONVERGED.pattern, re.M)


_FIGURE = re.compile(r"^\s*[\w.]+\s*=")


class NgspiceError(RuntimeError):
    """A simulation step failed."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("realdata", ctypes.POINTER(ctypes.c_double)), ("compdata", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)


class Ngspice:
    def __init__(self, log=sys.stdout):
        path = ctypes.util.find_library("ngspice")
        if path is None:
            raise NgspiceError("libngspice not found")
        self.lib = ctypes.CDLL(path)
        self.log = log
        self.errors: list[str] = []
        self.exited = False
        # Keep the callbacks referenced for the life of the session.
        self._cb = (_SEND_CHAR(self._on_char), _SEND_STAT(lambda *a: 0), _EXIT(self._on_exit))
        self.lib.ngSpice_Init(self._cb[0], self._cb[1], self._cb[2], None, None, None, None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)

    def _on_char(self, text, _id, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        # Keep the log free of lines that read as figures ('name = number'): the bench prints its own.
        if _FIGURE.match(line):
            line = "# " + line
        self.log.write(line + "\n")
        if ERROR.search(line):
            self.errors.append(line.strip())
        return 0

    def _on_exit(self, status, _unload, _quit, _id, _user):
        self.exited = True
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def cmd(self, command: str) -> None:
        """Runs one command; raises NgspiceError if ngspice reported an error meanwhile."""
        self.errors.clear()
        self.lib.ngSpice_Command(command.encode())
        self.log.flush()
        if self.errors or self.exited:
            raise NgspiceError(f"'{command}': " + "; ".join(self.errors))

    def real(self, name: str) -> list[float]:
        """The values of a real vector of the current plot (use 'let' to make one)."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.realdata:
            raise NgspiceError(f"no real vector {name}")
        v = info.contents
        return [v.realdata[i] for i in range(v.length)]
