# ------------------------------------------------------------------
# corners.py    sign-off corners and model headers for own runs
# ------------------------------------------------------------------
import os
from pathlib import Path

# name: (process, temperature, res and cap)
CORNERS = {
    "tt":     ("tt", 27, "typical"),
    "ss":     ("ss", 27, "high"),
    "ff":     ("ff", 27, "low"),
    "ff_hot": ("ff", 85, "low"),
}

# parameter files name the typical corner "nom"
PARAMETER_NAME = {"typical": "nom", "high": "high", "low": "low"}


class CornerError(Exception):
    pass


def check(corner):
    if corner not in CORNERS:
        raise CornerError(f"unknown corner '{corner}', expected one of {', '.join(CORNERS)}")


def temperature(corner):
    check(corner)
    return float(CORNERS[corner][1])


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set; it must name the folder that holds the sky130A kit")
    pdk = os.environ.get("PDK", "sky130A")
    folder = Path(root) / pdk / "libs.tech" / "combined"
    if not folder.is_dir():
        raise CornerError(f"no ngspice models of kit '{pdk}' under {folder}")
    return folder


def header(corner, vdd=1.8):
    """Model lines for a schematic run at a sign-off corner, in the form signoff writes them."""
    check(corner)
    process, temperature, rescap = CORNERS[corner]
    folder = kit_folder()
    continuous = folder / "continuous"
    files = [
        continuous / f"parameters_fet_{process}.spice",
        continuous / f"parameters_res_{PARAMETER_NAME[rescap]}.spice",
        continuous / f"parameters_cap_{PARAMETER_NAME[rescap]}.spice",
        *(continuous / f"models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        folder / "corners" / f"{process}.spice",
        folder / "corners" / process / "specialized_cells.spice",
        folder / "rescap" / f"res_{rescap}__cap_{rescap}.spice",
        folder / "rescap" / f"res_{rescap}__cap_{rescap}__lin.spice",
    ]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise CornerError(f"kit model files missing: {', '.join(missing)}")
    lines = [f"* {corner}"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {path}" for path in files]
    lines += [f".temp {temperature}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"
