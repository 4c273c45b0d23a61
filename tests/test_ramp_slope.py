import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from cti.benches import common, ramp_slope
from cti.benches.common import BenchError

CURRENT = 1.0e-6            # A
DESIGN = 3.6e-12            # F
WIRING = 5.2e-14            # F
QUANTITIES = {"sink_current_a": "1.00213e-06", "design_capacitance_f": "3.59891e-12",
              "slope_v_per_s": "272046"}
HAND_WIRING = 4.9636e-14 + 3.005e-17 + 2.5e-15
FIGURE_LINE = re.compile(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$", re.MULTILINE)


@pytest.fixture(scope="module")
def extracted(cases):
    return (cases / "ramp_extracted_small.spice").read_text()


def measured(values):
    return "\n".join(f"measured {name} {value}" for name, value in values.items()) + "\n"


def bench_environment(tree):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(tree)
    return environment


# SLOPE ERROR

@pytest.mark.parametrize("target", [2.01, -2.01, 0.5])
def test_slope_error_is_not_clipped(target):
    slope = (1 + target / 100) * CURRENT / (DESIGN + WIRING)
    assert ramp_slope.slope_error_pct(slope, CURRENT, DESIGN, WIRING) == pytest.approx(target, abs=1e-9)


@pytest.mark.parametrize("slope, current, design, wiring", [
    (0.0, CURRENT, DESIGN, WIRING),
    (2.7e5, math.nan, DESIGN, WIRING),
    (2.7e5, CURRENT, -DESIGN, WIRING),
    (2.7e5, CURRENT, DESIGN, -WIRING),
])
def test_slope_error_refuses_bad_inputs(slope, current, design, wiring):
    with pytest.raises(BenchError):
        ramp_slope.slope_error_pct(slope, current, design, wiring)


# NGSPICE OUTPUT

def test_parse_measured_reads_every_quantity():
    values = ramp_slope.parse_measured("Circuit: cti_ramp slope\n" + measured(QUANTITIES))
    assert values == {name: float(text) for name, text in QUANTITIES.items()}


@pytest.mark.parametrize("output", [
    measured({**QUANTITIES, "slope_v_per_s": "2.7e5x"}),
    measured({**QUANTITIES, "slope_v_per_s": "nan"}),
    measured({**QUANTITIES, "sink_current_a": "-1e-06"}),
    measured(QUANTITIES) + "measured sink_current_a 1.00213e-06\n",
    measured({name: value for name, value in QUANTITIES.items() if name != "design_capacitance_f"}),
    "",
])
def test_parse_measured_refuses_garbled_output(output):
    with pytest.raises(BenchError):
        ramp_slope.parse_measured(output)


# WIRING CAPACITANCE

def test_wiring_capacitance_hand_sum(extracted):
    # abs=0 because the default absolute tolerance of 1e-12 F would swallow the whole sum
    assert common.wiring_capacitance(extracted, "cti_ramp", "RAMP") == pytest.approx(HAND_WIRING, rel=1e-9, abs=0)


@pytest.mark.parametrize("old, new", [
    (".subckt cti_ramp ", ".subckt cti_other "),
    ("Cw1 NBIAS RAMP 3.005e-17", "Cw1 NBIAS RAMP"),
    ("Cw1 NBIAS RAMP 3.005e-17", "Cw1 NBIAS RAMP 3.0x5e-17"),
])
def test_wiring_capacitance_refuses_garbled_netlist(extracted, old, new):
    assert old in extracted
    with pytest.raises(BenchError):
        common.wiring_capacitance(extracted.replace(old, new), "cti_ramp", "RAMP")


# RUNNER UNDER SIGNOFF

def test_runner_without_signoff_environment(root, tmp_path):
    assert FIGURE_LINE.search("slope_error_pct = -0.1234\n")
    run = subprocess.run([sys.executable, "-m", "cti.benches", "ramp"], cwd=tmp_path,
                         env=bench_environment(root), capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert not FIGURE_LINE.search(run.stdout), run.stdout
    assert "SIGNOFF_" in run.stderr


def run_copy(root, cases, tmp_path, record=None):
    # The runner finds the device record beside its own checkout, so a copy of the
    # package in tmp_path sees only the record written here.
    shutil.copytree(root / "cti", tmp_path / "cti", ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "benches").mkdir()
    shutil.copy(root / "benches" / "ramp_slope.sp", tmp_path / "benches" / "ramp_slope.sp")
    if record is not None:
        folder = tmp_path / "build" / "sky130"
        folder.mkdir(parents=True)
        (folder / "cti_ramp.json").write_text(record)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text("* corner header\n")
    environment = bench_environment(tmp_path)
    environment.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cases / "ramp_extracted_small.spice"),
                       SIGNOFF_DIR=str(run_folder))
    run = subprocess.run([sys.executable, "-m", "cti.benches", "ramp"], cwd=tmp_path,
                         env=environment, capture_output=True, text=True, timeout=60)
    return run, run_folder


def test_runner_without_device_record(root, cases, tmp_path):
    run, run_folder = run_copy(root, cases, tmp_path)
    assert run.returncode != 0
    assert not FIGURE_LINE.search(run.stdout), run.stdout
    assert "cti_ramp.json" in run.stderr
    assert list(run_folder.iterdir()) == []


@pytest.mark.parametrize("record", ['{"devices": [', '{"devices": [{"type": "Mos", "role": "mirror"}]}'])
def test_runner_with_garbled_device_record(root, cases, tmp_path, record):
    run, run_folder = run_copy(root, cases, tmp_path, record)
    assert run.returncode != 0
    assert not FIGURE_LINE.search(run.stdout), run.stdout
    assert "device list" in run.stderr
    assert list(run_folder.iterdir()) == []
