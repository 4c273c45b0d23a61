import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT_DIR = Path(__file__).parent / "kits"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    signoff_kit: str
    vdd: float
    grid: float
    min_length: float
    devices: dict
    layers: dict
    rules: dict
    models: dict

    @property
    def pdk_path(self) -> Path:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        return Path(root) / self.pdk

    def layer(self, name):
        try:
            return tuple(self.layers[name])
        except KeyError:
            raise KitError(f"kit {self.name} has no layer '{name}'") from None

    def rule(self, group, name):
        try:
            return self.rules[group][name]
        except KeyError:
            raise KitError(f"kit {self.name} has no rule {group}.{name}") from None


def available():
    return sorted(path.stem for path in KIT_DIR.glob("*.toml"))


def load(name):
    path = KIT_DIR / f"{name}.toml"
    if not path.is_file():
        raise KitError(f"kit '{name}' is not known to cti (known: {', '.join(available())})")
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    kit = Kit(
        name=data["name"],
        pdk=data["pdk"],
        signoff_kit=data["signoff_kit"],
        vdd=float(data["vdd"]),
        grid=float(data["grid"]),
        min_length=float(data["min_length"]),
        devices=dict(data["devices"]),
        layers=dict(data["layers"]),
        rules=dict(data["rules"]),
        models=dict(data["models"]),
    )
    if not kit.pdk_path.is_dir():
        raise KitError(f"kit '{name}' is not installed on this machine ({kit.pdk} missing under PDK_ROOT)")
    return kit
