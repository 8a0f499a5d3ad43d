"""Pelgrom coefficients of the comparator's offset devices from the kit's mismatch models.

One operating point holds many copies of M4, M6 and R1 at tt with the
kit's mismatch switched on. Each copy draws its own mismatch parameters, so
the spread of their levels at a fixed current is the device's sigma, and
sigma times the square root of the device's area is the coefficient that
scales it to another size.
"""
import math
from pathlib import Path

import numpy as np

from fogsize import ngspice, render

GENERATOR = "python3 -m fogsize size"
INSTANCES = 60  # copies of each device
SEED = 1
DEVICES = ("m4", "m6", "r1")
LEVELS = {"m4": "m4_vgs", "m6": "m6_vsg", "r1": "r1_v"}


class MismatchError(RuntimeError):
    pass


def expected(instances):
    return [f"{LEVELS[device]}_{k}" for k in range(instances) for device in DEVICES]


def deck(devices, corner, instances=INSTANCES, seed=SEED):
    missing = [name for name in DEVICES if name not in devices]
    if missing:
        raise MismatchError(f"no device for {', '.join(missing)}")
    for name in DEVICES:
        for key in ("w", "l", "model", "current"):
            if key not in devices[name]:
                raise MismatchError(f"{name} has no {key}")
        if not devices[name]["current"] > 0:
            raise MismatchError(f"{name} needs a positive current, not {devices[name]['current']!r}")
    if isinstance(instances, bool) or not isinstance(instances, int) or instances < 2:
        raise MismatchError(f"a spread needs at least two instances, not {instances!r}")
    return render.environment().get_template("mismatch.sp.j2").render(
        generator=GENERATOR,
        library=ngspice.library(corner.process, corner.res, corner.cap, mismatch=True),
        seed=seed, temp=corner.temp, vdd=corner.vdd, instances=instances,
        m4=devices["m4"], m6=devices["m6"], r1=devices["r1"],
    )


def coefficients(values, devices, instances):
    """Sigma of each device and its coefficient: mV and mV um for the fets, % and % um for R1."""
    found = {}
    for name in DEVICES:
        keys = [f"{LEVELS[name]}_{k}" for k in range(instances)]
        missing = [key for key in keys if key not in values]
        if missing:
            raise MismatchError(f"the run printed no {missing[0]} (and {len(missing) - 1} more)")
        levels = np.array([values[key] for key in keys])
        if not np.all(np.isfinite(levels)) or np.any(levels <= 0):
            raise MismatchError(f"a level of {name} is not a positive number")
        sigma = float(np.std(levels, ddof=1))
        if sigma <= 1e-9 * float(np.mean(levels)):
            raise MismatchError(f"the {instances} copies of {name} do not spread, so the kit's mismatch is off")
        root_area = math.sqrt(devices[name]["w"] * devices[name]["l"])
        if name == "r1":
            relative = sigma / float(np.mean(levels)) * 100
            found[name] = {"sigma_percent": relative, "a_percent_um": relative * root_area}
        else:
            found[name] = {"sigma_mv": sigma * 1e3, "a_mv_um": sigma * 1e3 * root_area}
    return found


def run(devices, corner, folder, instances=INSTANCES, seed=SEED):
    values = ngspice.run(deck(devices, corner, instances, seed), Path(folder), expect=expected(instances),
                         name="mismatch")
    return coefficients(values, devices, instances)
