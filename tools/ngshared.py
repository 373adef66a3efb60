"""ngspice as a shared library: one model load, many transients."""

import ctypes
import ctypes.util
import os
import re

import numpy as np


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_THREAD = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# lines after which a run's results are worthless
ERROR = re.compile(r"^\s*(stderr\s+)?(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                   r"could not find a valid modelname|Unable to open|no such vector|Undefined parameter")


class Spice:
    """One circuit held in libngspice. Each run starts from the circuit's own initial conditions."""

    def __init__(self, library=None):
        path = library or os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
        if not path:
            raise SimulationError("libngspice was not found")
        self.lines, self.errors = [], []
        self._library = ctypes.CDLL(path)
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *args: 0), _EXIT(self._exit),
                           _DATA(lambda *args: 0), _INIT(lambda *args: 0), _THREAD(lambda *args: 0))
        self._library.ngSpice_Init(*self._callbacks[:3], None, None, None, None)
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.command("set num_threads=1")
        self.command("set ngbehavior=hsa")
        self.command("set ng_nomodcheck")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if ERROR.search(line) and "stdout" not in line[:7]:
            self.errors.append(line.strip())
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        before = len(self.errors)
        if self._library.ngSpice_Command(text.encode()) != 0:
            self.errors.append(f"command refused: {text}")
        if len(self.errors) > before:
            raise SimulationError(f"{text}: {self.errors[before]}")

    def load(self, deck):
        lines = [line.encode() for line in deck.split("\n")] + [b".end"]
        array = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
        self._library.ngSpice_Circ(array)
        if self.errors:
            raise SimulationError(f"the circuit did not load: {self.errors[0]}")

    def vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SimulationError(f"no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def complex_vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 1:
            raise SimulationError(f"no vector {name}")
        if not info.contents.complex:
            return self.vector(name).astype(complex)
        pairs = ctypes.cast(info.contents.complex, ctypes.POINTER(ctypes.c_double))
        values = np.ctypeslib.as_array(pairs, shape=(2 * info.contents.length,)).copy()
        return values[0::2] + 1j * values[1::2]

    def _reset(self, params, temperature):
        for name, value in (params or {}).items():
            self.command(f"alterparam {name}={value:.12g}")
        # the temperature must follow the reset, which restores the deck's own .temp
        self.command("reset")
        if temperature is not None:
            self.command(f"option temp={temperature:g}")

    def ac(self, frequency, params=None, temperature=None, saves=()):
        """Reset with the given parameters and run a small-signal analysis at one frequency."""
        self._reset(params, temperature)
        self.command("save " + " ".join(saves))
        self.command(f"ac lin 1 {frequency:g} {frequency:g}")
        return {name: complex(self.complex_vector(name)[0]) for name in saves}

    def transient(self, step, stop, params=None, temperature=None, saves=()):
        """Reset with the given parameters and run one transient. Returns time and the saved vectors."""
        self._reset(params, temperature)
        self.command("save time " + " ".join(saves))
        self.command(f"tran {step:g} {stop:g}")
        return self.vector("time"), {name: self.vector(name) for name in saves}
