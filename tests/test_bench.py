import math

import numpy
import pytest

from cti.benches import __main__ as runner
from cti.benches import common, settled
from cti.benches.common import BenchError

VDD = 1.8
EDGE = 0.1e-9                   # s, logic edges centred on the given times
HEADER = "time " + " ".join(common.WAVES)
EXTRACTED_WIRING = 1.5e-15 + 2e-15 + 0.3e-15


def row(time, out=0.0):
    return " ".join(f"{value:.9e}" for value in [time, out] + [0.1 * k for k in range(1, len(common.COLUMNS))])


def wave_file(tmp_path, lines):
    path = tmp_path / "point0.dat"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def logic_wave(stop, **signals):
    """A Wave whose signals are high between each (rise, fall), sampled on their own edges."""
    shapes = {}
    for name, highs in signals.items():
        points = [(0.0, 0.0)]
        for rise, fall in highs:
            points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
        shapes[name] = points + [(stop, 0.0)]
    time = sorted({t for points in shapes.values() for t, _ in points})
    columns = {name: numpy.interp(time, *zip(*points)).tolist() for name, points in shapes.items()}
    return common.Wave(time, columns)


# READING WRDATA FILES
def test_read_wave_maps_every_column(tmp_path):
    wave = common.read_wave(wave_file(tmp_path, [HEADER, row(0.0), row(1e-9, 0.5), row(2e-9, 1.8)]))
    assert wave.time == [0.0, 1e-9, 2e-9]
    assert wave["out"] == [0.0, 0.5, 1.8]
    assert wave["pd"] == [pytest.approx(0.8)] * 3
    assert list(wave.columns) == common.COLUMNS


def test_read_wave_takes_two_points(tmp_path):
    assert len(common.read_wave(wave_file(tmp_path, [HEADER, row(0.0), row(1e-9)])).time) == 2


def test_read_wave_missing_file(tmp_path):
    with pytest.raises(BenchError):
        common.read_wave(tmp_path / "point0.dat")


@pytest.mark.parametrize("lines", [
    [],
    [HEADER.rsplit(" ", 1)[0], row(0.0), row(1e-9)],
    [HEADER, row(0.0), row(1e-9).rsplit(" ", 1)[0]],
    [HEADER, row(0.0), row(1e-9).replace("1.000000000e-09", "1.0e-9x")],
    [HEADER, row(0.0), row(1e-9, math.nan)],
    [HEADER, row(0.0), row(1e-9, math.inf)],
    [HEADER, row(0.0), row(2e-9), row(1e-9)],
    [HEADER, row(0.0)],
    [HEADER, row(0.0), "", row(1e-9)],
], ids=["empty", "vectors", "field", "numeric", "nan", "inf", "backwards", "single", "blank"])
def test_read_wave_refuses_bad_file(tmp_path, lines):
    with pytest.raises(BenchError):
        common.read_wave(wave_file(tmp_path, lines))


def test_read_wave_refuses_file_without_header(tmp_path):
    with pytest.raises(BenchError):
        common.read_wave(wave_file(tmp_path, [row(0.0), row(1e-9), row(2e-9)]))


# EDGES AND PULSES
def test_crossings_interpolate_both_edges():
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    values = [0.0, 0.4, 1.6, 1.8, 0.2]
    # 1 ns + 0.5/1.2 ns rising, 3 ns + 0.9/1.6 ns falling
    assert common.crossings(time, values, 0.9, True) == [pytest.approx(1.416667e-9, rel=1e-6)]
    assert common.crossings(time, values, 0.9, False) == [pytest.approx(3.5625e-9, rel=1e-9)]


def test_pulse_high_at_the_end_is_left_out():
    wave = logic_wave(10e-9, out=[(2e-9, 4e-9)])
    time, values = wave.time + [11e-9], wave["out"] + [VDD]
    found = common.pulses(time, values, VDD / 2)
    assert [(pulse.start, pulse.end) for pulse in found] == [pytest.approx((2e-9, 4e-9))]


def test_runt_is_a_pulse_of_its_own():
    wave = logic_wave(30e-9, out=[(10e-9, 10.3e-9), (12e-9, 20e-9)])
    found = common.pulses(wave.time, wave["out"], VDD / 2)
    assert [pulse.width for pulse in found] == [pytest.approx(0.3e-9), pytest.approx(8e-9)]


# CONVERSIONS
@pytest.fixture(scope="module")
def three_conversions():
    # an OUT pulse and an EOC before the release, two pulses, none, then one
    return logic_wave(7e-6, out=[(0.1e-6, 0.2e-6), (1.0e-6, 1.2e-6), (1.5e-6, 1.7e-6), (5.0e-6, 5.5e-6)],
                      eoc=[(0.3e-6, 0.4e-6), (2.0e-6, 2.2e-6), (4.0e-6, 4.2e-6), (6.0e-6, 6.2e-6)])


def spans(conversion):
    return [(pulse.start, pulse.end) for pulse in conversion["pulses"]]


def test_conversions_ignore_everything_before_after(three_conversions):
    found = common.conversions(three_conversions, VDD, after=0.5e-6)
    assert [(item["start"], item["eoc"]) for item in found] == pytest.approx(
        [(0.5e-6, 2.0e-6), (2.0e-6, 4.0e-6), (4.0e-6, 6.0e-6)])
    assert len(common.conversions(three_conversions, VDD)) == 4


def test_conversion_holds_both_pulses(three_conversions):
    first = common.conversions(three_conversions, VDD, after=0.5e-6)[0]
    assert spans(first) == [pytest.approx((1.0e-6, 1.2e-6)), pytest.approx((1.5e-6, 1.7e-6))]


def test_conversion_with_eoc_only(three_conversions):
    found = common.conversions(three_conversions, VDD, after=0.5e-6)
    assert spans(found[1]) == []
    assert spans(found[2]) == [pytest.approx((5.0e-6, 5.5e-6))]


# MEAN CURRENT
def test_mean_current_by_hand():
    time, current = [0.0, 1e-6, 3e-6], [0.0, 2e-6, 2e-6]
    # 1 + 4 uA us over 3 us
    assert common.mean_current(time, current, 0.0, 3e-6) == pytest.approx(5e-6 / 3, rel=1e-12)
    # 0.75 + 2 uA us over 1.5 us, both edges between points
    assert common.mean_current(time, current, 0.5e-6, 2e-6) == pytest.approx(2.75e-6 / 1.5, rel=1e-12)
    assert common.mean_current(time, current, 0.25e-6, 0.75e-6) == pytest.approx(1e-6, rel=1e-12)


@pytest.mark.parametrize("start, end", [(1e-6, 1e-6), (2e-6, 1e-6)])
def test_mean_current_refuses_empty_window(start, end):
    with pytest.raises(BenchError):
        common.mean_current([0.0, 1e-6, 3e-6], [0.0, 2e-6, 2e-6], start, end)


# LEAST SQUARES AND TRANSFER FIGURES
CURRENTS = [1e-6, 2e-6, 3e-6, 4e-6]


def widths(second=0.0, third=0.0):
    return [1e-6, (2 + second) * 1e-6, (3 + third) * 1e-6, 4e-6]


def test_figures_by_hand():
    # a 0.3 us bend at 2 uA: slope 1 - 0.1 x 0.3, intercept 0.5 x 0.3 us, worst residual 0.7 x 0.3 us
    figures = common.transfer_figures(CURRENTS, widths(second=0.3), 1.0)
    assert figures["gain_s_per_a"] == pytest.approx(0.97, rel=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(-3.0, rel=1e-9)
    assert figures["inl_pct_fs"] == pytest.approx(7.0, rel=1e-9)
    assert figures["zero_a"] == pytest.approx(-0.15e-6 / 0.97, rel=1e-9)
    assert common.least_squares(CURRENTS, widths(second=0.3)) == pytest.approx((0.97, 0.15e-6))


@pytest.mark.parametrize("second, third", [(-0.3, 0.1), (0.1, -0.3)])
def test_inl_takes_the_larger_deviation_in_either_order(second, third):
    # residuals 0.11, -0.23, 0.13, -0.01 us and the same mirrored, over a 3 us span
    figures = common.transfer_figures(CURRENTS, widths(second, third), 1.0)
    assert figures["inl_pct_fs"] == pytest.approx(100 * 0.23 / 3, rel=1e-9)


def test_figures_take_a_tiny_positive_dt():
    assert common.transfer_figures(CURRENTS, [1e-15, 2e-6, 3e-6, 4e-6], 1.0)["inl_pct_fs"] > 0


@pytest.mark.parametrize("currents, values, reference", [
    (CURRENTS, [4e-6, 3e-6, 2e-6, 1e-6], 1.0),
    (CURRENTS, [2e-6] * 4, 1.0),
    (CURRENTS, [0.0, 2e-6, 3e-6, 4e-6], 1.0),
    (CURRENTS, [-1e-9, 2e-6, 3e-6, 4e-6], 1.0),
    (CURRENTS, [1e-6, math.nan, 3e-6, 4e-6], 1.0),
    (CURRENTS, widths(), 0.0),
    (CURRENTS, widths(), -0.4),
    (CURRENTS, widths(), math.nan),
    ([2e-6] * 4, widths(), 1.0),
    ([3.125e-6] * 11, [k * 1e-7 + 1e-6 for k in range(11)], 1.0),
    ([2e-6], [1e-6], 1.0),
], ids=["falling", "flat", "zero", "negative", "nan", "g4_zero", "g4_negative", "g4_nan", "one_input",
        "one_input_11", "one_point"])
def test_figures_refuse_bad_values(currents, values, reference):
    with pytest.raises(BenchError):
        common.transfer_figures(currents, values, reference)


@pytest.mark.parametrize("currents, values", [([2e-6] * 4, widths()), ([1e-6], [1e-6]), (CURRENTS[:3], widths())],
                         ids=["one_input", "one_point", "lengths"])
def test_least_squares_refuses_bad_points(currents, values):
    with pytest.raises(BenchError):
        common.least_squares(currents, values)


def test_least_squares_refuses_equal_inputs_at_mid_range():
    with pytest.raises(BenchError):
        common.least_squares([3.125e-6] * 11, [k * 1e-7 for k in range(11)])


def test_figures_refuse_a_flat_line_with_growing_ends():
    with pytest.raises(BenchError):
        common.transfer_figures([1.0, 2.0, 3.0, 4.0], [1.0, 4.0, 1.0, 2.0], 1.0)


# EQUATION (4)
def test_equation4_by_hand():
    # 3.2676 pF x 122.31 kOhm / 1 uA = 0.39966 us/uA
    assert common.equation4(3.2676e-12, 122.31e3, 1e-6) == pytest.approx(0.39966, rel=1e-5)


@pytest.mark.parametrize("arguments", [(0.0, 122.31e3, 1e-6), (-3.2676e-12, 122.31e3, 1e-6),
                                       (3.2676e-12, 0.0, 1e-6), (3.2676e-12, -122.31e3, 1e-6),
                                       (3.2676e-12, 122.31e3, 0.0), (3.2676e-12, 122.31e3, -1e-6),
                                       (3.2676e-12, 122.31e3, math.nan), (math.inf, 122.31e3, 1e-6)])
def test_equation4_refuses_bad_values(arguments):
    with pytest.raises(BenchError):
        common.equation4(*arguments)


# EXTRACTED WIRING
@pytest.fixture(scope="module")
def extracted(cases):
    return (cases / "converter_extracted_small.spice").read_text()


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("0.3fF", 0.3e-15),
                                         ("4.7p", 4.7e-12), ("2u", 2e-6), ("10k", 1e4), ("1meg", 1e6),
                                         ("-2.5e3", -2500.0), ("12", 12.0)])
def test_spice_number(text, value):
    assert common.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "f", "abc", "1.5 f", "3.0x5e-17", "-"])
def test_spice_number_refuses_garbled(text):
    with pytest.raises(BenchError):
        common.spice_number(text)


def test_spice_number_refuses_two_points():
    with pytest.raises(BenchError):
        common.spice_number("1.2.3f")


def test_wiring_capacitance_hand_sum(extracted):
    # abs=0 because the default absolute tolerance of 1e-12 F would swallow the whole sum
    total = common.wiring_capacitance(extracted, "cti_converter", "RAMP")
    assert total == pytest.approx(EXTRACTED_WIRING, rel=1e-12, abs=0)


def test_wiring_capacitance_of_a_schematic_is_zero(extracted):
    schematic = "\n".join(line for line in extracted.splitlines() if not line.startswith("C"))
    assert common.wiring_capacitance(schematic, "cti_converter", "RAMP") == 0.0


@pytest.mark.parametrize("old, new", [
    (".subckt cti_converter ", ".subckt cti_other "),
    ("C1 TH2 RAMP C=2e-15", "C1 TH2 RAMP"),
    ("C1 TH2 RAMP C=2e-15", "C1 TH2 RAMP C="),
    ("C0 RAMP VSS 1.5f", "C0 RAMP VSS 1.5x5f"),
])
def test_wiring_capacitance_refuses_garbled_netlist(extracted, old, new):
    assert old in extracted
    with pytest.raises(BenchError):
        common.wiring_capacitance(extracted.replace(old, new), "cti_converter", "RAMP")


# REVIEW CASE T4
@pytest.mark.parametrize("ramp, rampr", [(119.9e-15, 115.0e-15), (115.0e-15, 119.9e-15), (80e-15, 80e-15)])
def test_ramp_wiring_within_the_match_passes(ramp, rampr):
    assert common.ramp_wiring_difference(ramp, rampr) == pytest.approx(ramp - rampr, rel=1e-12, abs=0)


@pytest.mark.parametrize("ramp, rampr", [(120.1e-15, 115.0e-15), (115.0e-15, 120.1e-15)])
def test_ramp_wiring_just_past_the_match_fails(ramp, rampr):
    with pytest.raises(BenchError, match="differs by"):
        common.ramp_wiring_difference(ramp, rampr)


@pytest.mark.parametrize("ramp, rampr", [(float("nan"), 1e-15), (1e-15, -1e-15), (float("inf"), 1e-15)])
def test_ramp_wiring_refuses_garbled_values(ramp, rampr):
    with pytest.raises(BenchError):
        common.ramp_wiring_difference(ramp, rampr)


# NGSPICE MESSAGES
RECOVERED = ["vdd#branch -2.0e-09", "", "Error: -6.83297e+154, 2 out of range for ^",
             "    in line b.xdut.xrl2a_5.brbody", "", "Note: Starting dynamic gmin stepping",
             "Note: Dynamic gmin stepping completed", "", "No. of Data Rows : 4403"]


def test_range_error_solved_by_gmin_stepping_is_tolerated():
    assert common.recovered(RECOVERED, 2)


@pytest.mark.parametrize("lines", [
    RECOVERED[:6],                                                         # gmin stepping never completes
    RECOVERED[:4] + ["Error: singular matrix"] + RECOVERED[5:],             # a second error first
    RECOVERED[:3] + RECOVERED[4:],                                         # no behavioural source named
    [RECOVERED[0], "", "Error: unknown parameter foo"] + RECOVERED[3:],    # another error
    RECOVERED[:4] + [""] * common.RECOVERY_LINES + RECOVERED[5:],           # completion too late
])
def test_other_errors_are_not_tolerated(lines):
    assert not common.recovered(lines, 2)


# PROBED NODES WITHIN THE SUPPLY
@pytest.mark.parametrize("peak, passes", [(2.79, True), (2.81, False), (-0.99, True), (-1.01, False)])
def test_within_rails_just_inside_and_past(peak, passes):
    columns = {name: [0.0, 1.0] for name in ("ramp", "rampr", "th1", "th2", "vt", "out", "eoc")}
    columns["vt"] = [1.7, peak]
    wave = common.Wave([0.0, 1e-9], columns)
    if passes:
        assert common.within_rails(wave, 1.8) is wave
    else:
        with pytest.raises(BenchError, match="vt"):
            common.within_rails(wave, 1.8)


# SIGNOFF VARIABLES
SIGNOFF = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": "run",
           "SIGNOFF_CORNER": "ss_hot", "SIGNOFF_VDD": "1.8"}


def test_signoff_run_reads_every_variable(monkeypatch):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    run = common.signoff_run()
    assert (run.header, run.netlist.name, run.folder.name, run.corner, run.vdd) == \
        ("header.spice", "cells.spice", "run", "ss_hot", 1.8)


@pytest.mark.parametrize("missing", sorted(SIGNOFF))
def test_signoff_run_refuses_a_missing_variable(monkeypatch, missing):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    with pytest.raises(BenchError, match=missing):
        common.signoff_run()


def test_signoff_run_refuses_a_garbled_supply(monkeypatch):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    with pytest.raises(ValueError):
        common.signoff_run()


# RUNNER
@pytest.mark.parametrize("name", ["transfer", "offset", "startup", "powerdown"])
def test_runner_without_signoff_variables(monkeypatch, capsys, name):
    for variable in SIGNOFF:
        monkeypatch.delenv(variable, raising=False)
    assert runner.main([name]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"{name}: SIGNOFF_") and captured.err.count("\n") == 1


def test_runner_offset_needs_the_seed(monkeypatch, capsys):
    for name, value in SIGNOFF.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert runner.main(["offset", "--zero"]) == 1
    assert "SIGNOFF_SEED" in capsys.readouterr().err


def test_runner_refuses_an_unknown_bench():
    with pytest.raises(SystemExit) as stop:
        runner.main(["nothing"])
    assert stop.value.code != 0


# NON-PHYSICAL OPERATING POINTS
WAVE_HEAD = "time v(out) v(xdut.vt) v(xdut.th1) v(xdut.th2)"


def start_wave(tmp_path, vt, th1=1.7, th2=1.6):
    path = tmp_path / "a.dat"
    path.write_text(f"{WAVE_HEAD}\n0 0 {vt} {th1} {th2}\n1e-9 0 {vt} {th1} {th2}\n")
    return path


@pytest.mark.parametrize("vt, expected", [(1.76, False), (-34.47, True), (1.8 + 1.01, True), (1.8 + 0.99, False),
                                          (-1.01, True), (-0.99, False)])
def test_spurious_start_just_past_the_rail_guard(tmp_path, vt, expected):
    assert settled.spurious(start_wave(tmp_path, vt), 1.8) is expected


@pytest.mark.parametrize("th1, th2", [(900.0, 1.6), (1.7, -10.0)])
def test_spurious_start_on_either_threshold(tmp_path, th1, th2):
    assert settled.spurious(start_wave(tmp_path, 1.76, th1, th2), 1.8)


@pytest.mark.parametrize("text", ["", WAVE_HEAD + "\n", WAVE_HEAD + "\n0 0 x 1 1\n", WAVE_HEAD + "\n0 0 1 1\n",
                                  "time v(out) v(xdut.vt)\n0 0 1.7\n"])
def test_spurious_start_refuses_garbled_waves(tmp_path, text):
    path = tmp_path / "a.dat"
    path.write_text(text)
    with pytest.raises(BenchError):
        settled.spurious(path, 1.8)


def test_spurious_start_refuses_a_missing_wave(tmp_path):
    with pytest.raises(BenchError, match="wrote no"):
        settled.spurious(tmp_path / "a.dat", 1.8)


def test_guided_deck_holds_the_top_node_and_thresholds():
    deck = "* title\n.include h\n.ic v(xdut.reset)=1.8\n.control\n.endc\n"
    lines = settled.guided(deck, 1.75).splitlines()
    assert lines[2] == ".ic v(xdut.reset)=1.8 v(xdut.vt)=1.75 v(xdut.th1)=1.75 v(xdut.th2)=1.75"
    assert lines[:2] + lines[3:] == deck.splitlines()[:2] + deck.splitlines()[3:]


@pytest.mark.parametrize("deck", ["* title\n.control\n.endc\n", "* t\n.ic v(a)=1\n.ic v(b)=1\n"])
def test_guided_deck_needs_one_initial_condition_line(deck):
    with pytest.raises(BenchError):
        settled.guided(deck, 1.75)


def test_reset_top_by_hand():
    # 12 kOhm carrying 1 uA, 2 uA and the 1 uA boost copy
    record = {"top_resistance_ohm": 12000.0, "spec": {"reference_current_a": 1e-6}}
    assert settled.reset_top(record, 2e-6, 1.8) == pytest.approx(1.8 - 0.048, rel=1e-12, abs=0)


def test_reset_top_needs_the_top_resistance():
    with pytest.raises(BenchError, match="top_resistance_ohm"):
        settled.reset_top({"spec": {"reference_current_a": 1e-6}}, 2e-6, 1.8)
