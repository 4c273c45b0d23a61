import math

import numpy
import pytest

from cti.benches import common, release
from cti.benches.common import BenchError

VDD = 1.8
EDGE = 0.1e-9
LOW_WIDTH = 100e-9
HIGH_WIDTH = 1600e-9
WINDOW = release.WINDOW * (HIGH_WIDTH - LOW_WIDTH)      # 7.5 ns
RELEASES = [(0.0, 0.02e-6), (4.0e-6, 5.0e-6), (9.0e-6, 10.0e-6)]   # (PD rise, PD fall); PD starts high


def logic(highs, stop):
    points = [(0.0, 0.0)]
    for rise, fall in highs:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    return points + [(stop, 0.0)]


def wave(conversions, releases=RELEASES, stop=14e-6):
    """A run whose conversions are (OUT pulses, EOC rise), each pulse a (start, width); EOC lasts 0.2 us."""
    pd = [(0.0, VDD)]
    for rise, fall in releases:
        if rise > 0:
            pd += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD)]
        pd += [(fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    pd.append((stop, 0.0))
    outs = [(start, start + width) for pulses, _ in conversions for start, width in pulses]
    eocs = [(end, end + 0.2e-6) for _, end in conversions]
    shapes = {"pd": pd, "out": logic(outs, stop), "eoc": logic(eocs, stop)}
    time = sorted({t for points in shapes.values() for t, _ in points})
    columns = {name: [0.0] * len(time) for name in common.COLUMNS}
    columns.update({name: numpy.interp(time, *zip(*points)).tolist() for name, points in shapes.items()})
    return common.Wave(time, columns)


def run_at(width, first=None, later=None, first_eoc=2.0e-6):
    """Two conversions after the first release (the first one of width `first`), one after each later one."""
    first = [(0.5e-6, width)] if first is None else first
    later = [(0.5e-6, width)] if later is None else later
    conversions = [([(start + 0.02e-6, w) for start, w in first], first_eoc),
                   ([(2.6e-6, width)], 3.8e-6),
                   ([(start + 5.0e-6, w) for start, w in later], 7.0e-6),
                   ([(start + 10.0e-6, w) for start, w in later], 12.0e-6)]
    return wave(conversions)


def good():
    return {"low": run_at(LOW_WIDTH), "high": run_at(HIGH_WIDTH)}


# FIGURE
def test_good_release_is_the_latest_first_eoc():
    result = release.figures(good(), VDD)
    assert result["window"] == pytest.approx(WINDOW, rel=1e-3)
    assert result["settled"]["low"] == pytest.approx(LOW_WIDTH, abs=1e-12)
    # the third release falls at 10 us and its first EOC comes at 12 us
    assert result["release_us"] == pytest.approx(2.0, abs=1e-3)
    assert len(result["times"]) == 6


@pytest.mark.parametrize("slow", ["low", "high"])
def test_larger_release_time_wins_in_both_orders(slow):
    runs = good()
    width = LOW_WIDTH if slow == "low" else HIGH_WIDTH
    runs[slow] = run_at(width, first_eoc=2.5e-6)
    result = release.figures(runs, VDD)
    assert result["times"][slow, release.RELEASES[0]] == pytest.approx(2.48e-6, abs=1e-9)
    assert result["release_us"] == pytest.approx(2.48, abs=1e-3)


def test_settled_widths_in_the_wrong_order_fail():
    runs = {"low": good()["high"], "high": good()["low"]}
    with pytest.raises(BenchError):
        release.figures(runs, VDD)


@pytest.mark.parametrize("error, passes", [(WINDOW * 0.98, True), (WINDOW * 1.02, False),
                                           (-WINDOW * 0.98, True), (-WINDOW * 1.02, False)])
def test_first_width_just_inside_and_past_the_window(error, passes):
    runs = good()
    runs["high"] = run_at(HIGH_WIDTH, first=[(0.5e-6, HIGH_WIDTH + error)])
    value = release.figures(runs, VDD)["release_us"]
    assert math.isfinite(value) == passes


def test_wrong_first_pulse_then_right_one_is_infinite():
    runs = good()
    runs["low"] = run_at(LOW_WIDTH, first=[(0.5e-6, 1.2 * LOW_WIDTH)])
    assert release.figures(runs, VDD)["release_us"] == math.inf


def test_eoc_only_first_conversion_is_infinite():
    runs = good()
    runs["low"] = run_at(LOW_WIDTH, first=[])
    assert release.figures(runs, VDD)["release_us"] == math.inf


def test_runt_before_the_right_pulse_is_infinite():
    runs = good()
    runs["high"] = run_at(HIGH_WIDTH, later=[(0.2e-6, 0.3e-9), (0.5e-6, HIGH_WIDTH)])
    assert release.figures(runs, VDD)["release_us"] == math.inf


def test_run_without_pulse_or_eoc_is_infinite():
    runs = good()
    runs["high"] = wave([], stop=14e-6)
    result = release.figures(runs, VDD)
    assert result["release_us"] == math.inf
    assert result["settled"]["high"] is None


def test_missing_later_release_is_infinite():
    runs = good()
    runs["low"] = wave([([(0.52e-6, LOW_WIDTH)], 2.0e-6), ([(2.6e-6, LOW_WIDTH)], 3.8e-6)],
                       releases=[(0.0, 0.02e-6)])
    assert release.figures(runs, VDD)["release_us"] == math.inf


def test_infinite_figure_is_printed_as_inf():
    # signoff reads a figure that is not one finite number as no value, which fails the row
    assert f"{math.inf:.4f}" == "inf"


def test_one_run_missing_fails():
    with pytest.raises(BenchError):
        release.figures({"low": good()["low"]}, VDD)


# EVERY KIND OF INPUT
PADS = tuple(release.PAD_KINDS)


def single(width, first=None, first_eoc=2.0e-6, later=None):
    """A pad run: one release, the first conversion (of width `first`) and the others up to PAD_CONVERSIONS,
    each of width `width` unless `later` gives the pulses of its number."""
    first = [(0.5e-6, width)] if first is None else first
    later = {} if later is None else later
    conversions = [([(start + 0.02e-6, w) for start, w in first], first_eoc)]
    for number in range(2, release.PAD_CONVERSIONS + 1):
        begin = 2.6e-6 + (number - 2) * 2.5e-6
        pulses = later.get(number, [(0.0, width)])
        conversions.append(([(begin + start, w) for start, w in pulses], begin + 1.9e-6))
    return wave(conversions, releases=[(0.0, 0.02e-6)], stop=conversions[-1][1] + 0.4e-6)


def pads():
    return {"low": single(LOW_WIDTH), "high": single(HIGH_WIDTH)}


def every(**changed):
    """Runs keyed by (kind, current), good for every kind of input but those given."""
    kinds = {"ideal": good(), **{kind: pads() for kind in PADS}}
    kinds.update(changed)
    return {(kind, name): wave for kind, runs in kinds.items() for name, wave in runs.items()}


def test_input_kinds_are_ideal_and_two_pads():
    assert release.INPUTS == ("ideal", "pad2p", "pad5p")
    assert release.PAD_KINDS == {"pad2p": 2e-12, "pad5p": 5e-12}


@pytest.mark.parametrize("slow", ["ideal", *PADS])
def test_slower_input_kind_gives_the_figure_in_both_orders(slow):
    if slow == "ideal":
        changed = {"ideal": {"low": good()["low"], "high": run_at(HIGH_WIDTH, first_eoc=2.5e-6)}}
    else:
        changed = {slow: {"low": single(LOW_WIDTH), "high": single(HIGH_WIDTH, first_eoc=2.5e-6)}}
    results = release.by_inputs(every(**changed), VDD)
    assert results[slow]["release_us"] == pytest.approx(2.48, abs=1e-3)
    assert max(result["release_us"] for result in results.values()) == pytest.approx(2.48, abs=1e-3)


@pytest.mark.parametrize("slow, fast", [PADS, PADS[::-1]])
def test_larger_time_wins_between_the_pad_kinds(slow, fast):
    changed = {slow: {"low": single(LOW_WIDTH, first_eoc=2.5e-6), "high": single(HIGH_WIDTH)},
               fast: {"low": single(LOW_WIDTH, first_eoc=2.2e-6), "high": single(HIGH_WIDTH)}}
    results = release.by_inputs(every(**changed), VDD)
    assert results[slow]["release_us"] == pytest.approx(2.48, abs=1e-3)
    assert results[fast]["release_us"] == pytest.approx(2.18, abs=1e-3)
    assert max(result["release_us"] for result in results.values()) == pytest.approx(2.48, abs=1e-3)


def test_pad_runs_give_one_release_each():
    results = release.by_inputs(every(), VDD)
    assert len(results["ideal"]["times"]) == 6
    for kind in PADS:
        assert len(results[kind]["times"]) == 2
        assert results[kind]["release_us"] == pytest.approx(1.98, abs=1e-3)
        assert results[kind]["window"] == pytest.approx(WINDOW, rel=1e-3)


def test_pad_run_with_three_releases_fails():
    with pytest.raises(BenchError):
        release.by_inputs(every(pad5p=good()), VDD)


@pytest.mark.parametrize("kind", PADS)
@pytest.mark.parametrize("error, passes", [(WINDOW * 0.98, True), (WINDOW * 1.02, False),
                                           (-WINDOW * 0.98, True), (-WINDOW * 1.02, False)])
def test_first_width_behind_a_pad_just_inside_and_past_the_window(kind, error, passes):
    runs = {"low": single(LOW_WIDTH), "high": single(HIGH_WIDTH, first=[(0.5e-6, HIGH_WIDTH + error)])}
    results = release.by_inputs(every(**{kind: runs}), VDD)
    assert math.isfinite(results[kind]["release_us"]) == passes
    for other in release.INPUTS:
        if other != kind:
            assert math.isfinite(results[other]["release_us"])


# conversion 2 lies 2 windows off, and conversions 3 to 6 alternate 9 ns either side of HIGH_WIDTH
@pytest.mark.parametrize("first, passes", [(HIGH_WIDTH, True), (HIGH_WIDTH + 2 * WINDOW, False)])
def test_pad_settled_width_is_the_mean_of_conversions_three_to_six(first, passes):
    later = {2: [(0.0, HIGH_WIDTH + 2 * WINDOW)]}
    later.update({number: [(0.0, HIGH_WIDTH + (9e-9 if number % 2 else -9e-9))] for number in release.PAD_SETTLED})
    runs = {"low": single(LOW_WIDTH), "high": single(HIGH_WIDTH, first=[(0.5e-6, first)], later=later)}
    result = release.by_inputs(every(pad2p=runs), VDD)["pad2p"]
    assert result["settled"]["high"] == pytest.approx(HIGH_WIDTH, abs=1e-12)
    assert result["window"] == pytest.approx(WINDOW, rel=1e-3)
    assert math.isfinite(result["release_us"]) == passes


@pytest.mark.parametrize("number", release.PAD_SETTLED)
@pytest.mark.parametrize("pulses", [[], [(0.0, 0.3e-9), (0.1e-6, HIGH_WIDTH)]], ids=["none", "two"])
def test_pad_run_with_a_settling_conversion_not_of_one_pulse_is_infinite(number, pulses):
    runs = {"low": single(LOW_WIDTH), "high": single(HIGH_WIDTH, later={number: pulses})}
    results = release.by_inputs(every(pad5p=runs), VDD)
    assert results["pad5p"]["settled"]["high"] is None
    assert results["pad5p"]["release_us"] == math.inf
    assert math.isfinite(results["pad2p"]["release_us"])


def test_pad_run_ending_before_its_last_conversion_is_infinite():
    short = wave([([(0.52e-6, HIGH_WIDTH)], 2.0e-6), ([(2.6e-6, HIGH_WIDTH)], 4.5e-6)],
                 releases=[(0.0, 0.02e-6)], stop=5.0e-6)
    results = release.by_inputs(every(pad2p={"low": single(LOW_WIDTH), "high": short}), VDD)
    assert results["pad2p"]["release_us"] == math.inf


def test_missing_input_kind_fails():
    runs = {key: value for key, value in every().items() if key[0] == "ideal"}
    with pytest.raises(BenchError):
        release.by_inputs(runs, VDD)


@pytest.mark.parametrize("kind", PADS)
def test_missing_pad_kind_fails(kind):
    runs = {key: value for key, value in every().items() if key[0] != kind}
    with pytest.raises(BenchError):
        release.by_inputs(runs, VDD)


@pytest.mark.parametrize("kind", PADS)
def test_missing_run_behind_a_pad_fails(kind):
    runs = every()
    del runs[kind, "low"]
    with pytest.raises(BenchError):
        release.by_inputs(runs, VDD)


def test_garbled_wave_fails(tmp_path):
    path = tmp_path / "low.dat"
    path.write_text("time v(out)\n0 0\n1e-9 nan-ish\n")
    with pytest.raises(BenchError):
        common.read_wave(path)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(BenchError):
        common.read_wave(tmp_path / "high.dat")


# DECK
def test_deck_stops_on_its_own_events(tmp_path, root):
    record = common.load_record(root / "build" / "sky130" / "cti_converter.design.json")
    paths = release.decks(record, "tt", VDD, "header.spice", "netlist.spice", tmp_path)
    assert set(paths) == {(kind, name) for kind in release.INPUTS for name in ("low", "high")}
    text = paths["ideal", "high"].read_text()
    assert "vclamp" not in text and "shr " not in text
    assert text.count(f"alter vpdx dc = {VDD:g}") == 2
    assert text.count("alter vpdx dc = 0") == 2
    assert "stop when v(out) > 0.9" in text
    assert "iis src is dc 5e-06" in text
    assert "iir src ir dc 1e-06" in text


@pytest.mark.parametrize("kind, capacitance", [("pad2p", "2e-12"), ("pad5p", "5e-12")])
def test_pad_deck_feeds_each_pin_through_a_pad_and_a_switch(tmp_path, root, kind, capacitance):
    record = common.load_record(root / "build" / "sky130" / "cti_converter.design.json")
    path = release.decks(record, "tt", VDD, "header.spice", "netlist.spice", tmp_path)[kind, "low"]
    assert path.name == f"low_{kind}.sp"
    text = path.read_text()
    lines = text.splitlines()
    # one release: PD is never asserted again, and the run ends at the EOC of the sixth conversion
    assert "alter vpdx" not in text
    assert text.count("stop when v(eoc) > 0.9") == release.PAD_CONVERSIONS
    assert text.count("stop when v(eoc) < 0.9") == release.PAD_CONVERSIONS - 1
    for pin, current in (("ir", "1e-06"), ("is", "1.25e-06")):
        assert f"i{pin} src {pin}pad dc {current}" in lines
        assert f"c{pin}pad {pin}pad 0 {capacitance}" in lines
        assert f"r{pin}switch {pin}pad {pin} 5000" in lines
    assert not any(line.startswith(("iir src ir ", "iis src is ")) for line in lines)


def test_pad_decks_use_the_default_gmin(tmp_path, root):
    record = common.load_record(root / "build" / "sky130" / "cti_converter.design.json")
    paths = release.decks(record, "tt", VDD, "header.spice", "netlist.spice", tmp_path)
    for (kind, _), path in paths.items():
        options = [line for line in path.read_text().splitlines() if line.startswith("option ")]
        expected = "gmin=1e-10" if kind == "ideal" else "gmin=1e-12"
        assert len(options) == 1 and options[0].split()[-1] == expected
        assert options[0].split()[:-1] == f"option {common.OPTIONS}".split()[:-1]


def test_pad_run_length_covers_its_conversions(root):
    record = common.load_record(root / "build" / "sky130" / "cti_converter.design.json")
    current = record["spec"]["sense_current_max_a"]
    period = common.conversion_time(record, "ss_cold", current) + common.reset_time(record)
    stop = release.stop_time(record, "ss_cold", current, 1, release.PAD_CONVERSIONS + 1)
    assert stop > release.PAD_CONVERSIONS * period + common.HOLD_ALLOWANCE


def test_pad_lines_without_input_sources_fail():
    with pytest.raises(BenchError):
        release.pad_lines(["vdd vdd 0 1.8", "vss vss 0 0"], 5e-12)


def test_release_count_other_than_one_or_three_is_refused():
    with pytest.raises(BenchError):
        release.control_lines(VDD, 1e-5, "run.dat", releases=2)
