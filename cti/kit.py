import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KIT_DIR = Path(__file__).parent / "kits"
ROOT = Path(__file__).resolve().parent.parent


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    signoff_kit: str
    vdd: float
    grid: float
    min_length: float
    devices: dict
    models: dict
    limits: str = ""
    tables: dict = field(default_factory=dict)
    layers: dict = field(default_factory=dict)
    rules: dict = field(default_factory=dict)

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

    @property
    def limits_path(self) -> Path:
        if not self.limits:
            raise KitError(f"kit {self.name} names no limits file")
        return ROOT / self.limits

    def spec_rows(self):
        """The [[spec]] rows of the kit's locked limits file, by name."""
        try:
            data = tomllib.loads(self.limits_path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise KitError(f"limits file {self.limits}: {error}") from None
        return {row.get("name"): row for row in data.get("spec", [])}

    def corners(self):
        """The [[corner]] list of the kit's locked limits file, in file order."""
        return read_corners(self.limits_path, self)

    def corner(self, name):
        for corner in self.corners():
            if corner.name == name:
                return corner
        raise KitError(f"{self.limits} has no corner '{name}'")

    def model_lines(self, corner, mismatch=False):
        """SPICE lines that select the models of one corner, with every file checked."""
        names = self.models.get("rescap", {})
        values = dict(process=corner.process, res=corner.res, cap=corner.cap,
                      rescap_res=names.get(corner.res, corner.res), rescap_cap=names.get(corner.cap, corner.cap))
        prefix = "mismatch_" if mismatch else ""
        if mismatch and not any(f"mismatch_{key}" in self.models for key in ("parameters", "libraries")):
            raise KitError(f"kit {self.name} has no mismatch models")

        lines = []
        if self.models.get(prefix + "parameters"):
            lines.append(".param " + self.models[prefix + "parameters"])
        for template in self.models.get("includes", []):
            path = self.pdk_path / template.format(**values)
            if not path.is_file():
                raise KitError(f"corner {corner.name}: model file {path} is missing")
            lines.append(f".include {path}")
        for template, section in self.models.get(prefix + "libraries", []):
            path = self.pdk_path / template
            section = section.format(**values)
            if not path.is_file():
                raise KitError(f"corner {corner.name}: model library {path} is missing")
            if not re.search(rf"^\.lib\s+{re.escape(section)}\s*$", path.read_text(), re.IGNORECASE | re.MULTILINE):
                raise KitError(f"corner {corner.name}: {path.name} has no section {section}")
            lines.append(f".lib {path} {section}")
        return lines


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
        models=dict(data["models"]),
        limits=data.get("limits", ""),
        tables=dict(data.get("tables", {})),
        layers=dict(data.get("layers", {})),
        rules=dict(data.get("rules", {})),
    )
    if not kit.pdk_path.is_dir():
        raise KitError(f"kit '{name}' is not installed on this machine ({kit.pdk} missing under PDK_ROOT)")
    return kit


def read_corners(path, kit):
    """Corners of a limits file, with res and cap defaulting to the kit's nominal passives."""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise KitError(f"limits file {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"limits file {path} is not TOML: {error}") from None
    if data.get("kit") != kit.signoff_kit:
        raise KitError(f"limits file {path} is for kit '{data.get('kit')}', not '{kit.signoff_kit}'")
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise KitError(f"limits file {path} has no [[corner]] list")

    nominal = kit.models.get("nominal", "nom")
    processes = kit.models.get("processes", [])
    passives = kit.models.get("passives", [nominal])
    corners = []
    for entry in entries:
        try:
            corner = Corner(name=str(entry["name"]), process=str(entry["process"]), vdd=float(entry["vdd"]),
                            temp=float(entry["temp"]), res=str(entry.get("res", nominal)),
                            cap=str(entry.get("cap", nominal)))
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"limits file {path}: unreadable corner {entry!r} ({error})") from None
        if corner.process not in processes:
            raise KitError(f"limits file {path}: corner {corner.name} has unknown process '{corner.process}'")
        for kind, value in (("res", corner.res), ("cap", corner.cap)):
            if value not in passives:
                raise KitError(f"limits file {path}: corner {corner.name} has unknown {kind} corner '{value}'")
        corners.append(corner)
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise KitError(f"limits file {path} repeats a corner name")
    return corners
