from pathlib import Path

from fogsize import characterise, mismatch
from fogsize.sizer import VCM, XHIGH_PO_WIDTH, SizingError
from fogsize.sizer.comparator import M1, M2, M4_FIRST, M6_FIRST, comparator_for_noise, offset_devices, offset_referral

OFFSET_PASSES = 6  # characterisations until M4 and M6 settle
CORNERS = ("tt", "ss_cold", "ff_hot")


# DEVICES
def characterisation_devices(spec, m4=None, m6=None):
    return {
        "switch_n": {"w": 1.0, "l": 0.15, "model": "sky130_fd_pr__nfet_01v8"},
        "switch_p": {"w": 1.0, "l": 0.15, "model": "sky130_fd_pr__pfet_01v8"},
        "m4": dict(m4 or M4_FIRST),
        "m6": dict(m6 or M6_FIRST),
        "r1": {"w": XHIGH_PO_WIDTH, "l": 10 * XHIGH_PO_WIDTH, "model": "sky130_fd_pr__res_xhigh_po"},
        "on": [dict(M1), dict(M2)],
    }


def mismatch_devices(devices, data, squares, vcm):
    """M4, M6 and R1 as characterised, each at its current at tt, for fogsize.mismatch."""
    _, vr1, current = offset_referral(data["tt"], squares, vcm)
    return {
        "m4": {**devices["m4"], "current": current},
        "m6": {key: devices["m6"][key] for key in ("w", "l", "model")} | {"current": devices["m6"]["trip_current"]},
        "r1": {"w": XHIGH_PO_WIDTH, "l": squares * XHIGH_PO_WIDTH, "model": devices["r1"]["model"],
               "current": current},
    }


# PASSES
def characterisation(spec, devices, folder):
    """One pass of the characterisation with these devices at the three sizing corners."""
    return characterise.characterise_all([spec.corner(name) for name in CORNERS], devices, folder)


def mismatch_run(spec, devices, data, folder, vcm=VCM, corrections=None):
    """Pelgrom coefficients of M4, M6 and R1 at tt, with the R1 that the comparator takes on this pass."""
    squares = comparator_for_noise(spec, data, vcm, corrections)["squares"]
    return mismatch.run(mismatch_devices(devices, data, squares, vcm), spec.corner("tt"), folder)


def offset_passes(spec, devices, data, coefficients, folder, vcm=VCM, corrections=None):
    """Characterise again with the M4 and M6 that the offset asks for until they settle, and give the last pass."""
    for attempt in range(1, OFFSET_PASSES + 1):
        squares = comparator_for_noise(spec, data, vcm, corrections)["squares"]

        # M4 and M6 only grow from one pass to the next, so that the discrete
        # lengths, which move M6's trip level, cannot swing between two sizes
        m4, m6 = (max(new, devices[name], key=lambda device: device["w"] * device["l"])
                  for name, new in zip(("m4", "m6"), offset_devices(spec, data, squares, vcm, coefficients)))
        if m4 == devices["m4"] and m6 == devices["m6"]:
            return devices, data
        devices = characterisation_devices(spec, m4, m6)
        data = characterisation(spec, devices, Path(folder) / f"pass_{attempt}")
    raise SizingError(f"M4 and M6 still changed after {OFFSET_PASSES} characterisations")
