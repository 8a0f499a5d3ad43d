from pathlib import Path

from fogsize.files import read_toml

SIZES = Path("design/sizes.toml")
MIM_DW_UM = {"low": 0.055, "nom": 0.15, "high": 0.245}  # sw_cap_mim_dw at each cap corner
MIM_FF_PER_UM2 = 2.0  # sw_cap_mim_ca


class SizesError(ValueError):
    pass


def load(path=SIZES):
    path = Path(path)
    sizes = read_toml(path, SizesError)

    for part in ("unit", "bridge"):
        device = sizes.get("dac", {}).get(part)
        if device is None:
            raise SizesError(f"{path}: no [dac.{part}] table")
        for key in ("w", "l"):
            if not isinstance(device.get(key), (int, float)) or device[key] <= 0:
                raise SizesError(f"{path}: [dac.{part}] needs a positive {key}")
    return sizes


def effective_area(w, l, cap="nom"):
    dw = MIM_DW_UM[cap]
    return (w + dw) * (l + dw)
