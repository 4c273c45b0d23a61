import math
import re
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from . import kit as kits

PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "M": 6, "G": 9}
QUANTITY = re.compile(r"(?P<number>[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?) (?P<unit>\S+)")

UNITS = {
    "supply": "V",
    "reference_current": "A",
    "sense_current_min": "A",
    "sense_current_max": "A",
    "gain": "s/A",
    "conversion_rate_min": "S/s",
    "active_current_max": "A",
    "offset_max": "%FS",
    "powerdown_current_max": "A",
    "release_time_max": "s",
}
KEYS = ("kit", *UNITS)

SUPPLY_TOLERANCE = 1e-3  # V
TOML_TYPES = {bool: "a boolean", int: "a number", float: "a number", list: "an array", dict: "a table"}


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Spec:
    kit: str
    supply: float
    reference_current: float
    sense_current_min: float
    sense_current_max: float
    gain: float
    conversion_rate_min: float
    active_current_max: float
    offset_max_fraction: float
    powerdown_current_max: float
    release_time_max: float
    source: str

    @property
    def full_scale(self):
        return self.sense_current_max - self.sense_current_min

    @property
    def offset_max(self):
        return self.offset_max_fraction * self.full_scale

    def as_record(self):
        return {
            "source": Path(self.source).name,
            "kit": self.kit,
            "supply_v": self.supply,
            "reference_current_a": self.reference_current,
            "sense_current_min_a": self.sense_current_min,
            "sense_current_max_a": self.sense_current_max,
            "full_scale_a": self.full_scale,
            "gain_s_per_a": self.gain,
            "conversion_rate_min_per_s": self.conversion_rate_min,
            "active_current_max_a": self.active_current_max,
            "offset_max_fraction": self.offset_max_fraction,
            "offset_max_a": self.offset_max,
            "powerdown_current_max_a": self.powerdown_current_max,
            "release_time_max_s": self.release_time_max,
        }


# QUANTITIES
def _exponent(token, base, unit):
    if token == base:
        return 0
    if len(token) == len(base) + 1 and token[0] in PREFIXES and token[1:] == base:
        return PREFIXES[token[0]]
    raise SpecError(f"unit '{token}' is not {unit}")


def parse_quantity(text, unit):
    """Return the SI value of a string such as '0.4 us/uA', with the unit fixed by the caller."""
    match = QUANTITY.fullmatch(text)
    if not match:
        raise SpecError(f"'{text}' is not a number, one space and a unit in {unit}")
    written = match["unit"]

    if unit == "%FS":
        if written != "%FS":
            raise SpecError(f"unit '{written}' is not %FS")
        exponent = -2
    elif unit == "s/A":
        numerator, slash, denominator = written.partition("/")
        if not slash:
            raise SpecError(f"unit '{written}' is not s/A")
        exponent = _exponent(numerator, "s", unit) - _exponent(denominator, "A", unit)
    elif unit == "S/s":
        if not written.endswith("/s"):
            raise SpecError(f"unit '{written}' is not S/s")
        exponent = _exponent(written[:-2], "S", unit)
    else:
        exponent = _exponent(written, unit, unit)

    # Scale in decimal so that '1.801 V' becomes the double nearest to 1.801.
    value = float(Decimal(match["number"]).scaleb(exponent))
    if not math.isfinite(value):
        raise SpecError(f"'{text}' is out of range")
    return value


# LOADER
def _kind(value):
    return TOML_TYPES.get(type(value), "a date or time")


def load(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: cannot read the specification ({error})") from None
    return parse(text, source=str(path))


def parse(text, source="<string>"):
    def error(message):
        return SpecError(f"{source}: {message}".replace("\n", " "))

    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as decode_error:
        raise error(f"not valid TOML ({decode_error})") from None

    # Table and keys
    others = sorted(name for name in document if name != "converter")
    if "converter" not in document:
        raise error("no [converter] table")
    if others:
        raise error(f"'{others[0]}' is outside [converter], which must be the only table")
    table = document["converter"]
    if not isinstance(table, dict):
        raise error("converter must be a table")
    unknown = [key for key in table if key not in KEYS]
    if unknown:
        raise error(f"unknown key converter.{unknown[0]}")
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise error(f"missing key converter.{missing[0]}")

    # Values
    if not isinstance(table["kit"], str):
        raise error(f"converter.kit must be a string, not {_kind(table['kit'])}")
    values = {}
    for key, unit in UNITS.items():
        text_value = table[key]
        if not isinstance(text_value, str):
            raise error(f"converter.{key} must be a quoted quantity in {unit}, not {_kind(text_value)}")
        try:
            values[key] = parse_quantity(text_value, unit)
        except SpecError as quantity_error:
            raise error(f"converter.{key}: {quantity_error}") from None
        if values[key] <= 0:
            raise error(f"converter.{key} must be positive, not '{text_value}'")

    # Sense range
    reference = values["reference_current"]
    low = values["sense_current_min"]
    high = values["sense_current_max"]
    if low <= reference:
        raise error(f"converter.sense_current_min ({table['sense_current_min']}) must lie above "
                    f"reference_current ({table['reference_current']})")
    if high <= low:
        raise error(f"converter.sense_current_max ({table['sense_current_max']}) must lie above "
                    f"sense_current_min ({table['sense_current_min']})")

    # Offsets must not swap the trip order inside the range (review R5). A margin of
    # exactly twice the offset limit passes, and the tolerance absorbs the rounding.
    offset = values["offset_max"] * (high - low)
    if (low - reference) - 2 * offset < -1e-9 * (high - low):
        raise error(f"converter.sense_current_min - reference_current is {(low - reference) * 1e9:.4g} nA, "
                    f"less than twice the offset limit ({2 * offset * 1e9:.4g} nA from offset_max)")

    # Kit and its supply
    try:
        chosen = kits.load(table["kit"])
    except kits.KitError as kit_error:
        raise error(f"converter.kit: {kit_error}") from None
    if abs(values["supply"] - chosen.vdd) > SUPPLY_TOLERANCE * (1 + 1e-9):
        raise error(f"converter.supply ({table['supply']}) differs from the {chosen.name} kit's vdd "
                    f"({chosen.vdd:g} V) by more than 1 mV, and the sign-off corners run at the kit's vdd")

    return Spec(
        kit=chosen.name,
        supply=values["supply"],
        reference_current=reference,
        sense_current_min=low,
        sense_current_max=high,
        gain=values["gain"],
        conversion_rate_min=values["conversion_rate_min"],
        active_current_max=values["active_current_max"],
        offset_max_fraction=values["offset_max"],
        powerdown_current_max=values["powerdown_current_max"],
        release_time_max=values["release_time_max"],
        source=source,
    )
