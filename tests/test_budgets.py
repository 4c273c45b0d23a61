import math

import pytest

from cti import budgets
from cti.budgets import BudgetError


# EQUATION (4)
def test_equation4_against_hand_calculation():
    # 3.6 pF x 110 kOhm / 1 uA = 0.396 us/uA, so 5 uA gives 0.396 x 4 = 1.584 us
    assert budgets.equation4_gain(3.6e-12, 110e3, 1e-6) == pytest.approx(0.396, rel=1e-12)
    assert budgets.pulse_width(3.6e-12, 110e3, 1e-6, 5e-6) == pytest.approx(1.584e-6, rel=1e-12)


def test_pulse_width_sign_follows_the_trip_order():
    assert budgets.pulse_width(3.6e-12, 110e3, 1e-6, 0.5e-6) < 0


@pytest.mark.parametrize("arguments", [(0.0, 110e3, 1e-6), (3.6e-12, -1.0, 1e-6), (3.6e-12, 110e3, math.nan),
                                       ("3.6p", 110e3, 1e-6)])
def test_equation4_refuses_bad_values(arguments):
    with pytest.raises(BudgetError):
        budgets.equation4_gain(*arguments)


# WORST VALUES
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_takes_the_least_in_either_order(order):
    values = {"a": 1.0, "b": 2.0}
    values = {key: values[key] for key in order}
    assert budgets.worst(values, min) == ("a", 1.0)
    assert budgets.worst(values, max) == ("b", 2.0)


@pytest.mark.parametrize("order", [("ss_cold", "ff_cold", "tt"), ("tt", "ff_cold", "ss_cold")])
def test_coldest_takes_the_higher_resistor_among_the_coldest_in_either_order(order):
    temperatures = {"ss_cold": -40.0, "ff_cold": -40.0, "tt": 27.0}
    factors = {"ss_cold": 1.15, "ff_cold": 0.85, "tt": 1.0}
    assert budgets.coldest({name: temperatures[name] for name in order},
                           {name: factors[name] for name in reversed(order)}) == "ss_cold"
    with pytest.raises(BudgetError):
        budgets.coldest(temperatures, {"tt": 1.0})


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_settles_a_tie_by_name_in_either_order(order):
    values = {key: 1.0 for key in order}
    assert budgets.worst(values, min) == ("a", 1.0)
    assert budgets.worst(values, max) == ("b", 1.0)


def test_worst_refuses_empty_and_garbled():
    with pytest.raises(BudgetError):
        budgets.worst({}, min)
    with pytest.raises(BudgetError):
        budgets.worst({"a": math.nan, "b": 1.0}, min)
    with pytest.raises(BudgetError):
        budgets.worst({"a": 1.0}, sorted)


# HEADROOM (review finding R3)
def test_coefficient_at_minus_40_against_hand_calculation():
    # 1 + (-2.47e-3)(-65) + 2.7e-6 (65^2) = 1.1719575
    assert budgets.with_coefficient(100e3, -40, -2.47e-3, 2.7e-6, 25) == pytest.approx(117195.75, rel=1e-12)
    assert budgets.with_coefficient(100e3, 25, -2.47e-3, 2.7e-6, 25) == pytest.approx(100e3)


def test_headroom_with_and_without_the_coefficient():
    # flat R: VT = 1.8 - 12k x 6u = 1.728 V, TH2 = 1.728 - 0.55 = 1.178 V, margin 1.178 - 0.05 - 0.85
    flat = budgets.headroom(1.8, 12e3, 110e3, 1e-6, 5e-6, 0.85)
    assert flat == pytest.approx(0.278, abs=1e-12)
    # high R and the card at -40 C scale both resistors by 1.15 x 1.1719575
    factor = 1.15 * budgets.with_coefficient(1.0, -40, -2.47e-3, 2.7e-6, 25)
    silicon = budgets.headroom(1.8, 12e3 * factor, 110e3 * factor, 1e-6, 5e-6, 0.85)
    assert silicon == pytest.approx(1.8 - 72e-3 * factor - 0.55 * factor - 0.9, abs=1e-12)
    assert silicon < flat - 0.2


def test_headroom_just_past_the_limit():
    # the floor that leaves exactly zero, then one microvolt more
    floor = 1.178 - 0.05
    assert budgets.headroom(1.8, 12e3, 110e3, 1e-6, 5e-6, floor) == pytest.approx(0.0, abs=1e-12)
    assert budgets.headroom(1.8, 12e3, 110e3, 1e-6, 5e-6, floor + 1e-6) < 0


def test_largest_resistance_gives_zero_headroom():
    value = budgets.largest_resistance(1.8, 12e3, 1e-6, 5e-6, 0.85, 1.3)
    assert budgets.headroom(1.8, 12e3, value * 1.3, 1e-6, 5e-6, 0.85) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(BudgetError):
        budgets.largest_resistance(1.8, 12e3, 1e-6, 5e-6, 1.8, 1.3)


# OFFSET (review finding R2)
def test_offset_against_hand_calculation():
    line = budgets.offset(1e-6, 93.5e3, (0.8e-3, 0.8e-3), (0.003, 0.003), (0.002, 0.002), 0.004, 1.2, 3e-9, 0.4,
                          1e-15)
    mirror = 1e-6 * math.sqrt(2 * 0.003 ** 2 + 2 * 0.002 ** 2)     # 5.099 nA
    comparator = math.sqrt(2) * 0.8e-3 / 93.5e3                     # 12.10 nA
    assert line["mirror_sigma_a"] == pytest.approx(5.0990e-9, rel=1e-4)
    assert line["comparator_sigma_a"] == pytest.approx(12.100e-9, rel=1e-4)
    ramp = 1e-6 * 1.2 * 0.004                                       # 4.8 nA
    assert line["ramp_sigma_a"] == pytest.approx(4.8e-9, rel=1e-12)
    assert line["sigma_a"] == pytest.approx(math.sqrt(mirror ** 2 + ramp ** 2 + comparator ** 2), rel=1e-12)
    # 3 ns / 0.4 s/A = 7.5 nA, and 1 fC / (1 uA x 0.4 s/A) = 2.5 nA
    assert line["mean_a"] == pytest.approx(10e-9, rel=1e-12)
    assert line["worst_a"] == pytest.approx(10e-9 + 3 * line["sigma_a"], rel=1e-12)


def test_offset_comparator_term_uses_the_lowest_resistance():
    low = budgets.offset(1e-6, 90e3, (1e-3, 0.0), (0.0, 0.0), (0.0, 0.0), 0.0, 1.0, 0.0, 0.4)
    high = budgets.offset(1e-6, 180e3, (1e-3, 0.0), (0.0, 0.0), (0.0, 0.0), 0.0, 1.0, 0.0, 0.4)
    assert low["sigma_a"] == pytest.approx(2 * high["sigma_a"])


def test_offset_allowances_of_the_default_limit():
    # 2 % of 3.75 uA is 75 nA: 15 nA of mean, a 50 nA share and 42.5 nA as the target
    allowance = budgets.offset_allowances(75e-9)
    assert allowance["mean_a"] == pytest.approx(15e-9)
    assert allowance["three_sigma_share_a"] == pytest.approx(50e-9)
    assert allowance["three_sigma_target_a"] == pytest.approx(42.5e-9)


@pytest.mark.parametrize("arguments", [
    (1e-6, 93.5e3, (1e-3,), (0.0, 0.0), (0.0, 0.0), 0.0, 1.0, 0.0, 0.4),
    (1e-6, 93.5e3, (1e-3, -1e-3), (0.0, 0.0), (0.0, 0.0), 0.0, 1.0, 0.0, 0.4),
    (1e-6, 0.0, (1e-3, 1e-3), (0.0, 0.0), (0.0, 0.0), 0.0, 1.0, 0.0, 0.4),
    (1e-6, 93.5e3, (1e-3, math.inf), (0.0, 0.0), (0.0, 0.0), 0.0, 1.0, 0.0, 0.4),
    (1e-6, 93.5e3, (1e-3, 1e-3), (0.0, 0.0), (0.0, 0.0), -0.001, 1.0, 0.0, 0.4),
])
def test_offset_refuses_garbled_terms(arguments):
    with pytest.raises(BudgetError):
        budgets.offset(*arguments)


def test_ramp_factor_against_hand_calculation():
    # 1 + 2 x 12k / 110k
    assert budgets.ramp_factor(12e3, 110e3) == pytest.approx(1.2181818, rel=1e-6)


def test_ramp_mismatch_shifts_the_zero_of_equation4_by_the_ramp_factor():
    # dt = k2 (RT (Ir + Is) + R Is) - k1 (RT (Ir + Is) + R Ir) with k2 = k (1 + d); the zero crossing of the
    # line through Is = 1.9375 uA and 4.0625 uA lies d Ir (1 + 2 RT / R) / (1 + d + d RT / R) from Ir
    k, d, rt, r, ir = 3.6e-12 / 1e-6, 0.004, 12e3, 110e3, 1e-6
    def dt(current, first=k, second=k * (1 + d)):
        return second * (rt * (ir + current) + r * current) - first * (rt * (ir + current) + r * ir)
    low, high = 1.9375e-6, 4.0625e-6
    slope = (dt(high) - dt(low)) / (high - low)
    offset = (low - ir) - dt(low) / slope
    expected = d * ir * budgets.ramp_factor(rt, r) / (1 + d + d * rt / r)
    assert -offset == pytest.approx(expected, rel=1e-9)
    assert abs(offset) == pytest.approx(d * ir * budgets.ramp_factor(rt, r), rel=0.01)


# RAMP LOAD (review finding R7)
def test_gate_load_bootstraps_cgb_only_with_the_body_on_the_source():
    bulk = budgets.gate_load(10e-15, 1e-15, 5e-15, 0.8, body_on_source=False)
    well = budgets.gate_load(10e-15, 1e-15, 5e-15, 0.8, body_on_source=True)
    assert bulk == pytest.approx(1e-15 + 5e-15 + 10e-15 * 0.2)
    assert well == pytest.approx(1e-15 + 15e-15 * 0.2)
    with pytest.raises(BudgetError):
        budgets.gate_load(10e-15, 1e-15, 5e-15, 1.2, body_on_source=True)


def test_follower_gain_ignores_gmb_with_the_body_on_the_source():
    assert budgets.follower_gain(10e-6, 3e-6, 0.1e-6, False) == pytest.approx(10 / 13.1)
    assert budgets.follower_gain(10e-6, 3e-6, 0.1e-6, True) == pytest.approx(10 / 10.1)


# TIMES
def test_settling_against_hand_calculation():
    # 1 pF over 1 V at 1 uA is 1 us, then ln(200) time constants of 1 pF / 10 uS
    assert budgets.settling(1e-12, 1.0, 1e-6, 10e-6, 0.005) == pytest.approx(1e-6 + math.log(200) * 0.1e-6)
    with pytest.raises(BudgetError):
        budgets.settling(1e-12, 1.0, 1e-6, 10e-6, 1.0)


def test_first_conversion_runs_to_the_later_trip():
    # VT = 1.8 - 12k x 6u = 1.728 V; 3.6 pF x (0.072 + 0.55) V / 1 uA = 2.2392 us
    time = budgets.first_conversion(3.6e-12, 110e3, 1e-6, 5e-6, 1.8, 12e3, 0.0)
    assert time == pytest.approx(2.2392e-6)
    # below Ir the conversion ends at the Ir trip
    below = budgets.first_conversion(3.6e-12, 110e3, 1e-6, 0.5e-6, 1.8, 12e3, 0.0)
    assert below == pytest.approx(3.6e-12 * (12e3 * 1.5e-6 + 110e3 * 1e-6) / 1e-6)


def test_rate_and_leakage():
    assert budgets.rate(3e-6, 0.2e-6) == pytest.approx(312.5e3)
    assert budgets.leakage([(100.0, 8e-12), (20.0, 1e-12)]) == pytest.approx(820e-12)
    with pytest.raises(BudgetError):
        budgets.leakage([(100.0, -1e-12)])
    with pytest.raises(BudgetError):
        budgets.leakage([(0.0, 1e-12)])
