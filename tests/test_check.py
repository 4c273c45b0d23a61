import dataclasses
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cti import check
from cti.benches import common
from cti.benches.common import Pulse

FAULTS = Path(__file__).resolve().parent / "faults"

RECORD = {"spec": {"reference_current_a": 1e-6, "supply_v": 1.8},
          "capacitor": {"corners_f": {"tt": 3e-12}}, "ramp_capacitance_f": 3e-12,
          "resistors": {"R2": {"corners_ohm": {"tt": 1.2e5}}}, "threshold_resistance_ohm": 1.2e5,
          "top_resistance_ohm": 1.2e4, "budgets": {"timer": {"longest_s": 0.7e-6},
                                                   "offset": {"mean_allowance_na": 15.0}}}
BOUNDS = {"gain": (-5.0, 5.0), "inl": 0.5}


def transfer_figures(gain=0.0, inl=0.1, zero=1.0):
    return {"gain_error_pct": gain, "inl_pct_fs": inl, "zero_ua": zero}


def conversion(start, end, *pulses, eoc_width=0.6e-6):
    return {"start": start, "eoc": end, "pulses": [Pulse(a, b) for a, b in pulses], "eoc_width": eoc_width}


def series(count, step, width):
    return [conversion(k * step, (k + 1) * step, (k * step + 0.2e-6, k * step + 0.2e-6 + width))
            for k in range(count)]


# TRANSFER ROWS AND THE ZERO, JUST INSIDE AND JUST PAST EACH BOUND
@pytest.mark.parametrize("gain, inl, zero", [(4.99, 0.1, 1.0), (-4.99, 0.1, 1.0), (0.0, 0.499, 1.0),
                                             (0.0, 0.1, 1.0149), (0.0, 0.1, 0.9851)])
def test_transfer_inside(gain, inl, zero):
    line = check.judge_transfer(transfer_figures(gain, inl, zero), BOUNDS, RECORD)
    assert f"zero at {zero:.4f} uA" in line


@pytest.mark.parametrize("gain, inl, zero, word", [(5.01, 0.1, 1.0, "gain"), (-5.01, 0.1, 1.0, "gain"),
                                                   (0.0, 0.501, 1.0, "inl"), (0.0, 0.1, 1.0151, "zero"),
                                                   (0.0, 0.1, 0.9849, "zero"), (0.0, 0.1, float("nan"), "zero")])
def test_transfer_past(gain, inl, zero, word):
    with pytest.raises(check.CheckError, match=word):
        check.judge_transfer(transfer_figures(gain, inl, zero), BOUNDS, RECORD)


def test_zero_against_a_hand_calculation():
    # dt = G (Is - 1.055 uA) crosses zero 55 nA above Ir, past the 15 nA allowance; the same line shifted
    # by 10 nA passes
    slope = 0.4
    currents = [1.25 + 0.375 * k for k in range(11)]
    for offset, passes in ((0.055, False), (0.010, True)):
        widths = [slope * (current - 1.0 - offset) * 1e-6 for current in currents]
        figures = common.transfer_figures([current * 1e-6 for current in currents], widths, slope)
        assert figures["zero_a"] == pytest.approx((1.0 + offset) * 1e-6, rel=1e-9)
        found = transfer_figures(zero=figures["zero_a"] * 1e6)
        if passes:
            check.judge_transfer(found, BOUNDS, RECORD)
        else:
            with pytest.raises(check.CheckError, match="zero"):
                check.judge_transfer(found, BOUNDS, RECORD)


@pytest.mark.parametrize("budgets", [{}, {"offset": {}}, {"offset": {"mean_allowance_na": "garbled"}},
                                     {"offset": {"mean_allowance_na": -15.0}}])
def test_zero_needs_the_allowance_of_the_record(budgets):
    record = dict(RECORD, budgets=budgets)
    with pytest.raises(check.CheckError, match="allowance"):
        check.judge_transfer(transfer_figures(), BOUNDS, record)


# ONE PULSE PER EOC
def test_one_pulse_each_passes_and_gives_widths():
    widths = check.one_pulse_each(series(5, 1.5e-6, 0.1e-6), 5, "case")
    assert widths == pytest.approx([0.1e-6] * 5)


@pytest.mark.parametrize("bad", ["missing", "double", "runt", "few"])
def test_one_pulse_each_refuses(bad):
    found = series(5, 1.5e-6, 0.1e-6)
    if bad == "missing":
        found[2]["pulses"] = []
    elif bad == "double":
        found[3]["pulses"].append(Pulse(found[3]["eoc"] - 0.2e-6, found[3]["eoc"] - 0.1e-6))
    elif bad == "runt":
        found[0]["pulses"].insert(0, Pulse(0.05e-6, 0.05e-6 + 0.3e-9))
    else:
        found = found[:4]
    with pytest.raises(check.CheckError):
        check.one_pulse_each(found, 5, "case")


# PERIOD BETWEEN EOC, THE LONGER GAP PICKED IN BOTH ORDERS
@pytest.mark.parametrize("order", [(1.0e-6, 1.3e-6), (1.3e-6, 1.0e-6)])
def test_regular_takes_the_longest_gap(order):
    ends = [0.0, order[0], order[0] + order[1]]
    found = [conversion(0.0, end) for end in ends]
    assert max(check.regular(found, 3, 1.31e-6, "case")) == pytest.approx(1.3e-6)
    with pytest.raises(check.CheckError):
        check.regular(found, 3, 1.29e-6, "case")


@pytest.mark.parametrize("width, passes", [(51e-9, True), (49e-9, False), (None, False)])
def test_regular_needs_eoc_pulses_of_50_ns(width, passes):
    found = [conversion(0.0, 1e-6), conversion(1e-6, 2e-6, eoc_width=width), conversion(2e-6, 3e-6)]
    if passes:
        check.regular(found, 3, 1.1e-6, "case")
    else:
        with pytest.raises(check.CheckError):
            check.regular(found, 3, 1.1e-6, "case")


def test_open_channel_refuses_a_pulse():
    period = check.period(RECORD, 0.0)
    quiet = [conversion(k * period, (k + 1) * period) for k in range(check.OPEN_CONVERSIONS)]
    assert "no OUT pulse" in check.judge_open(quiet, RECORD)
    quiet[1]["pulses"] = [Pulse(quiet[1]["start"] + 1e-8, quiet[1]["start"] + 2e-8)]
    with pytest.raises(check.CheckError):
        check.judge_open(quiet, RECORD)


def test_over_range_needs_a_longer_pulse_than_full_scale():
    found = series(check.OVER_RANGE_CONVERSIONS, 4e-6, 3.0e-6)
    check.judge_over_range(found, RECORD, 2.99e-6)
    with pytest.raises(check.CheckError):
        check.judge_over_range(found, RECORD, 3.01e-6)


# LIMITS FILE
def test_limits_read_from_the_locked_file(kit):
    bounds = check.limits(kit)
    assert bounds["gain"] == (-5.0, 5.0)
    assert bounds["inl"] == 0.5


@pytest.mark.parametrize("case", ["limits_garbled.toml", "limits_without_inl.toml", "missing.toml"])
def test_limits_refuse_a_bad_file(kit, cases, case):
    with pytest.raises(check.CheckError):
        check.limits(dataclasses.replace(kit, limits=str(cases / case)))


# PLANTED FAULTS: EACH BUILDS, AND cti check FAILS ON IT
def patched_copy(root, tmp_path, patch):
    copy = tmp_path / "project"
    for name in ("cti", "specs", "signoff", "benches"):
        shutil.copytree(root / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "build" / "sky130").mkdir(parents=True)
    shutil.copy(root / "build" / "sky130" / "cti_converter.design.json", copy / "build" / "sky130")
    applied = subprocess.run(["patch", "-p1", "-i", str(root / "tests" / "faults" / patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    built = subprocess.run([sys.executable, "-m", "cti", "build", "--kit", "sky130"], cwd=copy,
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    return copy


def run_check(copy, *options):
    return subprocess.run([sys.executable, "-m", "cti", "check", "specs/sky130_converter.toml", "--jobs", "2",
                           *options], cwd=copy, capture_output=True, text=True, timeout=1800)


# review case R1
def test_check_fails_on_halved_ramp_capacitor_while_build_passes(root, tmp_path):
    copy = patched_copy(root, tmp_path, "halved_ramp_capacitor.patch")
    netlist = (copy / "build" / "sky130" / "cti_converter.spice").read_text()
    record = json.loads((copy / "build" / "sky130" / "cti_converter.design.json").read_text())
    assert netlist.count("XCRAMP_") * 2 == netlist.count("XCRAMPR_") * 2 == record["capacitor"]["units"]
    checked = run_check(copy, "--transfer")
    assert checked.returncode != 0
    assert "cti:" in checked.stderr


def test_check_fails_by_the_zero_on_a_shorted_load_segment(root, tmp_path):
    copy = patched_copy(root, tmp_path, "load_segment_shorted.patch")
    netlist = (copy / "build" / "sky130" / "cti_converter.spice").read_text()
    assert "XRL2A_0 VDD VDD " in netlist
    checked = run_check(copy, "--transfer")
    assert checked.returncode != 0
    assert "cti: zero:" in checked.stderr, checked.stderr


@pytest.mark.parametrize("patch", sorted((FAULTS).glob("*.patch")), ids=lambda path: path.name)
def test_every_planted_fault_applies_to_the_tree_and_says_so(root, tmp_path, patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    copy = tmp_path / "copy"
    shutil.copytree(root / "cti", copy / "cti")
    applied = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
