"""ngspice shared library"""
import ctypes
import os
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = [PDK / "libs.tech/ngspice/osdi" / name
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
FAILURE_WORDS = ("error", "too small", "singular", "aborted")


class SimulationError(Exception):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def failure_line(line):
    """Whether a line of ngspice output reports a failed simulation."""
    body = line.split(" ", 1)[-1].lower()
    return any(word in body for word in FAILURE_WORDS)


class Ngspice:
    """ngspice as a shared library, so that a transient can halt, take new source values and resume.

    Load one instance per process. The library keeps its circuit and random state between
    instances, so a second deck in the same process would not repeat its mismatch draw.
    """

    def __init__(self, log_path):
        self.log = open(log_path, "w", buffering=1)
        self.lines = []
        self.errors = []
        self.exited = False
        self.lib = ctypes.CDLL("libngspice.so")
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_SetBkpt.argtypes = [ctypes.c_double]
        self.lib.ngSpice_SetBkpt.restype = ctypes.c_bool
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._callbacks = (_SEND_CHAR(self._output), _SEND_STAT(lambda *_: 0), _EXIT(self._exit))
        self.lib.ngSpice_Init(*self._callbacks, None, None, None, None)

    def _output(self, text, _ident, _user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        self.lines.append(line)
        if failure_line(line):
            self.errors.append(line)
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = True
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def load_models(self):
        for module in OSDI:
            if module.exists():
                self.command(f"osdi {module}")

    def command(self, text):
        self.log.write(f"> {text}\n")
        self._command = ctypes.create_string_buffer(text.encode())
        if self.lib.ngSpice_Command(self._command) != 0 or self.exited:
            raise SimulationError(f"ngspice refused '{text[:80]}': {' | '.join(self.errors[-3:])}")

    def query(self, text):
        start = len(self.lines)
        self.command(text)
        return [line.split(" ", 1)[-1] for line in self.lines[start:]]

    def breakpoint(self, when):
        if not self.lib.ngSpice_SetBkpt(ctypes.c_double(when)):
            raise SimulationError(f"ngspice refused a breakpoint at {when:.4g} s")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length < 1:
            raise SimulationError(f"no vector {name}")
        return info.contents.v_realdata, info.contents.v_length

    def last(self, name):
        data, length = self.vector(name)
        return data[length - 1]

    def points(self):
        """Time points of the running transient so far."""
        return self.vector("time")[1]
