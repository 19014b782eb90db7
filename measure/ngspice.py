"""ngspice as a library, for benches that search over operating points."""

import ctypes
import ctypes.util
import os


class SpiceError(RuntimeError):
    pass


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


def _library_path():
    path = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    for candidate in (path, "/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0"):
        if candidate and (os.path.exists(candidate) or "/" not in candidate):
            return candidate
    raise SpiceError("libngspice not found")


class Ngspice:
    """One circuit in the shared ngspice library, driven command by command."""

    def __init__(self, log=None):
        self.lib = ctypes.CDLL(_library_path())
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lines = []
        self.log = log
        self.exited = False
        # callbacks stay referenced so that ctypes never frees them
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(lambda *a: 0),
                           _EXIT(self._on_exit), _BG_RUNNING(lambda *a: 0))
        status = self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                                       None, None, self._callbacks[3], None)
        if status != 0:
            raise SpiceError("ngSpice_Init failed")
        self.command("set num_threads=1")
        # The library reads no .spiceinit in a bench's run folder. Without this line it checks
        # the kit's models again at every operating point and prints about 200 warnings each time,
        # which took a third of the model bench's run at slow_cold.
        self.command("set ng_nomodcheck")

    def _on_char(self, text, _id, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, _unload, _quit, _id, _user):
        self.exited = True
        return 0

    def _check(self, start, what):
        errors = [line for line in self.lines[start:]
                  if line.lower().startswith("error") or "fatal" in line.lower()
                  or "singular matrix" in line.lower() or "timestep too small" in line.lower()]
        if errors or self.exited:
            raise SpiceError(f"{what}: " + " | ".join(errors or ["ngspice exited"]))

    def load(self, text):
        start = len(self.lines)
        lines = [line for line in text.splitlines()] + [".end"]
        array = (ctypes.c_char_p * (len(lines) + 1))(*[l.encode() for l in lines], None)
        if self.lib.ngSpice_Circ(array) != 0:
            raise SpiceError("circuit not loaded")
        self._check(start, "loading the circuit")

    def command(self, text):
        start = len(self.lines)
        if self.lib.ngSpice_Command(text.encode()) != 0:
            raise SpiceError(f"command failed: {text}")
        self._check(start, text)

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 1 or not info.contents.real:
            raise SpiceError(f"no vector {name}")
        return [info.contents.real[i] for i in range(info.contents.length)]

    def value(self, name):
        return self.vector(name)[-1]

    def op(self):
        self.command("op")
