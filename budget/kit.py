"""Kit parameters for the error budget"""
import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    pass


def model_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(root, "ihp-sg13g2/libs.tech/ngspice/models")
    if not folder.is_dir():
        raise KitError(f"no SG13G2 ngspice models in {folder}")
    return folder


def _number(text, name, where):
    try:
        return float(text)
    except ValueError:
        raise KitError(f"{where}: parameter {name} = {text!r} is not a number") from None


def _block(text, start, end, where):
    match = re.search(start + r"(.*?)" + end, text, re.S | re.I)
    if not match:
        raise KitError(f"{where}: no section matching {start!r}")
    return match[1]


def _parameter(block, name, where):
    """Leading number of '+ name = value' or '.param name = value' inside one block."""
    match = re.search(rf"(?:^|\s|\+){name}\s*=\s*'?\s*([-+0-9.eE]+)", block, re.M | re.I)
    if not match:
        raise KitError(f"{where}: parameter {name} not found")
    return _number(match[1], name, where)


@dataclass(frozen=True)
class Npn:
    """npn13G2 at Nx=1, as the VBIC card gives it"""
    saturation_current: float      # is * (Nx*0.25)
    emission: float                # nf
    emission_tc: float             # tnf, 1/K
    gap_ev: float                  # ea
    is_exponent: float             # xis
    emitter_ohm: float             # re * (4/Nx)
    base_ohm: float                # (rbx + rbi) * (4/Nx)**0.95
    base_ideal: float              # ibei * 0.25
    base_ideal_emission: float     # nei
    base_nonideal: float           # iben * 0.25
    base_nonideal_emission: float  # nen
    base_ideal_exponent: float     # xii
    base_ideal_gap_ev: float       # eaie
    base_nonideal_exponent: float  # xin
    base_nonideal_gap_ev: float    # eane
    substrate_current: float       # isp * 0.25
    substrate_gap_ev: float        # eais
    area_sigma: float              # qarea agauss sigma, relative, per instance
    is_corner: dict                # vbic_is per hbt corner


@dataclass(frozen=True)
class Passives:
    rppd_sheet: dict               # rsh_rppd per res corner, ohm/sq
    rppd_sigma: float              # smm_rsh, relative, per instance
    cmim_area: dict                # cap_carea per cap corner, F/um2


@dataclass(frozen=True)
class Mos:
    pmos_avt: float                # V*um, hv PMOS threshold mismatch
    nmos_avt: float                # V*um, hv NMOS threshold mismatch


def npn(folder=None):
    folder = folder or model_folder()
    where = "sg13g2_hbt_mod.lib"
    card = _block((folder / where).read_text(errors="replace"), r"\.subckt npn13G2 c b e bn", r"\.ends npn13G2", where)
    get = lambda name: _parameter(card, name, where)
    mismatch = (folder / "sg13g2_hbt_mod_mismatch.lib").read_text(errors="replace")
    sigma = re.search(r"qarea\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", mismatch)
    if not sigma:
        raise KitError("sg13g2_hbt_mod_mismatch.lib: qarea agauss not found")
    corners = (folder / "cornerHBT.lib").read_text(errors="replace")
    is_corner = {}
    for corner in ("typ", "bcs", "wcs"):
        block = _block(corners, rf"\.LIB hbt_{corner}\s", rf"\.ENDL hbt_{corner}\s", "cornerHBT.lib")
        is_corner[corner] = _parameter(block, "vbic_is", f"cornerHBT.lib hbt_{corner}")
    return Npn(
        saturation_current=get("is") * 0.25,
        emission=get("nf"),
        emission_tc=get("tnf"),
        gap_ev=get("ea"),
        is_exponent=get("xis"),
        emitter_ohm=get("re") * 4,
        base_ohm=(get("rbx") + get("rbi")) * 4 ** 0.95,
        base_ideal=get("ibei") * 0.25,
        base_ideal_emission=get("nei"),
        base_nonideal=get("iben") * 0.25,
        base_nonideal_emission=get("nen"),
        base_ideal_exponent=get("xii"),
        base_ideal_gap_ev=get("eaie"),
        base_nonideal_exponent=get("xin"),
        base_nonideal_gap_ev=get("eane"),
        substrate_current=get("isp") * 0.25,
        substrate_gap_ev=get("eais"),
        area_sigma=_number(sigma[1], "qarea sigma", "sg13g2_hbt_mod_mismatch.lib"),
        is_corner=is_corner,
    )


def passives(folder=None):
    folder = folder or model_folder()
    res = (folder / "cornerRES.lib").read_text(errors="replace")
    sheet = {corner: _parameter(_block(res, rf"\.LIB res_{corner}\s", rf"\.ENDL res_{corner}\s", "cornerRES.lib"),
                                "rsh_rppd", f"cornerRES.lib res_{corner}") for corner in ("typ", "bcs", "wcs")}
    cap = (folder / "cornerCAP.lib").read_text(errors="replace")
    area = {}
    for corner in ("typ", "bcs", "wcs"):
        block = _block(cap, rf"\.LIB cap_{corner}\s", rf"\.ENDL cap_{corner}\s", "cornerCAP.lib")
        match = re.search(r"cap_carea\s*=\s*([0-9.]+\*)?([0-9.eE+-]+)", block)
        if not match:
            raise KitError(f"cornerCAP.lib cap_{corner}: cap_carea not found")
        area[corner] = (float(match[1][:-1]) if match[1] else 1.0) * _number(match[2], "cap_carea", "cornerCAP.lib")
    resistors = (folder / "resistors_mod_mismatch.lib").read_text(errors="replace")
    rppd = _block(resistors, r"\.subckt rppd ", r"\.ends rppd", "resistors_mod_mismatch.lib")
    return Passives(rppd_sheet=sheet, rppd_sigma=_parameter(rppd, "smm_rsh", "resistors_mod_mismatch.lib rppd") / 100,
                    cmim_area=area)


def mos(folder=None):
    folder = folder or model_folder()
    text = (folder / "sg13g2_moshv_mismatch.lib").read_text(errors="replace")
    where = "sg13g2_moshv_mismatch.lib"
    return Mos(pmos_avt=_parameter(text, "sg13g2_hv_pmos_delvto_mm", where),
               nmos_avt=_parameter(text, "sg13g2_hv_nmos_delvto_mm", where))
