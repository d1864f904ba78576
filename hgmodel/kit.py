"""Mismatch coefficients read from the PDK's ngspice model files."""

import os
import pathlib
import re

from hgmodel.equations import ModelError

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"


def _models_folder(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ModelError("PDK_ROOT is not set")
    folder = pathlib.Path(pdk_root) / MODELS
    if not folder.is_dir():
        raise ModelError(f"no model folder {folder}")
    return folder


def _read(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None


def mos_mismatch(device, pdk_root=None, text=None):
    """Per-instance sigmas of one device type: V_T in V·m, mobility factor in m, dW and dL in m.

    The kit divides the first two by sqrt(W·L) in um^2 of the instance.
    """
    path = _models_folder(pdk_root) / "sg13g2_moslv_mismatch.lib" if text is None else "text"
    text = _read(path) if text is None else text
    coefficients = {}
    for name in ("delvto", "factuo", "dw", "dl"):
        match = re.search(rf"^\.param\s+sg13g2_{device}_{name}_mm\s*=\s*(\S+)", text, re.MULTILINE)
        if not match:
            raise ModelError(f"{path}: no mismatch parameter {name} of {device}")
        coefficients[name] = float(match.group(1))
    return {
        "vt_v_um": coefficients["delvto"],
        "mobility_um": coefficients["factuo"],
        "dw_m": coefficients["dw"],
        "dl_m": coefficients["dl"],
    }


def rppd_mismatch(pdk_root=None, text=None):
    """rppd sheet sigma in % for 1 um^2, and width and length sigmas in m."""
    path = _models_folder(pdk_root) / "resistors_mod_mismatch.lib" if text is None else "text"
    text = _read(path) if text is None else text
    start = text.find(".model res_rppd")
    if start < 0:
        raise ModelError(f"{path}: no model res_rppd")
    block = text[start:text.find(".ends", start)]
    found = {}
    for name in ("smm_rsh", "smm_w", "smm_l"):
        match = re.search(rf"^\+\s*{name}\s*=\s*(\S+)", block, re.MULTILINE)
        if not match:
            raise ModelError(f"{path}: no {name} in res_rppd")
        found[name] = float(match.group(1))
    return {"sheet_pct_um": found["smm_rsh"], "w_m": found["smm_w"] * 1e-6, "l_m": found["smm_l"] * 1e-6}
