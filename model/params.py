import math
import re

PORTS = ("11", "12", "21", "22")

REQUIRED = (
    *(f"res_{kind}{ports}_{unit}" for ports in PORTS for kind, unit in (("g", "us"), ("c", "ff"))),
    *(f"unit_{kind}{ports}_{unit}" for ports in PORTS for kind, unit in (("g", "us"), ("c", "ff"))),
    "x1_g_us", "x1_c_ff",
    *(f"bank_{kind}{port}_{unit}" for port in "12" for kind, unit in (("g", "us"), ("c", "ff"))),
    "res_noise1_pa", "res_noise2_pa", "unit_noise_pa",
    *(f"res_k3_{ports}_ua" for ports in PORTS),
    "unit_k3_21_ua", "unit_k3_22_ua",
)

# wiring of the drawn core between the six nodes, half-circuit capacitance (optional, all or none)
NODE_NAMES = ("a1", "a2", "b1", "b2", "c1", "c2")
WIRING = tuple(f"wire_{first}_{second}_ff" for first in NODE_NAMES for second in NODE_NAMES)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class ParameterError(ValueError):
    pass


def read_params(path):
    """Block parameters of one file of "name = value" lines, in the units of their names."""
    params = {}
    with open(path) as file:
        for number, line in enumerate(file, 1):
            text = line.strip()
            if not text or text.startswith("*"):
                continue
            match = FIGURE.match(text)
            if not match:
                raise ParameterError(f"{path} line {number}: not a 'name = value' line: {text!r}")
            name, value = match.groups()
            if name not in REQUIRED and name not in WIRING:
                continue
            if name in params:
                raise ParameterError(f"{path} line {number}: {name} is given twice")
            try:
                number_value = float(value)
            except ValueError:
                raise ParameterError(f"{path} line {number}: {name} = {value!r} is not a number") from None
            if not math.isfinite(number_value):
                raise ParameterError(f"{path} line {number}: {name} = {value} is not finite")
            params[name] = number_value

    missing = [name for name in REQUIRED if name not in params]
    if missing:
        raise ParameterError(f"{path}: no {', '.join(missing)}")
    wiring = [name for name in WIRING if name in params]
    if wiring and len(wiring) < len(WIRING):
        raise ParameterError(f"{path}: only {len(wiring)} of the {len(WIRING)} wiring terms")
    return params
