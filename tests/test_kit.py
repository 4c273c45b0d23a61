import subprocess
import sys

import pytest

from cti import kit as kits
from cti.kit import KitError

DEVICE_MAP = {
    "nmos": "sky130_fd_pr__nfet_01v8",
    "pmos": "sky130_fd_pr__pfet_01v8",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
    "resistor": "sky130_fd_pr__res_xhigh_po",
    "clamp_low": "sky130_fd_pr__diode_pw2nd_05v5",
    "clamp_high": "sky130_fd_pr__diode_pd2nw_05v5",
}


def test_sky130_loads_with_its_device_map(kit):
    assert kit.name == "sky130"
    assert kit.devices == DEVICE_MAP
    assert (kit.pdk_path / kit.models["library"]).is_file()


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        kits.load("nokit")


def test_kit_without_its_pdk_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not installed"):
        kits.load("sky130")


def test_kit_without_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError):
        kits.load("sky130")


@pytest.mark.parametrize("command", ["build", "tables"])
def test_unknown_kit_fails_cleanly(root, tmp_path, command):
    out = tmp_path / "out"
    out.mkdir()
    run = subprocess.run([sys.executable, "-m", "cti", command, "--kit", "nokit", "--out", str(out)],
                         cwd=root, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert len(run.stderr.strip().splitlines()) == 1, run.stderr
    assert "nokit" in run.stderr
    assert run.stdout == ""
    assert list(out.iterdir()) == []


def test_missing_layer_is_refused(kit):
    assert kit.layer("met1") == (68, 20)
    with pytest.raises(KitError, match="nolayer"):
        kit.layer("nolayer")


@pytest.mark.parametrize("group, name", [("met1", "norule"), ("norule", "width")])
def test_missing_rule_is_refused(kit, group, name):
    assert kit.rule("met1", "width") == 0.14
    with pytest.raises(KitError, match="norule"):
        kit.rule(group, name)
