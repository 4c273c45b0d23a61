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


# BOTH KINDS OF INPUT
def single(width, first=None, first_eoc=2.0e-6):
    """A pad run: one release, the first conversion (of width `first`) and the second, then the end."""
    first = [(0.5e-6, width)] if first is None else first
    return wave([([(start + 0.02e-6, w) for start, w in first], first_eoc), ([(2.6e-6, width)], 3.8e-6)],
                releases=[(0.0, 0.02e-6)], stop=4.5e-6)


def pads():
    return {"low": single(LOW_WIDTH), "high": single(HIGH_WIDTH)}


def both(ideal, pad):
    return {(kind, name): wave for kind, runs in (("ideal", ideal), ("pad", pad)) for name, wave in runs.items()}


@pytest.mark.parametrize("slow", ["ideal", "pad"])
def test_slower_input_kind_gives_the_figure_in_both_orders(slow):
    ideal, pad = good(), pads()
    if slow == "ideal":
        ideal["high"] = run_at(HIGH_WIDTH, first_eoc=2.5e-6)
    else:
        pad["high"] = single(HIGH_WIDTH, first_eoc=2.5e-6)
    results = release.by_inputs(both(ideal, pad), VDD)
    assert results[slow]["release_us"] == pytest.approx(2.48, abs=1e-3)
    assert max(result["release_us"] for result in results.values()) == pytest.approx(2.48, abs=1e-3)


def test_pad_runs_give_one_release_each():
    results = release.by_inputs(both(good(), pads()), VDD)
    assert len(results["pad"]["times"]) == 2
    assert len(results["ideal"]["times"]) == 6
    assert results["pad"]["release_us"] == pytest.approx(1.98, abs=1e-3)


def test_pad_run_with_three_releases_fails():
    with pytest.raises(BenchError):
        release.by_inputs(both(good(), good()), VDD)


@pytest.mark.parametrize("error, passes", [(WINDOW * 0.98, True), (WINDOW * 1.02, False)])
def test_first_width_behind_a_pad_just_inside_and_past_the_window(error, passes):
    pad = pads()
    pad["high"] = single(HIGH_WIDTH, first=[(0.5e-6, HIGH_WIDTH + error)])
    results = release.by_inputs(both(good(), pad), VDD)
    assert math.isfinite(results["ideal"]["release_us"])
    assert math.isfinite(results["pad"]["release_us"]) == passes


def test_missing_input_kind_fails():
    runs = {key: value for key, value in both(good(), pads()).items() if key[0] == "ideal"}
    with pytest.raises(BenchError):
        release.by_inputs(runs, VDD)


def test_missing_run_behind_a_pad_fails():
    runs = both(good(), pads())
    del runs["pad", "low"]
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


def test_pad_deck_feeds_each_pin_through_a_pad_and_a_switch(tmp_path, root):
    record = common.load_record(root / "build" / "sky130" / "cti_converter.design.json")
    text = release.decks(record, "tt", VDD, "header.spice", "netlist.spice", tmp_path)["pad", "low"].read_text()
    lines = text.splitlines()
    # one release: PD is never asserted again, and the run ends after the second EOC
    assert "alter vpdx" not in text
    assert text.count("stop when v(eoc) > 0.9") == 2
    for pin, current in (("ir", "1e-06"), ("is", "1.25e-06")):
        assert f"i{pin} src {pin}pad dc {current}" in lines
        assert f"c{pin}pad {pin}pad 0 5e-12" in lines
        assert f"r{pin}switch {pin}pad {pin} 5000" in lines
    assert not any(line.startswith(("iir src ir ", "iis src is ")) for line in lines)


def test_pad_lines_without_input_sources_fail():
    with pytest.raises(BenchError):
        release.pad_lines(["vdd vdd 0 1.8", "vss vss 0 0"])


def test_release_count_other_than_one_or_three_is_refused():
    with pytest.raises(BenchError):
        release.control_lines(VDD, 1e-5, "run.dat", releases=2)
