"""ngspice shared-library session for the command benches."""

import ctypes
import os
import re
import sys
from pathlib import Path

import numpy as np

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|unable to open|undefined parameter|too (few|many) parameters", re.I)


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(ctypes.c_double)),
                ("length", ctypes.c_int)]


class Session:
    """One shared ngspice, so a mismatch draw holds over every analysis of a run."""

    def __init__(self, *decks):
        self.lines = []
        self.library = ctypes.CDLL("libngspice.so.0")
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        printer = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        status = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leaving = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        self.callbacks = (printer(self._print), status(lambda *_: 0), leaving(self._exit), running(lambda *_: 0))
        self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None, self.callbacks[3], None)

        # the shared library reads no .spiceinit, so the kit's compiled models are loaded here
        self.command("set num_threads=1")
        self.command("set ng_nomodcheck")
        for model in sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi")):
            self.command(f"osdi {model}")
        for deck in decks:
            self.command(f"source {deck}")

    def _print(self, text, _identity, _user):
        line = text.decode(errors="replace")
        line = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        self.lines.append(line)
        print(line, file=sys.stderr)
        return 0

    def _exit(self, status, _unload, _quit, _identity, _user):
        self.lines.append(f"Error: ngspice quit with status {status}")
        return 0

    def command(self, text):
        start = len(self.lines)
        self.library.ngSpice_Command(text.encode())
        found = [line for line in self.lines[start:] if ERROR.search(line)]
        if found:
            raise RuntimeError(f"ngspice failed on '{text}': {found[0].strip()}")

    def plot(self):
        """Name of the current plot, such as tran1 or noise2."""
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        return self.library.ngSpice_CurPlot().decode()

    def vector(self, name):
        """Whole vector of the current plot, complex when ngspice holds it so."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 1:
            raise RuntimeError(f"no vector {name} in the current plot")
        length = info.contents.length
        if info.contents.real:
            return np.ctypeslib.as_array(info.contents.real, (length,)).copy()
        pairs = np.ctypeslib.as_array(info.contents.complex, (2 * length,)).copy()
        return pairs[0::2] + 1j * pairs[1::2]

    def value(self, name):
        """Last point of a real vector, as after an operating point."""
        return float(np.real(self.vector(name)[-1]))

    def voltage(self, node):
        return self.value(f"v({node})")
