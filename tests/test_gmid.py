from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pygmid
import pytest

from cti import gmid, tables
from cti.kit import Corner
from cti.tables import TableError

KIT = SimpleNamespace(name="synthetic", vdd=1.2, devices={"nmos": "model_n"})
CORNER = Corner("tt", "tt", 1.2, 27.0, "nom", "nom")
GRID = tables.Grid(4.0, (0.5, 1.0), np.round(np.arange(49) * 0.025, 9), np.array([0.0, 0.3, 0.6, 1.2]), (0.0, 0.3))
SLOPE = 1.4 * 0.0259                           # n·UT in V
BUMP = 0.7                                     # V, centre of the bump in gm/ID


def synthetic(path, leakage=0.0, bump=0.0, droop=0.0):
    """An EKV-like device with an optional leakage floor, a bump in gm/ID near BUMP and a gm/ID turning up at VDD."""
    vgs = GRID.vgs[None, :, None, None]
    vds = GRID.vds[None, None, :, None]
    vsb = np.array(GRID.vsb)[None, None, None, :]
    length = np.array(GRID.lengths)[:, None, None, None]
    x = (vgs - (0.35 + 0.1 * vsb + 0.02 / length)) / (2 * SLOPE)
    shape = np.tanh(vds / 0.05) * (1 + 0.05 * vds) / length
    channel = 1e-6 * np.log1p(np.exp(x)) ** 2 * shape
    gm = 1e-6 * np.log1p(np.exp(x)) / (1 + np.exp(-x)) / SLOPE * shape
    gm = gm * (1 + bump * np.exp(-((vgs - BUMP) / 0.05) ** 2)) * (1 + droop * np.exp((vgs - 1.2) / 0.03))
    current = channel + leakage * shape
    full = np.broadcast_to(current, (2, 49, 4, 2))
    arrays = {field: np.full(full.shape, 1e-15) for field in tables.FIELDS}
    arrays.update(ID=np.array(full), GM=np.broadcast_to(gm, full.shape).copy(),
                  VT=np.full(full.shape, 0.4), VDSAT=np.full(full.shape, 0.1))
    tables.write_mat(path, KIT, "nmos", CORNER, GRID, arrays)
    return gmid.Table(path)


def stored_gm_id(table, length, vds, vsb):
    i, j, k = list(table.lengths).index(length), list(table.vds_axis).index(vds), list(table.vsb_axis).index(vsb)
    return table.lookup["GM"][i, :, j, k] / table.lookup["ID"][i, :, j, k]


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return synthetic(tmp_path_factory.mktemp("gmid") / "plain.mat")


@pytest.fixture(scope="module")
def leaky(tmp_path_factory):
    return synthetic(tmp_path_factory.mktemp("gmid") / "leaky.mat", leakage=1e-12)


@pytest.fixture(scope="module")
def bumped(tmp_path_factory):
    return synthetic(tmp_path_factory.mktemp("gmid") / "bumped.mat", bump=0.3)


# FILES

def test_missing_table_is_refused(tmp_path):
    with pytest.raises(TableError, match="missing"):
        gmid.Table(tmp_path / "nmos_tt.mat")
    with pytest.raises(TableError, match="missing"):
        gmid.load("sky130", "nmos", "nocorner", tmp_path)


def test_garbled_table_is_refused(tmp_path):
    path = tmp_path / "garbled.mat"
    path.write_bytes(b"MATLAB 5.0 MAT-file" + bytes(range(256)) * 4)
    with pytest.raises(TableError, match="unreadable"):
        gmid.Table(path)


def test_table_path():
    assert gmid.path("sky130", "pmos", "ss_cold") == Path("build/sky130/gmid/pmos_ss_cold.mat")


def test_info_names_the_corner(plain):
    assert plain.info.startswith("synthetic model_n corner tt")


# RANGES

@pytest.mark.parametrize("fixture, peak_first", [("plain", True), ("leaky", False)])
def test_max_gm_id_is_the_peak_wherever_it_lies(request, fixture, peak_first):
    table = request.getfixturevalue(fixture)
    curve = stored_gm_id(table, 1.0, 0.6, 0.3)
    assert (int(np.argmax(curve)) == 0) is peak_first
    assert table.max_gm_id(1.0, 0.6, 0.3) == pytest.approx(curve.max(), rel=1e-9)


@pytest.mark.parametrize("droop, least_last", [(0.0, True), (0.5, False)])
def test_least_gm_id_wherever_it_lies(tmp_path, droop, least_last):
    table = synthetic(tmp_path / "droop.mat", droop=droop)
    curve = stored_gm_id(table, 1.0, 0.6, 0.0)[:-1]
    assert (int(np.argmin(curve)) == curve.size - 1) is least_last
    assert table.gm_id_range(1.0, 0.6, 0.0)[0] == pytest.approx(curve.min(), rel=1e-9)


def test_gm_id_just_past_the_peak_is_refused(plain):
    top = plain.max_gm_id(1.0, 0.6)
    assert np.isfinite(plain.id_w(top * 0.999, 1.0, 0.6))
    with pytest.raises(TableError, match="outside"):
        plain.id_w(top * 1.001, 1.0, 0.6)


def test_gm_id_just_below_strong_inversion_is_refused(plain):
    low = plain.gm_id_range(1.0, 0.6)[0]
    assert np.isfinite(plain.vgs(low * 1.001, 1.0, 0.6))
    with pytest.raises(TableError, match="outside"):
        plain.vgs(low * 0.999, 1.0, 0.6)


@pytest.mark.parametrize("length", [0.999, 1.001, 0.75, 16.0])
def test_length_off_the_grid_is_refused(plain, length):
    assert np.isfinite(plain.id_w(10.0, 1.0, 0.6))
    with pytest.raises(TableError, match="not a table length"):
        plain.id_w(10.0, length, 0.6)


@pytest.mark.parametrize("vds, vsb", [(1.2001, 0.0), (-0.0001, 0.0), (0.6, 0.3001), (0.6, -0.0001)])
def test_bias_off_the_table_is_refused(plain, vds, vsb):
    with pytest.raises(TableError, match="outside"):
        plain.vgs(10.0, 1.0, vds, vsb)


def test_vgs_off_the_table_is_refused(plain):
    assert np.isfinite(plain.value("ID", 1.0, 1.2, 0.6))
    with pytest.raises(TableError, match="VGS"):
        plain.value("ID", 1.0, 1.2001, 0.6)


@pytest.mark.parametrize("name", ["IDS", "GM_ID_W", "SIM_W", ""])
def test_unknown_field_is_refused(plain, name):
    with pytest.raises(TableError):
        plain.value(name, 1.0, 0.6, 0.6)


# LOOKUPS

def test_vgs_round_trip(plain):
    vgs = plain.vgs(12.0, 1.0, 0.6, 0.3)
    assert plain.value("GM_ID", 1.0, vgs, 0.6, 0.3) == pytest.approx(12.0, rel=5e-3)
    density = plain.id_w(12.0, 1.0, 0.6, 0.3)
    assert plain.vgs_for_density(density, 1.0, 0.6, 0.3) == pytest.approx(vgs, abs=2e-3)


def test_results_match_pygmid_where_it_serves(plain):
    lookup = pygmid.Lookup(str(plain.path))
    assert plain.id_w(12.0, 0.5, 0.6) == pytest.approx(float(lookup.look_up("ID_W", GM_ID=12.0, L=0.5, VDS=0.6)))
    assert plain.ratio("GM", "GDS", 12.0, 0.5, 0.6) == pytest.approx(
        float(lookup.look_up("GM_GDS", GM_ID=12.0, L=0.5, VDS=0.6)))


def test_plain_field_at_a_gm_id_is_read_at_its_vgs(plain):
    vgs = plain.vgs(12.0, 1.0, 0.6)
    assert plain.at_gm_id("VDSAT", 12.0, 1.0, 0.6) == pytest.approx(plain.value("VDSAT", 1.0, vgs, 0.6))


def test_density_past_the_table_is_refused(plain):
    top = plain.value("ID_W", 1.0, 1.2, 0.6)
    assert np.isfinite(plain.vgs_for_density(top * 0.999, 1.0, 0.6))
    with pytest.raises(TableError, match="outside"):
        plain.vgs_for_density(top * 1.001, 1.0, 0.6)


def test_density_at_zero_drain_voltage_is_refused(plain):
    with pytest.raises(TableError, match="rise"):
        plain.vgs_for_density(1e-6, 1.0, 0.0)


def test_bump_takes_the_strong_inversion_crossing(bumped):
    curve = stored_gm_id(bumped, 1.0, 0.6, 0.0)
    rising = np.flatnonzero(np.diff(curve) > 0)
    assert rising.size, "the synthetic bump must make gm/ID rise somewhere"
    bottom, top = curve[rising[0]], curve[rising[-1] + 1]
    inside = (bottom + top) / 2

    vgs = bumped.vgs(inside, 1.0, 0.6)
    assert vgs > GRID.vgs[rising[-1] + 1]
    assert bumped.value("GM_ID", 1.0, vgs, 0.6) == pytest.approx(inside, rel=1e-2)
    assert bumped.id_w(inside, 1.0, 0.6) == pytest.approx(bumped.value("ID_W", 1.0, vgs, 0.6))

    above = bumped.vgs(top * 1.05, 1.0, 0.6)
    assert above < GRID.vgs[rising[0]]
    assert bumped.value("GM_ID", 1.0, above, 0.6) == pytest.approx(top * 1.05, rel=1e-2)
