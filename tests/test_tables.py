import json
import math
import re
from dataclasses import replace

import numpy as np
import pygmid
import pytest

from cti import gmid, tables
from cti import kit as kits
from cti.kit import KitError
from cti.tables import TableError

SMALL_GRID = tables.Grid(4.0, (1.0,), np.array([0.0, 0.6, 1.2, 1.8]), np.array([0.0, 0.9, 1.8]), (0.3,))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot"]
LAST_LINE = re.compile(r"^tables (\w+): (\d+) runs in [0-9.]+ s wall, (\d+) jobs$")


def build_tt(name, tmp_path_factory):
    lines = []
    folder = tables.build(kits.load(name), tmp_path_factory.mktemp(name), jobs=2, corners=["tt"], log=lines.append)
    return folder, lines


@pytest.fixture(scope="module")
def sky130(tmp_path_factory):
    return build_tt("sky130", tmp_path_factory)


@pytest.fixture(scope="module")
def sg13g2(tmp_path_factory):
    return build_tt("sg13g2", tmp_path_factory)


# KIT CORNERS

@pytest.mark.parametrize("name, nominal", [("sky130", "nom"), ("sg13g2", "typ")])
def test_corners_come_from_the_limits_file(name, nominal):
    kit = kits.load(name)
    corners = kit.corners()
    assert [corner.name for corner in corners] == CORNERS
    assert kit.corner("tt").res == kit.corner("tt").cap == nominal
    assert kit.corner("ss_cold").temp == -40.0 and kit.corner("ss_cold").vdd == kit.vdd


def test_passive_corners_follow_the_process():
    assert kits.load("sky130").corner("ff_hot").res == "low"
    assert kits.load("sg13g2").corner("ss_hot").cap == "wcs"


def test_unknown_corner_is_refused():
    with pytest.raises(KitError, match="nocorner"):
        kits.load("sky130").corner("nocorner")


@pytest.mark.parametrize("case", ["limits_garbled.toml", "limits_missing_temp.toml", "limits_unknown_process.toml",
                                  "limits_absent.toml"])
def test_bad_limits_file_fails(cases, case):
    with pytest.raises(KitError):
        kits.read_corners(cases / case, kits.load("sky130"))


def test_limits_file_of_another_kit_fails(root):
    with pytest.raises(KitError, match="ihp-sg13g2"):
        kits.read_corners(root / "signoff" / "cti_converter_sg13g2.limits.toml", kits.load("sky130"))


def test_kit_without_layers_or_rules():
    kit = kits.load("sg13g2")
    assert kit.devices["mim"] == "cap_cmim"
    with pytest.raises(KitError, match="met1"):
        kit.layer("met1")
    with pytest.raises(KitError):
        kit.rule("met1", "width")


def test_mismatch_models_are_selected():
    kit = kits.load("sg13g2")
    lines = kit.model_lines(kit.corner("ss_cold"), mismatch=True)
    assert [line.split()[-1] for line in lines] == ["mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch"]
    sky130 = kits.load("sky130")
    assert "MC_MM_SWITCH=1" in sky130.model_lines(sky130.corner("tt"), mismatch=True)[0]


def test_missing_model_section_is_refused():
    kit = kits.load("sg13g2")
    corner = replace(kit.corner("tt"), process="xx")
    with pytest.raises(KitError, match="mos_xx"):
        kit.model_lines(corner)


@pytest.mark.parametrize("step, fails", [(0.025, False), (0.07, True), (1.8, True)])
def test_grid_step_must_divide_vdd(step, fails):
    kit = kits.load("sky130")
    changed = replace(kit, tables={**kit.tables, "vgs_step": step})
    if fails:
        with pytest.raises(KitError):
            tables.grid(changed)
    else:
        assert len(tables.grid(changed).vgs) == 73


def test_table_length_below_the_kit_minimum_is_refused():
    kit = kits.load("sky130")
    with pytest.raises(KitError, match="0.24"):
        tables.grid(replace(kit, tables={**kit.tables, "lengths": [0.24, 1.0]}))


# RAW FILES

def test_small_sweep_parses(cases):
    raw = tables.read_raw(cases / "sweep_small.ngspice", SMALL_GRID.points)
    arrays = tables.sweep_arrays(raw, kits.load("sky130"), "nmos", SMALL_GRID)
    assert arrays["ID"].shape == (1, 4, 3, 1)
    # an op at the same bias gives 3.43259e-07 A for W = 4 um
    assert arrays["ID"][0, 1, 1, 0] == pytest.approx(3.43259e-07 / 4.0, rel=1e-5)


@pytest.mark.parametrize("case", ["sweep_truncated.ngspice", "sweep_garbled.ngspice", "sweep_absent.ngspice"])
def test_damaged_raw_file_fails(cases, case):
    with pytest.raises(TableError):
        tables.read_raw(cases / case, SMALL_GRID.points)


@pytest.mark.parametrize("points", [11, 13])
def test_wrong_row_count_fails(cases, points):
    with pytest.raises(TableError, match="rows"):
        tables.read_raw(cases / "sweep_small.ngspice", points)


def test_value_that_is_not_a_number_fails(cases, tmp_path):
    data = bytearray((cases / "sweep_small.ngspice").read_bytes())
    data[-8:] = np.array([np.nan]).tobytes()
    path = tmp_path / "nan.raw"
    path.write_bytes(bytes(data))
    with pytest.raises(TableError, match="finite"):
        tables.read_raw(path, SMALL_GRID.points)


def test_missing_vector_fails(cases):
    raw = tables.read_raw(cases / "sweep_small.ngspice", SMALL_GRID.points)
    two_lengths = replace(SMALL_GRID, lengths=(1.0, 2.0))
    with pytest.raises(TableError, match="x1_0"):
        tables.sweep_arrays(raw, kits.load("sky130"), "nmos", two_lengths)


def test_sweep_off_the_grid_fails(cases):
    raw = tables.read_raw(cases / "sweep_small.ngspice", SMALL_GRID.points)
    shifted = replace(SMALL_GRID, vgs=np.array([0.0, 0.5, 1.2, 1.8]))
    with pytest.raises(TableError, match="grid"):
        tables.sweep_arrays(raw, kits.load("sky130"), "nmos", shifted)


def test_negative_current_at_full_bias_fails(cases):
    raw = tables.read_raw(cases / "sweep_small.ngspice", SMALL_GRID.points)
    kit = kits.load("sky130")
    flipped = {name: (-values if "[id]" in name else values) for name, values in raw.items()}
    with pytest.raises(TableError, match="magnitudes"):
        tables.sweep_arrays(flipped, kit, "nmos", SMALL_GRID)


# BUILT TABLES

def test_build_writes_every_file(sky130):
    folder, lines = sky130
    names = {path.name for path in folder.iterdir()}
    assert names == {"nmos_tt.mat", "pmos_tt.mat", "mismatch_tt.json", "passives_tt.json", "index.json"}
    assert not [path for path in folder.parent.iterdir() if path.name.startswith(".gmid-")]
    index = json.loads((folder / "index.json").read_text())
    assert index["kit"] == "sky130" and [corner["name"] for corner in index["corners"]] == ["tt"]
    assert index["seed"] == tables.SEED and index["ngspice"].startswith("ngspice-")
    assert index["grid"]["vgs_points"] == 73 and index["grid"]["vds_points"] == 37
    assert index["wall_s"] > 0
    assert len(lines) == 5
    assert LAST_LINE.match(lines[-1]).groups() == ("sky130", "4", "2")


def test_pygmid_reads_the_table(sky130):
    folder, _ = sky130
    lookup = pygmid.Lookup(str(folder / "nmos_tt.mat"))
    assert math.isfinite(float(lookup.look_up("ID_W", GM_ID=15, L=1.0, VDS=0.6, VSB=0.0)))
    i, j = list(lookup["VGS"]).index(0.6), list(lookup["VDS"]).index(0.6)
    stored = lookup["GM"][2, i, j, 0] / lookup["ID"][2, i, j, 0]
    assert float(lookup.look_up("GM_ID", VGS=0.6, L=1.0, VDS=0.6, VSB=0.0)) == pytest.approx(stored, rel=1e-9)
    assert float(lookup["W"]) == 1.0 and float(lookup["SIM_W"]) == 4.0
    assert float(lookup["TEMP"]) == pytest.approx(300.15)


@pytest.mark.parametrize("fixture", ["sky130", "sg13g2"])
def test_pmos_values_are_magnitudes(request, fixture):
    folder, _ = request.getfixturevalue(fixture)
    lookup = pygmid.Lookup(str(folder / "pmos_tt.mat"))
    assert (lookup["ID"][:, -1, -1, :] > 0).all()
    assert (lookup["VT"][:, :, 1:, 0] > 0).all()
    assert (lookup["CGG"][:, -1, -1, :] > 0).all()


def direct(kit, device, vgs, vds, vsb, folder):
    """id, gm by a 2 mV difference and cgg by the gate's AC current, for one W = 4 um, L = 1 um device."""
    sign = 1 if device == "nmos" else -1
    corner = kit.corner("tt")
    width, length = tables.size(kit, 4.0), tables.size(kit, 1.0)
    deck = "\n".join([
        "* direct operating point", *kit.model_lines(corner), f".temp {corner.temp:g}",
        f"vg g 0 {sign * vgs} ac 1", f"vd d 0 {sign * vds}", f"vb b 0 {-sign * vsb}",
        f"x1 d g 0 b {kit.devices[device]} w={width} l={length}",
        ".control", "op", "let id = abs(i(vd))", 'echo "measured id $&id"',
        "ac lin 1 1e6 1e6", "let cgg = abs(imag(i(vg))) / (2 * pi * 1e6)", 'echo "measured cgg $&cgg"',
        f"dc vg {sign * (vgs - 0.001)} {sign * (vgs + 0.001)} {sign * 0.001}",
        "let gm = abs(i(vd)[2] - i(vd)[0]) / 0.002", 'echo "measured gm $&gm"',
        "quit", ".endc", ".end", ""])
    output = tables.simulate(folder, kit, deck)
    return tables.parse_measured(output, ("id", "gm", "cgg"), "direct")


@pytest.mark.parametrize("fixture, device, vgs, vds", [
    ("sky130", "nmos", 0.6125, 0.9), ("sky130", "pmos", 1.0125, 0.9),
    ("sg13g2", "nmos", 0.6125, 0.6), ("sg13g2", "pmos", 0.4125, 0.6),
])
def test_table_agrees_with_a_direct_operating_point(request, tmp_path, fixture, device, vgs, vds):
    folder, _ = request.getfixturevalue(fixture)
    kit = kits.load(fixture)
    measured = direct(kit, device, vgs, vds, 0.3, tmp_path / "direct")
    table = gmid.Table(folder / f"{device}_tt.mat")
    bias = dict(length=1.0, vgs=vgs, vds=vds, vsb=0.3)
    assert table.value("ID", **bias) == pytest.approx(measured["id"] / 4.0, rel=0.01)
    assert table.value("GM_ID", **bias) == pytest.approx(measured["gm"] / measured["id"], rel=0.02)
    assert table.value("CGG", **bias) == pytest.approx(measured["cgg"] / 4.0, rel=0.02)


def test_mismatch_figures(sky130):
    folder, _ = sky130
    figures = json.loads((folder / "mismatch_tt.json").read_text())
    assert figures["seed"] == tables.SEED and figures["pairs"] == tables.PAIRS
    for device in ("nmos", "pmos"):
        for entry in figures[device]["geometries"]:
            assert 0.5 < entry["sigma_dvgs_mv"] < 20.0
            assert abs(entry["mean_dvgs_mv"]) < 4.0 * entry["sigma_dvgs_mv"] / math.sqrt(tables.PAIRS)
            area = entry["w_um"] * entry["l_um"]
            assert entry["avt_mv_um"] == pytest.approx(entry["sigma_dvgs_mv"] * math.sqrt(area))
    assert 0.1 < figures["resistor"]["sigma_dr_pct"] < 5.0


def test_identical_pairs_are_refused():
    with pytest.raises(TableError, match="not switched on"):
        tables.statistics(np.zeros(tables.PAIRS), "mismatch")


@pytest.mark.parametrize("fixture, applied", [("sky130", False), ("sg13g2", True)])
def test_passive_figures(request, fixture, applied):
    folder, _ = request.getfixturevalue(fixture)
    figures = json.loads((folder / "passives_tt.json").read_text())
    resistor = figures["resistor"]
    for point in resistor["points"]:
        fitted = resistor["end_ohm"] + resistor["per_um_ohm"] * point["l_um"]
        assert fitted == pytest.approx(point["r_ohm"], rel=2e-3)
    capacitor = figures["capacitor"]
    for point in capacitor["points"]:
        side = point["side_um"]
        fitted = capacitor["area_f_per_um2"] * side ** 2 + capacitor["perimeter_f_per_um"] * 4 * side
        assert fitted == pytest.approx(point["c_f"], rel=2e-3)
    assert resistor["temperature"]["applied"] is applied
    for entry in resistor["widths"]:
        for point in entry["points"]:
            assert entry["end_ohm"] + entry["per_um_ohm"] * point["l_um"] == pytest.approx(point["r_ohm"], rel=2e-3)


def test_every_resistor_width_is_fitted():
    kit = kits.load("sky130")
    coefficients = {"tc1": 0.0, "tc2": 0.0}
    figures = tables.passive_figures(passive_output(0.0), kit, kit.corner("tt"), coefficients)
    widths = [entry["w_um"] for entry in figures["resistor"]["widths"]]
    assert widths == sorted(kit.tables["resistor_widths"])
    wide = figures["resistor"]["widths"][-1]
    assert wide["per_um_ohm"] == pytest.approx(2000.0 / 5.73) and wide["end_ohm"] == pytest.approx(100.0)


def test_a_missing_width_fails():
    kit = kits.load("sky130")
    output = passive_output(0.0).replace("measured w2_1", "measured wx")
    with pytest.raises(TableError, match="w2_1"):
        tables.passive_figures(output, kit, kit.corner("tt"), {"tc1": 0.0, "tc2": 0.0})


@pytest.mark.parametrize("corner, tc1", [("tt", -2.47e-3), ("ss_cold", -2.62e-3), ("ff_hot", -2.32e-3)])
def test_sky130_card_coefficient_follows_the_sheet_value(corner, tc1):
    kit = kits.load("sky130")
    coefficients = tables.resistor_coefficients(kit, kit.corner(corner))
    assert coefficients["tc1"] == pytest.approx(tc1)
    assert coefficients["tc2"] == 2.7e-6 and coefficients["tnom"] == 25.0


def passive_output(change_pct):
    values = {f"r{k}": 1.0e3 * length for k, length in enumerate(tables.RESISTOR_LENGTHS)}
    values.update({"c0": 2.0e-13, "c1": 8.0e-13, "c2": 1.8e-12, "r_tnom": 1.0e3,
                   "r_step": 1.0e3 * (1 + change_pct / 100)})
    widths = tables.resistor_widths(kits.load("sky130"))
    for j, width in enumerate(widths):
        for k, length in enumerate(tables.RESISTOR_LENGTHS):
            values[f"w{j}_{k}"] = 100.0 + 2000.0 * length / width
    return "".join(f"measured {name} {value!r}\n" for name, value in values.items())


@pytest.mark.parametrize("change, applied", [(-7.501, True), (-12.499, True), (-2.499, False), (-2.501, None),
                                             (-7.499, None), (-12.501, None)])
def test_coefficient_decision_limits(change, applied):
    kit = kits.load("sky130")
    coefficients = {"tc1": -0.1 / tables.TC_STEP, "tc2": 0.0}      # -10 % over the step
    if applied is None:
        with pytest.raises(TableError, match="undecided"):
            tables.passive_figures(passive_output(change), kit, kit.corner("tt"), coefficients)
    else:
        figures = tables.passive_figures(passive_output(change), kit, kit.corner("tt"), coefficients)
        assert figures["resistor"]["temperature"]["applied"] is applied


@pytest.mark.parametrize("output", [
    passive_output(0.0).replace("measured c1", "measured cx"),
    passive_output(0.0).replace("measured c1 8e-13", "measured c1 nan"),
    passive_output(0.0).replace("measured c1 8e-13", "measured c1 8e-1e"),
    passive_output(0.0) + "measured r0 1.0\n",
])
def test_garbled_passive_output_fails(output):
    kit = kits.load("sky130")
    with pytest.raises(TableError):
        tables.passive_figures(output, kit, kit.corner("tt"), {"tc1": 0.0, "tc2": 0.0})


@pytest.mark.parametrize("expression", ["{-1.47e-3-5e-7*unknown_sheet}", "{exp(2)}", "{1.0+}"])
def test_card_expression_that_cannot_be_read_fails(expression):
    with pytest.raises(KitError):
        tables.evaluate(expression, {"sheet": 2000.0})


def test_card_model_is_read_across_continuation_lines():
    card = ".model other r tc1=1\n.model body r3_cmc\n+rsh=260 ; sheet\n+tc1=170e-6\n+tc2=0.4e-6\n"
    assert tables.card_model(card, "body") == {"rsh": "260", "tc1": "170e-6", "tc2": "0.4e-6"}
    with pytest.raises(KitError):
        tables.card_model(card, "nobody")


# COMMAND

def test_failed_run_leaves_the_old_tables(tmp_path):
    kit = kits.load("sg13g2")
    old = tmp_path / "sg13g2" / "gmid"
    old.mkdir(parents=True)
    (old / "index.json").write_text("{}\n")
    broken = replace(kit, devices={**kit.devices, "nmos": "sg13_lv_nothing"})
    with pytest.raises(TableError, match="nmos_tt|mismatch_tt"):
        tables.build(broken, tmp_path, jobs=2, corners=["tt"], log=lambda line: None)
    assert [path.name for path in (tmp_path / "sg13g2").iterdir()] == ["gmid"]
    assert [path.name for path in old.iterdir()] == ["index.json"]


def test_jobs_below_one_are_refused(tmp_path):
    with pytest.raises(TableError, match="jobs"):
        tables.build(kits.load("sg13g2"), tmp_path, jobs=0, corners=["tt"], log=lambda line: None)
    assert list(tmp_path.iterdir()) == []
