"""Model parameters as "name = value" lines, as the model bench prints and writes them."""

import math
import re

SCALARS = ("temperature", "r_leg_all_on", "r_leg_step0", "r_leg_step1", "r_leg_step2", "r_leg_step3",
           "z_ref", "c_pw", "v_rest", "reference_offset", "replica_current", "trip_current", "hold_current",
           "v_trip_spread", "noise_current", "slope_voltage", "latch_charge")
TABLES = ("junction_rise", "junction_current")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


class ParameterError(ValueError):
    pass


class Parameters(dict):
    """Every scalar and table of the model, each finite; a missing or garbled one raises."""

    def __init__(self, values):
        super().__init__(values)
        missing = [name for name in SCALARS + TABLES if name not in self]
        if missing:
            raise ParameterError(f"missing model parameters: {', '.join(missing)}")
        for name in SCALARS:
            self[name] = self.number(name, self[name])
        for name in TABLES:
            self[name] = [self.number(name, value) for value in self[name]]
        if len(self["junction_rise"]) != len(self["junction_current"]) or len(self["junction_rise"]) < 2:
            raise ParameterError("the junction table needs two or more points in both columns")

    @staticmethod
    def number(name, value):
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ParameterError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ParameterError(f"{name} is not finite: {value!r}")
        return number

    @classmethod
    def parse(cls, text):
        values = {}
        for line in text.splitlines():
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            match = LINE.match(line)
            if not match or not match.group(2):
                raise ParameterError(f"not a parameter line: {line!r}")
            name, value = match.groups()
            values[name] = value.split() if name in TABLES else value
        return cls(values)

    @classmethod
    def read(cls, path):
        with open(path) as file:
            return cls.parse(file.read())

    def text(self):
        lines = [f"{name} = {self[name]:.9g}" for name in SCALARS]
        lines += [f"{name} = " + " ".join(f"{value:.9g}" for value in self[name]) for name in TABLES]
        return "\n".join(lines) + "\n"

    def write(self, path):
        with open(path, "w") as file:
            file.write(self.text())
