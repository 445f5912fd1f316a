"""Kit paths and corner headers for plain ngspice runs outside signoff."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "iq_downmixer.limits.toml"


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not (root / "libs.tech" / "ngspice" / "models").is_dir():
        raise RuntimeError(f"no ihp-sg13g2 ngspice models under {root}")
    return root


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def spiceinit():
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set ngbehavior=hsa", "set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def header(corner):
    """Model libraries, temperature and supply of one locked corner."""
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    res = {"bcs": "res_bcs", "wcs": "res_wcs"}.get(corner.get("res"), "res_typ")
    cap = {"bcs": "cap_bcs", "wcs": "cap_wcs"}.get(corner.get("cap"), "cap_typ")
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} {res}",
        f".lib {models / 'cornerCAP.lib'} {cap}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]) + "\n"
