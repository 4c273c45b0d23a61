import pytest

from cti.benches import common, offset, settled
from cti.benches.common import BenchError

VDD = 1.8
RECORD = {"spec": {"reference_current_a": 1e-6, "sense_current_min_a": 1.25e-6, "sense_current_max_a": 5e-6}}
REFERENCE, ISA, ISB, FULL_SCALE = 1e-6, 2.1875e-6, 4.0625e-6, 3.75e-6
NAMES = list(settled.probes(False))


def figure(dta_ns, dtb_ns):
    return offset.figures(dta_ns * 1e-9, dtb_ns * 1e-9, REFERENCE, ISA, ISB, FULL_SCALE)


def wave(cases, name):
    return common.read_wave(cases / name, NAMES)


# CURRENTS AND FIGURE
def test_quarter_currents_of_the_range():
    reference, isa, isb, full_scale = offset.currents(RECORD)
    assert (reference, isa, isb, full_scale) == pytest.approx((REFERENCE, ISA, ISB, FULL_SCALE), rel=1e-12)


def test_figure_against_a_hand_calculation():
    # G = (1217.5 - 467.5) ns / 1.875 uA = 400 ns/uA, Isa - dta/G = 2.1875 - 1.16875 = 1.01875 uA,
    # so the zero is 18.75 nA above Ir: 0.5 % of 3.75 uA
    found = figure(467.5, 1217.5)
    assert found["gain_s_per_a"] == pytest.approx(0.4, rel=1e-12)
    assert found["zero_a"] == pytest.approx(1.01875e-6, rel=1e-12)
    assert found["offset_pct_fs"] == pytest.approx(0.5, rel=1e-9)


def test_figure_of_one_simulated_sample():
    # tt, seed 1: G = (1226.3700 - 471.9653) ns / 1.875 uA = 402.349173 ns/uA, dta/G = 1.1730242 uA,
    # offset = 100 * (2.1875 - 1.1730242 - 1) / 3.75 = 0.386022 % FS
    found = figure(471.9653, 1226.3700)
    assert found["gain_s_per_a"] * 1e3 == pytest.approx(402.349173, rel=1e-8)
    assert found["offset_pct_fs"] == pytest.approx(0.386022, abs=1e-6)


@pytest.mark.parametrize("expected, dta_ns, dtb_ns", [(2.01, 444.85, 1194.85), (-2.01, 505.15, 1255.15)])
def test_figure_just_past_each_limit_is_reported_as_it_is(expected, dta_ns, dtb_ns):
    assert figure(dta_ns, dtb_ns)["offset_pct_fs"] == pytest.approx(expected, rel=1e-9)


def test_widths_in_either_order():
    assert figure(467.5, 1217.5)["offset_pct_fs"] == pytest.approx(0.5)
    with pytest.raises(BenchError, match="falls"):
        figure(1217.5, 467.5)


@pytest.mark.parametrize("dta_ns, dtb_ns", [(0.0, 1217.5), (-5.0, 1217.5), (467.5, float("nan")),
                                            (467.5, 467.5)])
def test_width_that_gives_no_figure(dta_ns, dtb_ns):
    with pytest.raises(BenchError):
        figure(dta_ns, dtb_ns)


def test_currents_out_of_order():
    with pytest.raises(BenchError, match="rising order"):
        offset.figures(467.5e-9, 1217.5e-9, REFERENCE, ISB, ISA, FULL_SCALE)


# DECK
def test_first_latch_found_only_where_the_netlist_has_it(cases, root):
    assert "FIRST" not in settled.nets((cases / "converter_extracted_small.spice").read_text(), "cti_converter")
    assert "FIRST" in settled.nets((cases / "offset_first_latch.spice").read_text(), "cti_converter")


def test_netlist_without_the_cell(cases):
    with pytest.raises(BenchError, match="no subcircuit"):
        settled.nets((cases / "offset_first_latch.spice").read_text(), "nocell")


def test_timer_level_of_an_unknown_corner():
    with pytest.raises(BenchError, match="switching level"):
        settled.timer_level({"budgets": {"timer": {"switching_level_v": {"tt": 0.77}}}}, "nocorner")


# NGSPICE OUTPUT
def test_output_with_both_stops(cases):
    assert settled.check_output((cases / "offset_output_good.txt").read_text(), ["a", "b"]) == 2


@pytest.mark.parametrize("name, message", [("offset_output_missing_run.txt", "finished runs"),
                                           ("offset_output_no_stop.txt", "doAnalyses")])
def test_output_that_fails(cases, name, message):
    with pytest.raises(BenchError, match=message):
        settled.check_output((cases / name).read_text(), ["a", "b"])


def test_empty_output():
    with pytest.raises(BenchError, match="none"):
        settled.check_output("", ["a", "b"])


# WAVES
def test_one_conversion_with_one_pulse(cases):
    found = wave(cases, "offset_one_pulse.dat")
    settled.held_state(found, VDD, False)
    assert offset.conversion(found, VDD, "a", 1) == pytest.approx(470e-9, rel=1e-9)


@pytest.mark.parametrize("name, pulses, message", [
    ("offset_no_pulse.dat", 1, "0 OUT pulses"),
    ("offset_two_pulses.dat", 1, "2 OUT pulses"),
    ("offset_one_pulse.dat", 0, "1 OUT pulses"),
    ("offset_no_eoc.dat", 1, "no EOC"),
])
def test_conversion_that_fails(cases, name, pulses, message):
    with pytest.raises(BenchError, match=message):
        offset.conversion(wave(cases, name), VDD, "a", pulses)


def test_conversion_at_zero_current_without_a_pulse(cases):
    assert offset.conversion(wave(cases, "offset_no_pulse.dat"), VDD, "zero", 0) is None


def test_operating_point_that_is_not_the_reset(cases):
    with pytest.raises(BenchError, match="t2 at 1.800"):
        settled.held_state(wave(cases, "offset_not_reset.dat"), VDD, False)


@pytest.mark.parametrize("name, message", [("offset_garbled.dat", "not numeric"), ("offset_missing.dat", "wrote no")])
def test_wave_that_cannot_be_read(cases, name, message):
    with pytest.raises(BenchError, match=message):
        wave(cases, name)
