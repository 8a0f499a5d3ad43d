import argparse
from pathlib import Path

from fogsize import render, sizes

GENERATOR = "fogsize.cells"
BITS = 10
UNITS = {bit: 2 ** (bit % (BITS // 2)) for bit in range(BITS)}
BIT_PORTS = [f"bit{bit}" for bit in reversed(range(BITS))]
BOTTOMS = [f"bottom{bit}" for bit in reversed(range(BITS))]

PORTS = {
    "dac_switches": ["vin", "vrefp", "vrefn", "vcm", "reset", "sample", *BIT_PORTS, "vx", "vout", "hold",
                     *BOTTOMS, "term_msb", "term_lsb", "vdd", "vss"],
    "hold_array": ["hold", "vss"],
    "vtc": ["vin", "compare", "compare_b", "cap", "cmp_out", "edge", "vdd", "vss"],
    "tdc_flop": ["d", "clk", "q", "vdd", "vss"],
    "comparator": ["vinp", "vinn", "compare", "decision", "vdd", "vss"],
    "adc_core": ["vdd", "vss", "vin", "vrefp", "vrefn", "vcm", "reset", "sample", *BIT_PORTS, "compare", "decision"],
}
CELLS = tuple(PORTS)


def transmission_gate(section, units=1):
    return {
        "nfet": {"w": round(section["wn"] * units, 2), "l": section["l"], "model": section["nfet_model"]},
        "pfet": {"w": round(section["wp"] * units, 2), "l": section["l"], "model": section["pfet_model"]},
    }


def hold_load(dac):
    hold = dac.get("hold")
    if hold is None:
        raise sizes.SizesError("the sizes have no [dac.hold] table")
    units = hold.get("units")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise sizes.SizesError(f"[dac.hold] needs a whole number of units, not {units!r}")
    for key in ("trim_w", "trim_l"):
        if isinstance(hold.get(key), bool) or not isinstance(hold.get(key), (int, float)) or hold[key] <= 0:
            raise sizes.SizesError(f"[dac.hold] needs the trim unit's {key} in um, not {hold.get(key)!r}")
    return {key: hold[key] for key in ("units", "w", "l", "trim_w", "trim_l", "device")}


def context(design):
    dac, comparator = design["dac"], design["comparator"]
    groups = [
        {"bit": bit, "units": UNITS[bit], "net": f"bottom{bit}", **transmission_gate(dac["switch_bottom"], UNITS[bit])}
        for bit in reversed(range(BITS))
    ]
    return {
        "generator": GENERATOR,
        "logic": design["logic"],
        "groups": groups,
        "unit": transmission_gate(dac["switch_bottom"]),
        "top": transmission_gate(dac["switch_top"]),
        "hold": hold_load(dac),
        "sharpener": comparator["sharpener"],
        "keeper": design["flop"]["keeper"],
        "bits": BIT_PORTS,
        "bottoms": BOTTOMS,
        **{name: comparator[name] for name in ("m1", "m2", "m3", "m4", "m5", "m6", "m7", "r1", "c1", "cmp_load")},
    }


def render_all(design):
    environment = render.environment()
    values = context(design)
    return {cell: environment.get_template(f"{cell}.spice.j2").render(ports=PORTS[cell], **values) for cell in CELLS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fogsize.cells")
    parser.add_argument("--sizes", default=str(sizes.SIZES))
    parser.add_argument("--folder", default="cells")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for cell, text in render_all(sizes.load(arguments.sizes)).items():
        (folder / f"{cell}.spice").write_text(text)


if __name__ == "__main__":
    main()
