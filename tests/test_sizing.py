import dataclasses
import json
import math
import subprocess
import sys

import pytest

from cti import budgets, kit as kits, sizing, spec as specs
from cti.cells import converter

FOLDER = "build/{kit}/gmid"


def tables_of(root, name):
    folder = root / FOLDER.format(kit=name)
    if not (folder / "index.json").is_file():
        pytest.fail(f"{folder} holds no tables; run make (or cti tables --kit {name}) before the tests")
    return sizing.Tables.load(kits.load(name), folder)


@pytest.fixture(scope="session")
def sky130_tables(root):
    return tables_of(root, "sky130")


@pytest.fixture(scope="session")
def sky130_spec(root):
    return specs.load(root / "specs" / "sky130_converter.toml")


@pytest.fixture(scope="session")
def sky130_record(sky130_spec, sky130_tables):
    return sizing.Sizing(sky130_spec, sky130_tables.kit, sky130_tables).run()


@pytest.fixture(scope="session")
def sg13g2_record(root):
    tables = tables_of(root, "sg13g2")
    return sizing.Sizing(specs.load(root / "specs" / "sg13g2_converter.toml"), tables.kit, tables).run()


# DESIGN RECORD
@pytest.mark.parametrize("name", ["sky130_record", "sg13g2_record"])
def test_record_holds_what_the_netlist_needs(request, name):
    record = request.getfixturevalue(name)
    for key in ("ramp_capacitance_f", "threshold_resistance_ohm", "top_resistance_ohm", "reference_current_a",
                "gain_s_per_a"):
        assert math.isfinite(record[key]) and record[key] > 0
    for line in ("offset", "headroom", "ramp_load", "powerdown_leakage", "reset", "release", "rate"):
        assert line in record["budgets"]
    for device in record["devices"].values():
        assert device["l_um"] >= 0.25 and device["w_um"] > 0 and device["fingers"] >= 1 and device["series"] >= 1
    assert {"MIR", "MIS", "MSNK", "MSNKR", "MRST", "MRSTR", "MC1IA", "MC2IB", "MO2A", "LOGIC_NMOS"} <= set(
        record["devices"])


@pytest.mark.parametrize("name", ["sky130_record", "sg13g2_record"])
def test_record_gain_is_equation4_of_its_own_c_r_and_ir(request, name):
    record = request.getfixturevalue(name)
    expected = record["ramp_capacitance_f"] * record["threshold_resistance_ohm"] / record["reference_current_a"]
    assert record["gain_s_per_a"] == pytest.approx(expected, rel=1e-12)
    # the specification asks for 0.4 us/uA; rounding the MiM unit to the grid moves it by far less than 1 %
    assert record["gain_s_per_a"] == pytest.approx(0.4, rel=0.01)


def test_capacitor_array_gives_the_recorded_capacitance(sky130_record, sky130_tables):
    array = sky130_record["capacitor"]
    side = array["unit_side_um"]
    unit = sky130_tables.unit_capacitance(side, "tt")
    assert array["units"] * unit == pytest.approx(sky130_record["ramp_capacitance_f"], rel=1e-12)
    # by hand from the fit: area x side^2 + perimeter x 4 side, with about 2 fF/um2 on the MiM
    figures = sky130_tables.passives["tt"]["capacitor"]
    assert 1.8e-15 < figures["area_f_per_um2"] < 2.3e-15
    assert unit == pytest.approx(figures["area_f_per_um2"] * side ** 2 + figures["perimeter_f_per_um"] * 4 * side)


def test_resistors_give_the_recorded_values(sky130_record, sky130_tables):
    for name, entry in sky130_record["resistors"].items():
        figures = sky130_tables.resistor_figures("tt", entry["width"])
        by_hand = entry["segments"] * (figures["end_ohm"] + figures["per_um_ohm"] * entry["segment_length"])
        assert entry["value_ohm"] == pytest.approx(by_hand, rel=1e-12), name
    assert sky130_record["threshold_resistance_ohm"] == sky130_record["resistors"]["R1"]["value_ohm"]
    assert sky130_record["resistors"]["R1"] == sky130_record["resistors"]["R2"]


# DRAWN FORM
@pytest.mark.parametrize("length, series, drawn", [
    (8.0, 5, (20.0, 2)),
    (8.0, 2, (16.0, 1)),
    (4.0, 5, (20.0, 1)),
    (4.0, 6, (12.0, 2)),                # 24 um, just past the longest device
    (8.0, 7, (18.665, 3)),              # 56 um in three, rounded to the grid
])
def test_stack_drawn_as_fewer_longer_devices(length, series, drawn):
    assert sizing.drawn_stack(length, series, 20.0, 0.005) == drawn


WIDEST = sizing.MAX_FINGER


@pytest.mark.parametrize("width, pairs, fingers", [
    (WIDEST, False, 1), (WIDEST + 0.005, False, 2), (2.1 * WIDEST, False, 3), (2.1 * WIDEST, True, 4),
    (0.5 * WIDEST, True, 2)])
def test_fingers_at_most_the_widest_finger(width, pairs, fingers):
    device = sizing.fingered(sizing.Device("M", "nmos", "input pair", "comparator", width, 2.0), 0.005, pairs)
    assert device.fingers == fingers
    assert device.width * device.fingers == pytest.approx(width, abs=0.005 * fingers)


@pytest.mark.parametrize("name, kit", [("sky130_record", "sky130"), ("sg13g2_record", "sg13g2")])
def test_drawn_devices_keep_their_sized_length_inside_the_bins(request, name, kit):
    record = request.getfixturevalue(name)
    longest = kits.load(kit).tables["max_length"]
    stacks = 0
    for device in record["devices"].values():
        assert device["l_um"] <= longest + 1e-9
        if "sized_series" in device:
            stacks += 1
            total = device["sized_l_um"] * device["sized_series"]
            assert device["l_um"] * device["series"] == pytest.approx(total, abs=0.005 * device["series"])
            assert device["series"] == math.ceil(total / longest - 1e-9)
    assert stacks > 0
    for part in ("MC1IA", "MC1IB", "MC2IA", "MC2IB"):
        assert record["devices"][part]["fingers"] % 2 == 0


@pytest.mark.parametrize("name", ["sky130_record", "sg13g2_record"])
def test_resistor_segments_inside_the_fit_and_matched_in_pairs(request, name):
    record = request.getfixturevalue(name)
    for entry in record["resistors"].values():
        assert sizing.MIN_SEGMENT <= entry["segment_length"] <= sizing.MAX_SEGMENT
    for part in ("R1", "R2", "RL1A", "RL1B", "RL2A", "RL2B"):
        assert record["resistors"][part]["segments"] % sizing.MATCHED_SEGMENTS == 0


# HEADROOM (review finding R3)
def test_card_coefficient_at_ss_cold_against_hand_calculation(sky130_tables):
    # high sheet value 2300 ohm/sq: tc1 = -1.47e-3 - 5e-7 x 2300 = -2.62e-3, tc2 = 2.7e-6, tnom = 25 C
    expected = 1 + (-2.62e-3) * (-65) + 2.7e-6 * 65 ** 2
    assert sky130_tables.coefficient_factor("ss_cold") == pytest.approx(expected, rel=1e-9)
    # ngspice applies rppd's coefficient itself, so the sizing adds nothing on sg13g2
    assert sky130_tables.coefficient_factor("tt") == pytest.approx(1 + (-2.47e-3) * 2 + 2.7e-6 * 4, rel=1e-9)


def test_headroom_at_ss_cold_with_and_without_the_coefficient(sky130_record, sky130_tables):
    line = sky130_record["budgets"]["headroom"]
    assert line["cold_corner"] == "ss_cold"
    cold = line["cold"]
    rt = sky130_record["resistors"]["RT"]["corners_ohm"]["ss_cold"]
    r = sky130_record["resistors"]["R1"]["corners_ohm"]["ss_cold"]
    factor = sky130_tables.coefficient_factor("ss_cold")
    flat = 1.8 - rt * 6e-6 - r * 5e-6
    silicon = 1.8 - rt * factor * 6e-6 - r * factor * 5e-6
    assert cold["lowest_threshold_simulated_v"] == pytest.approx(flat, abs=1e-9)
    assert cold["lowest_threshold_silicon_v"] == pytest.approx(silicon, abs=1e-9)
    assert cold["margin_silicon_v"] == pytest.approx(silicon - 0.05 - cold["floor_v"], abs=1e-9)
    # the coefficient costs (factor - 1) of R x Is,max and RT x 6 uA, about 0.14 V here
    assert cold["margin_simulated_v"] - cold["margin_silicon_v"] == pytest.approx(
        (factor - 1) * (r * 5e-6 + rt * 6e-6), abs=1e-9)
    assert cold["margin_silicon_v"] >= -1e-6


# OFFSET (review finding R2)
def test_offset_line_adds_up(sky130_record):
    line = sky130_record["budgets"]["offset"]
    total = math.sqrt(line["mirror_sigma_na"] ** 2 + line["ramp_sigma_na"] ** 2 + line["comparator_sigma_na"] ** 2)
    assert line["sigma_na"] == pytest.approx(total, rel=1e-9)
    assert line["comparator_sigma_na"] == pytest.approx(
        math.sqrt(2) * line["comparator_sigma_mv"] * 1e-3 / line["lowest_resistance_ohm"] * 1e9, rel=1e-9)
    assert line["corner"] in ("ff_cold", "ff_hot")
    assert line["three_sigma_na"] <= line["three_sigma_target_na"]


# RELEASE (review case Q10)
def test_release_at_is_max_against_hand_calculation(sky130_record):
    reset = sky130_record["budgets"]["reset"]
    corner = sky130_record["budgets"]["release"]["simulated_at_5ua"]["corner"]
    c = sky130_record["capacitor"]["corners_f"][corner]
    r = sky130_record["resistors"]["R1"]["corners_ohm"][corner]
    rt = sky130_record["resistors"]["RT"]["corners_ohm"][corner]
    timer = sky130_record["budgets"]["timer"]["corners_us"][corner] * 1e-6
    first = sky130_record["budgets"]["first_hold"]["corners_us"][corner] * 1e-6
    wake = reset["bias_wake_us"][corner] * 1e-6
    delay = reset["comparator_delay_ns"][corner] * 1e-9
    # the second timer capacitor adds 0.4 of a unit, less a little for its shorter perimeter
    assert first / timer == pytest.approx(1.4, rel=0.03)
    # VBP wakes, the first reset runs on both timer capacitors, then the ramp falls from VDD past VT
    # (RT x 6 uA) to TH2 (R x 5 uA more) at 1 uA into C
    by_hand = wake + first + c * (rt * 6e-6 + r * 5e-6) / 1e-6 + delay
    assert sky130_record["budgets"]["release"]["simulated_at_5ua"]["time_us"] == pytest.approx(by_hand * 1e6, rel=1e-9)


def pinned(record):
    """The one attempt that the sizing of record chose, so that a test need not retry the others."""
    choices = record["choices"]
    body = "VSS" if choices["input_pair_body"] == "VSS" else "source"
    return [(choices["ota_tails"] == "cascoded", choices["mirror_gm_id"], choices["offset_shares"], body)]


def test_pinned_attempt_gives_the_same_record(sky130_spec, sky130_tables, sky130_record):
    again = sizing.Sizing(sky130_spec, sky130_tables.kit, sky130_tables).run(pinned(sky130_record))
    assert again == sky130_record


# PICKING ORDER
def test_corner_order_does_not_change_the_sizing(sky130_spec, sky130_tables, sky130_record):
    reversed_tables = dataclasses.replace(sky130_tables, corners=list(reversed(sky130_tables.corners)))
    again = sizing.Sizing(sky130_spec, reversed_tables.kit, reversed_tables).run(pinned(sky130_record))
    assert again["devices"] == sky130_record["devices"]
    assert again["resistors"]["R1"]["value_ohm"] == sky130_record["resistors"]["R1"]["value_ohm"]
    for line in ("offset", "headroom", "ramp_load", "powerdown_leakage", "release", "rate"):
        for key, value in sky130_record["budgets"][line].items():
            if isinstance(value, (int, float, str)):
                assert again["budgets"][line][key] == value, (line, key)


# LIMITS, JUST PAST EACH ONE
def sized(spec, tables, record, **changes):
    return sizing.Sizing(dataclasses.replace(spec, **changes), tables.kit, tables).run(pinned(record))


@pytest.mark.parametrize("field, line, key, scale", [
    ("release_time_max", "release", "worst_us", 1e-6),
    ("powerdown_current_max", "powerdown_leakage", "leakage_na", 1e-9),
])
def test_upper_limits_just_past_the_figure(sky130_spec, sky130_tables, sky130_record, field, line, key, scale):
    figure = sky130_record["budgets"][line][key] * scale
    sized(sky130_spec, sky130_tables, sky130_record, **{field: figure * 1.001})
    with pytest.raises(sizing.SizingError, match=line.split("_")[0].replace("powerdown", "power-down")):
        sized(sky130_spec, sky130_tables, sky130_record, **{field: figure * 0.999})


def test_rate_just_past_the_figure(sky130_spec, sky130_tables, sky130_record):
    rate = sky130_record["budgets"]["rate"]["rate_ksps"] * 1e3
    sized(sky130_spec, sky130_tables, sky130_record, conversion_rate_min=rate * 0.999)
    with pytest.raises(sizing.SizingError, match="conversion rate"):
        sized(sky130_spec, sky130_tables, sky130_record, conversion_rate_min=rate * 1.001)


def test_active_current_just_past_the_figure(sky130_spec, sky130_tables, sky130_record):
    total = sky130_record["budgets"]["active_current"]["total_ua"] * 1e-6
    sized(sky130_spec, sky130_tables, sky130_record, active_current_max=total * 1.001)
    with pytest.raises(sizing.SizingError, match="active current"):
        sized(sky130_spec, sky130_tables, sky130_record, active_current_max=total * 0.999)



# COMPARATOR BIAS
def test_each_comparator_sources_hang_on_a_diode_of_their_own(sky130_record):
    devices = {device.name: device for device in converter.devices(sky130_record).devices}
    for k in (1, 2):
        own = f"VBP{k}"
        assert devices[f"MC{k}PA"].gate == own and devices[f"MC{k}PB"].gate == own
        diode = devices[f"MC{k}BP"]
        assert diode.drain == diode.gate == own and diode.source == "VDDP"
        switch = devices[f"MC{k}BS"]
        assert switch.drain == own and switch.gate == "PDB" and switch.source == devices[f"MC{k}BN"].drain
        assert devices[f"MC{k}BN"].gate == "IR" and devices[f"MC{k}BK"].drain == own
    on_shared = {name for name, device in devices.items() if getattr(device, "gate", None) == "VBP"}
    assert not on_shared & {"MC1PA", "MC1PB", "MC2PA", "MC2PB"}


def test_comparator_bias_keeps_the_bias_density_at_half_a_source_share(sky130_record):
    devices = sky130_record["devices"]

    def density(entry):
        return entry["w_um"] / (entry["l_um"] * entry["series"])

    def area(entry):
        return entry["w_um"] * entry["l_um"] * entry["series"]

    # the sources are drawn at four times their offset share, the diode and copy at half of that share
    half = area(devices["MC1PA"]) / 8.0
    for k in (1, 2):
        assert density(devices[f"MC{k}BP"]) == pytest.approx(density(devices["MBP"]), rel=0.01)
        assert density(devices[f"MC{k}BN"]) == pytest.approx(density(devices["MBN"]), rel=0.01)
        assert area(devices[f"MC{k}BP"]) >= half and area(devices[f"MC{k}BN"]) >= half
    assert {"MC1BN", "MC2BN"} <= set(sizing.GATE_LINES["IR"])


# THE COMMAND
@pytest.mark.parametrize("case, words", [
    ("spec_unmeetable_release.toml", "release budget"),
    ("spec_unmeetable_rate.toml", "conversion rate budget"),
    ("spec_unmeetable_offset.toml", "offset budget"),
    ("spec_nokit.toml", "nokit"),
    ("spec_garbled.toml", "spec_garbled"),
])
def test_size_rejects_with_one_line_and_writes_nothing(root, cases, tmp_path, case, words):
    (tmp_path / "sky130").mkdir()
    (tmp_path / "sky130" / "gmid").symlink_to(root / FOLDER.format(kit="sky130"))
    run = subprocess.run([sys.executable, "-m", "cti", "size", str(cases / case), "--out", str(tmp_path)],
                         cwd=root, capture_output=True, text=True, timeout=600)
    assert run.returncode != 0
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1 and words in lines[0], run.stderr
    assert sorted(path.name for path in (tmp_path / "sky130").iterdir()) == ["gmid"]


def test_size_writes_the_record(root, tmp_path):
    (tmp_path / "sky130").mkdir()
    (tmp_path / "sky130" / "gmid").symlink_to(root / FOLDER.format(kit="sky130"))
    run = subprocess.run([sys.executable, "-m", "cti", "size", "specs/sky130_converter.toml", "--out", str(tmp_path)],
                         cwd=root, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr
    record = json.loads((tmp_path / "sky130" / "cti_converter.design.json").read_text())
    assert record["generator"] == "cti size" and record["spec"]["source"] == "sky130_converter.toml"
    assert sorted(path.name for path in (tmp_path / "sky130").iterdir()) == ["cti_converter.design.json", "gmid"]


def test_size_fails_without_tables(root, tmp_path):
    run = subprocess.run([sys.executable, "-m", "cti", "size", "specs/sky130_converter.toml", "--out", str(tmp_path)],
                         cwd=root, capture_output=True, text=True, timeout=600)
    assert run.returncode != 0 and "cti tables" in run.stderr
    assert not (tmp_path / "sky130" / "cti_converter.design.json").exists()


# LISTED MISSES
@pytest.mark.xfail(strict=True, reason="listed miss S3: at 1.2 V the SG13G2 first-stage pair is saturated only up "
                                       "to the highest trip level")
def test_sg13g2_first_stage_saturated_with_its_inputs_at_vdd(sg13g2_record):
    assert sg13g2_record["choices"]["first_stage_saturated_to"] == "VDD"


def test_ir_compensator_and_its_accumulation_share_follow_the_copies(sky130_record):
    lines = sky130_record["budgets"]["first_hold"]["gate_lines"]["IR"]
    copies = lines["copies_um2"]
    device = sky130_record["devices"]["MCIR"]
    area = device["w_um"] * device["fingers"] * device["l_um"]
    assert area == pytest.approx(sizing.COMPENSATION["IR"] * copies, rel=0.01)
    share = sky130_record["devices"]["MCCR"]
    assert (share["kind"], share["body"]) == ("pmos", "IR")
    assert share["w_um"] == share["l_um"]
    assert share["w_um"] * share["l_um"] == pytest.approx(sizing.ACCUMULATION_COMPENSATION * copies, rel=0.01)
    assert lines["accumulation_um2"] == pytest.approx(share["w_um"] * share["l_um"], rel=1e-9)