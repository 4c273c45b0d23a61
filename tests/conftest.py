from pathlib import Path

import pytest

from cti import kit as kits
from cti.cells import ramp

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def kit():
    return kits.load("sky130")


@pytest.fixture(scope="session")
def ramp_devices(kit):
    return ramp.devices(kit)


@pytest.fixture(scope="session")
def ramp_drawing(kit, ramp_devices):
    drawing, _ = ramp.layout(kit, ramp_devices)
    return drawing
