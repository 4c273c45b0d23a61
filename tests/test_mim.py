import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cti import models

# cap_mim_m3_1 card values in F/um2 and um
CARD = {
    "nom": (2.0e-15, 0.15),
    "high": (2.23e-15, 0.245),
    "low": (1.78e-15, 0.055),
}
PRINTED = re.compile(r"^@c\.xcref\.c1\[capacitance\]\s*=\s*(\S+)\s*$", re.MULTILINE)


def hand_capacitance(mim, corner):
    area_cap, edge = CARD[corner]
    return mim.units * area_cap * (mim.unit_width + edge) * (mim.unit_length + edge)


@pytest.fixture(scope="module")
def mim(ramp_devices):
    array = ramp_devices.find("CRAMP")
    assert array.units > 0 and array.unit_width > 0 and array.unit_length > 0
    return array


@pytest.mark.parametrize("corner", ["nom", "high", "low"])
def test_card_matches_hand_calculation(kit, mim, corner):
    computed = mim.units * models.mim_capacitance(kit, mim.unit_width, mim.unit_length, corner)

    # Set abs=0 on every capacitance in farads. The default absolute tolerance of
    # pytest.approx is 1e-12, which alone would pass a 28 % error on 3.6 pF.
    assert computed == pytest.approx(hand_capacitance(mim, corner), rel=1e-3, abs=0)


def test_unknown_corner_is_refused(kit, mim):
    with pytest.raises(models.KitError):
        models.mim_capacitance(kit, mim.unit_width, mim.unit_length, "typ")


def test_ngspice_unit_matches_hand_calculation(mim, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), library
    deck = tmp_path / "mim_unit.sp"
    deck.write_text("\n".join([
        "* one cap_mim_m3_1 unit of the ramp array",
        f".lib {library} tt",
        f"xcref cref 0 sky130_fd_pr__cap_mim_m3_1 w={mim.unit_width} l={mim.unit_length}",
        "vcref cref 0 0",
        ".control",
        "set num_threads=1",
        "op",
        "print @c.xcref.c1[capacitance]",
        "quit",
        ".endc",
        ".end",
        "",
    ]))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    printed = PRINTED.findall(run.stdout)
    assert len(printed) == 1, run.stdout
    assert float(printed[0]) * mim.units == pytest.approx(hand_capacitance(mim, "nom"), rel=5e-3, abs=0)
