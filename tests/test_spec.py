import pytest

from cti import spec
from cti.spec import SpecError

DEFAULTS = {
    "sky130": dict(supply=1.8),
    "sg13g2": dict(supply=1.2),
}
COMMON = dict(
    reference_current=1e-6,
    sense_current_min=1.25e-6,
    sense_current_max=5e-6,
    gain=0.4e-6 / 1e-6,
    conversion_rate_min=200e3,
    active_current_max=20e-6,
    offset_max_fraction=0.02,
    powerdown_current_max=200e-9,
    release_time_max=5e-6,
)

# case file, text the message must contain
REJECTED = [
    ("spec_garbled", "not valid TOML"),
    ("spec_not_utf8", "cannot read"),
    ("spec_no_table", "no [converter] table"),
    ("spec_extra_table", "'mux' is outside [converter]"),
    ("spec_unknown_key", "unknown key converter.temperature"),
    ("spec_missing_key", "missing key converter.release_time_max"),
    ("spec_wrong_type", "converter.reference_current must be a quoted quantity in A, not a number"),
    ("spec_wrong_type_bool", "converter.powerdown_current_max must be a quoted quantity in A, not a boolean"),
    ("spec_wrong_type_array", "converter.sense_current_max must be a quoted quantity in A, not an array"),
    ("spec_wrong_type_table", "converter.gain must be a quoted quantity in s/A, not a table"),
    ("spec_wrong_type_kit", "converter.kit must be a string, not a number"),
    ("spec_wrong_unit", "converter.reference_current: unit 'uV' is not A"),
    ("spec_wrong_unit_gain", "converter.gain: unit 'uV' is not s/A"),
    ("spec_wrong_unit_rate", "converter.conversion_rate_min: unit 'kHz' is not S/s"),
    ("spec_malformed", "converter.sense_current_max: unit 'uuA' is not A"),
    ("spec_no_space", "converter.reference_current: '1uA' is not a number"),
    ("spec_negative", "converter.active_current_max must be positive"),
    ("spec_zero", "converter.release_time_max must be positive"),
    ("spec_range_below_ir", "converter.sense_current_min (1 uA) must lie above reference_current"),
    ("spec_range_inverted", "converter.sense_current_max (1.25 uA) must lie above sense_current_min"),
    ("spec_range_empty", "converter.sense_current_max (5 uA) must lie above sense_current_min"),
    ("spec_range_inside_offset", "less than twice the offset limit"),
    ("spec_offset_past_limit", "less than twice the offset limit"),
    ("spec_nokit", "converter.kit: kit 'nokit' is not known"),
    ("spec_supply", "converter.supply (1.802 V) differs"),
    ("spec_supply_low", "converter.supply (1.798 V) differs"),
]


def loaded(cases, name):
    return spec.load(cases / f"{name}.toml")


# DEFAULT FILES
@pytest.mark.parametrize("kit", sorted(DEFAULTS))
def test_default_spec_loads_with_its_values(root, kit):
    loaded_spec = spec.load(root / "specs" / f"{kit}_converter.toml")

    assert loaded_spec.kit == kit
    for name, value in {**DEFAULTS[kit], **COMMON}.items():
        assert getattr(loaded_spec, name) == pytest.approx(value, rel=1e-12, abs=0), name
    assert loaded_spec.full_scale == pytest.approx(3.75e-6, rel=1e-12, abs=0)
    assert loaded_spec.offset_max == pytest.approx(75e-9, rel=1e-12, abs=0)


def test_record_carries_si_values_and_file_name(root):
    record = spec.load(root / "specs" / "sky130_converter.toml").as_record()

    assert record["source"] == "sky130_converter.toml"
    assert record["kit"] == "sky130"
    assert record["gain_s_per_a"] == pytest.approx(0.4, rel=1e-12, abs=0)
    assert record["reference_current_a"] == pytest.approx(1e-6, rel=1e-12, abs=0)
    assert record["offset_max_a"] == pytest.approx(75e-9, rel=1e-12, abs=0)
    assert record["release_time_max_s"] == pytest.approx(5e-6, rel=1e-12, abs=0)


def test_spec_is_frozen(root):
    loaded_spec = spec.load(root / "specs" / "sky130_converter.toml")
    with pytest.raises(AttributeError):
        loaded_spec.gain = 1.0


# REJECTED FILES
@pytest.mark.parametrize("name, message", REJECTED, ids=[name for name, _ in REJECTED])
def test_rejected_case_names_file_and_rule(cases, name, message):
    with pytest.raises(SpecError) as caught:
        loaded(cases, name)

    text = str(caught.value)
    assert "\n" not in text
    assert text.startswith(str(cases / f"{name}.toml") + ": ")
    assert message in text


def test_missing_file_is_refused(cases):
    with pytest.raises(SpecError, match="spec_absent.toml: cannot read"):
        loaded(cases, "spec_absent")


def test_missing_pdk_root_is_refused(cases, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpecError, match="converter.kit: PDK_ROOT is not set"):
        loaded(cases, "spec_unmeetable_rate")


# LIMITS
def test_offset_rule_at_limit_passes(cases):
    # Is,min - Ir = 0.3 uA equals 2 x 4 % x 3.75 uA. Exactly at the limit passes, within
    # 1e-9 of full scale to absorb rounding, while 0.1 nA less fails as spec_offset_past_limit.
    loaded_spec = loaded(cases, "spec_offset_at_limit")
    margin = loaded_spec.sense_current_min - loaded_spec.reference_current - 2 * loaded_spec.offset_max
    assert margin == pytest.approx(0, abs=1e-18)


@pytest.mark.parametrize("name, supply", [("spec_supply_at_limit", 1.801), ("spec_supply_at_limit_low", 1.799)])
def test_supply_exactly_one_millivolt_off_passes(cases, name, supply):
    assert loaded(cases, name).supply == pytest.approx(supply, rel=1e-12, abs=0)


@pytest.mark.parametrize("name", ["spec_unmeetable_release", "spec_unmeetable_rate", "spec_unmeetable_offset"])
def test_unmeetable_cases_pass_the_loader(cases, name):
    assert loaded(cases, name).kit == "sky130"


# QUANTITIES
@pytest.mark.parametrize(
    "prefix, scale",
    [("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("", 1.0), ("k", 1e3), ("M", 1e6), ("G", 1e9)],
)
def test_quantity_prefix(prefix, scale):
    assert spec.parse_quantity(f"2.5 {prefix}A", "A") == pytest.approx(2.5 * scale, rel=1e-12, abs=0)
    assert spec.parse_quantity(f"3 {prefix}S/s", "S/s") == pytest.approx(3 * scale, rel=1e-12, abs=0)


@pytest.mark.parametrize(
    "text, unit, value",
    [
        ("0.4 us/uA", "s/A", 0.4),
        ("400 ns/uA", "s/A", 0.4),
        ("0.4 s/A", "s/A", 0.4),
        ("4 ms/nA", "s/A", 4e6),
        ("2 %FS", "%FS", 0.02),
        ("1.5e-6 A", "A", 1.5e-6),
    ],
)
def test_quantity_compound_units(text, unit, value):
    assert spec.parse_quantity(text, unit) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize(
    "text, unit",
    [
        ("1uA", "A"),
        ("1 uuA", "A"),
        ("one uA", "A"),
        ("1 uA extra", "A"),
        ("1  uA", "A"),
        (" 1 uA", "A"),
        ("nan uA", "A"),
        ("inf uA", "A"),
        ("1e400 A", "A"),
        ("1 uV", "A"),
        ("1 UA", "A"),
        ("0.4 us/uV", "s/A"),
        ("0.4 us", "s/A"),
        ("200 kHz", "S/s"),
        ("200 S/ks", "S/s"),
        ("2 %", "%FS"),
        ("2 m%FS", "%FS"),
        ("", "A"),
    ],
)
def test_malformed_quantity_is_refused(text, unit):
    with pytest.raises(SpecError):
        spec.parse_quantity(text, unit)


def test_parse_names_its_source():
    with pytest.raises(SpecError, match="^inline: no \\[converter\\] table$"):
        spec.parse("", source="inline")
