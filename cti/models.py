"""Values read from the kit's model cards."""

import re

from .kit import KitError

_PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*\{([^}]*)\}", re.MULTILINE)
_SUM = re.compile(r"^\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*$")


def card_parameters(path):
    """Parameters of the form {a+corner_factor*b}, evaluated with corner_factor = 1."""
    if not path.is_file():
        raise KitError(f"model card {path} is missing")
    values = {}
    for name, expression in _PARAMETER.findall(path.read_text()):
        match = _SUM.match(expression)
        if match:
            values[name] = float(match.group(1)) + float(match.group(2))
    return values


def mim_parameters(kit, corner):
    """Area capacitance in F/um2 and the edge growth in um of the MiM card at a cap corner."""
    if corner not in ("nom", "high", "low"):
        raise KitError(f"no MiM corner '{corner}' (nom, high or low)")
    path = kit.pdk_path / kit.models["cap_parameters"].format(corner=corner)
    values = card_parameters(path)
    try:
        area_cap = values["sw_cap_mim_ca"]
        edge = values["sw_cap_mim_dw"] * 1e6
    except KeyError as missing:
        raise KitError(f"{path} has no parameter {missing}") from None
    return area_cap, edge


def mim_capacitance(kit, width, length, corner="nom"):
    """One cap_mim_m3_1 unit as the card computes it: ca*(w+dw)*(l+dw)."""
    area_cap, edge = mim_parameters(kit, corner)
    return area_cap * (width + edge) * (length + edge)
