import copy
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fogsize import ngspice, render

DEFAULT_DEVICES = {
    "switch_n": {"w": 1.0, "l": 0.15, "model": "sky130_fd_pr__nfet_01v8"},
    "switch_p": {"w": 1.0, "l": 0.15, "model": "sky130_fd_pr__pfet_01v8"},
    "m4": {"w": 4.0, "l": 1.0, "model": "sky130_fd_pr__nfet_01v8"},
    "m6": {"w": 1.0, "l": 0.5, "model": "sky130_fd_pr__pfet_01v8_hvt", "trip_current": 1e-6},
    "r1": {"w": 0.69, "l": 5.0, "model": "sky130_fd_pr__res_xhigh_po"},
    "references": {"low": 0.65, "high": 1.15},
    "on": [],
    "leakage": [
        {"name": "nfet", "model": "sky130_fd_pr__nfet_01v8", "w": 1.0, "l": 0.15},
        {"name": "pfet", "model": "sky130_fd_pr__pfet_01v8", "w": 1.0, "l": 0.15},
        {"name": "pfet_long", "model": "sky130_fd_pr__pfet_01v8", "w": 1.0, "l": 0.5},
        {"name": "pfet_hvt", "model": "sky130_fd_pr__pfet_01v8_hvt", "w": 1.0, "l": 0.15},
        {"name": "nfet_lvt", "model": "sky130_fd_pr__nfet_01v8_lvt", "w": 1.0, "l": 0.15},
        {"name": "pfet_lvt", "model": "sky130_fd_pr__pfet_01v8_lvt", "w": 1.0, "l": 0.35},
    ],
}

# SWEEPS IN MV
TG_STEP = 50
TG_POINTS = list(range(500, 1300 + 1, TG_STEP))
M4_STEP = 10
M4_POINTS = list(range(50, 600 + 1, M4_STEP))
M4_GATE_STEP = 10  # above the gate's 0.9 V, for gm


def merge_devices(devices):
    unknown = set(devices) - set(DEFAULT_DEVICES)
    if unknown:
        raise ValueError(f"unknown devices {', '.join(sorted(unknown))}, expected some of {', '.join(DEFAULT_DEVICES)}")
    merged = copy.deepcopy(DEFAULT_DEVICES)
    for key, value in devices.items():
        if key in ("leakage", "on"):
            merged[key] = [dict(flavour) for flavour in value]
        else:
            merged[key].update(value)
    for flavour in merged["leakage"] + merged["on"]:
        missing = {"name", "model", "w", "l"} - set(flavour)
        if missing:
            raise ValueError(f"leakage flavour {flavour!r} lacks {', '.join(sorted(missing))}")
    names = [flavour["name"] for flavour in merged["leakage"]]
    if len(set(names)) != len(names):
        raise ValueError(f"leakage flavour names repeat: {names}")
    return merged


def polarity(model):
    stem = model.removeprefix("sky130_fd_pr__")
    if stem.startswith("nfet"):
        return "n"
    if stem.startswith("pfet"):
        return "p"
    raise ValueError(f"cannot tell whether {model} is an nfet or a pfet")


def expected_names(devices):
    names = []
    for mv in TG_POINTS:
        names += [f"ron_tg_{mv}", f"ron_n_{mv}", f"ron_p_{mv}"]
    names += [f"m4_id_{mv}" for mv in M4_POINTS]
    names += [f"m4_idu_{mv}" for mv in M4_POINTS]
    names += ["r1_ohm", "r1_sheet", "m6_vtrip", "leak_tg_off"]
    names += [f"leak_{flavour['name']}" for flavour in devices["leakage"]]
    names += [f"ron_{device['name']}" for device in devices["on"]]
    names += ["mim_c_per_um2", "mim_dw"]
    return names


def deck(corner, devices):
    leakage = [dict(flavour, polarity=polarity(flavour["model"])) for flavour in devices["leakage"]]
    on = [dict(device, polarity=polarity(device["model"])) for device in devices["on"]]
    template = render.environment().get_template("characterise.sp.j2")
    return template.render(
        corner=corner.name,
        library=ngspice.library(corner.process, corner.res, corner.cap),
        temp=corner.temp,
        vdd=corner.vdd,
        switch_n=devices["switch_n"],
        switch_p=devices["switch_p"],
        m4=devices["m4"],
        m6=devices["m6"],
        r1=devices["r1"],
        references=devices["references"],
        on=on,
        leakage=leakage,
        tg_points=TG_POINTS,
        tg_step=TG_STEP,
        m4_points=M4_POINTS,
        m4_step=M4_STEP,
        m4_gate_step=M4_GATE_STEP,
    )


# CORNERS

def characterise(corner, devices, folder):
    devices = merge_devices(devices or {})
    expect = expected_names(devices)
    values = ngspice.run(deck(corner, devices), Path(folder), expect=expect, name="characterise")
    return {name: values[name] for name in expect}


def characterise_all(corners, devices, folder):
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise ValueError(f"corner names repeat, and each needs its own folder: {names}")
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=max(1, len(corners))) as pool:
        futures = {corner.name: pool.submit(characterise, corner, devices, folder / corner.name) for corner in corners}
        return {name: future.result() for name, future in futures.items()}
