from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pygmid
import pytest

from cti import gmid, tables
from cti import kit as kits
from cti.kit import Corner
from cti.tables import TableError

KIT = SimpleNamespace(name="synthetic", vdd=1.2, devices={"nmos": "model_n"})
CORNER = Corner("tt", "tt", 1.2, 27.0, "nom", "nom")
GRID = tables.Grid(4.0, (0.5, 1.0), np.round(np.arange(49) * 0.025, 9), np.array([0.0, 0.3, 0.6, 1.2]), (0.0, 0.3))
SLOPE = 1.4 * 0.0259                           # n·UT in V
BUMP = 0.7                                     # V, centre of the bump in gm/ID
DIRECT_LIMIT = 0.01                            # relative error of a reading against a direct operating point
DIRECT_FIELDS = ("ID", "GM", "GDS")


def ekv(vgs, vds, vsb, length):
    """Normalized overdrive of the synthetic device and its drain and length factor."""
    x = (vgs - (0.35 + 0.1 * vsb + 0.02 / length)) / (2 * SLOPE)
    return x, np.tanh(vds / 0.05) * (1 + 0.05 * vds) / length


def expected(name, vgs, vds, vsb=0.0, length=1.0):
    """ID or GM of the synthetic device without leakage or bump."""
    x, shape = ekv(vgs, vds, vsb, length)
    if name == "GM":
        return 1e-6 * np.log1p(np.exp(x)) / (1 + np.exp(-x)) / SLOPE * shape
    return 1e-6 * np.log1p(np.exp(x)) ** 2 * shape


def synthetic(path, leakage=0.0, bump=0.0, droop=0.0, patch=None):
    """The synthetic device with an optional leakage floor, a bump in gm/ID near BUMP, a gm/ID turning up at VDD
    and one entry of a field patched."""
    vgs = GRID.vgs[None, :, None, None]
    axes = (vgs, GRID.vds[None, None, :, None], np.array(GRID.vsb)[None, None, None, :],
            np.array(GRID.lengths)[:, None, None, None])
    gm = expected("GM", *axes)
    gm = gm * (1 + bump * np.exp(-((vgs - BUMP) / 0.05) ** 2)) * (1 + droop * np.exp((vgs - 1.2) / 0.03))
    current = expected("ID", *axes) + leakage * ekv(*axes)[1]
    full = np.broadcast_to(current, (2, 49, 4, 2))
    arrays = {field: np.full(full.shape, 1e-15) for field in tables.FIELDS}
    arrays.update(ID=np.array(full), GM=np.broadcast_to(gm, full.shape).copy(),
                  VT=np.full(full.shape, 0.4), VDSAT=np.full(full.shape, 0.1))
    if patch is not None:
        field, index, value = patch
        arrays[field][index] = value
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


# READINGS BETWEEN GRID POINTS

@pytest.mark.parametrize("name, field", [("ID", "ID"), ("ID_W", "ID"), ("GM", "GM")])
def test_reading_on_the_grid_is_the_stored_value(plain, name, field):
    for vgs, vds, vsb in ((0.0, 0.6, 0.0), (0.3, 0.6, 0.3), (0.4, 1.2, 0.0), (1.2, 0.3, 0.3), (0.4, 0.45, 0.0)):
        stored = float(plain.lookup.look_up(field, VGS=vgs, L=1.0, VDS=vds, VSB=vsb))
        assert plain.value(name, 1.0, vgs, vds, vsb) == stored


@pytest.mark.parametrize("name", ["ID", "GM"])
@pytest.mark.parametrize("vgs", [0.2125, 0.3125, 0.4125, 0.8125])
def test_reading_between_grid_points_follows_the_device(plain, name, vgs):
    assert plain.value(name, 1.0, vgs, 0.6) == pytest.approx(expected(name, vgs, 0.6), rel=2e-3)


@pytest.mark.parametrize("name", ["ID", "GM"])
def test_reading_off_the_drain_grid_follows_the_device(plain, name):
    assert plain.value(name, 1.0, 0.3125, 0.625) == pytest.approx(expected(name, 0.3125, 0.625), rel=2e-3)


def test_current_at_zero_drain_voltage_is_read_linearly(plain):
    lookup = pygmid.Lookup(str(plain.path))
    linear = float(lookup.look_up("ID", VGS=0.3125, L=1.0, VDS=0.0, VSB=0.0))
    assert plain.value("ID", 1.0, 0.3125, 0.0) == linear


@pytest.mark.parametrize("field, value", [("ID", 0.0), ("GM", -1e-12)])
def test_reading_beside_a_value_that_is_not_positive_is_linear(tmp_path, field, value):
    table = synthetic(tmp_path / "patched.mat", patch=(field, (1, 2, 2, 0), value))
    lookup = pygmid.Lookup(str(table.path))
    for vgs in (0.0125, 0.0625, 0.0875):
        linear = float(lookup.look_up(field, VGS=vgs, L=1.0, VDS=0.6, VSB=0.0))
        assert table.value(field, 1.0, vgs, 0.6) == linear
    assert table.value(field, 1.0, 0.1125, 0.6) == pytest.approx(expected(field, 0.1125, 0.6), rel=2e-3)


@pytest.mark.parametrize("field, other", [("ID", "GM"), ("GM", "ID")])
def test_curve_with_a_hole_is_refused(tmp_path, field, other):
    table = synthetic(tmp_path / "hole.mat", patch=(field, (1, 12, 2, 0), np.nan))
    assert np.isfinite(table.value(other, 1.0, 0.3125, 0.6))
    with pytest.raises(TableError, match="not finite"):
        table.value(field, 1.0, 0.3125, 0.6)


# DIRECT OPERATING POINT
# weak-inversion gates midway between two grid points, where a linear reading runs 1.4 % to 14 % high
OFF_GRID = [
    ("sky130", "nmos", 0.4125, 0.9),
    ("sky130", "pmos", 0.7125, 0.9),
    ("sg13g2", "nmos", 0.2375, 0.6),
    ("sg13g2", "pmos", 0.2875, 0.6),
]


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    """The tt table of one kit's device, swept here from the same model lines as the direct runs."""
    made = {}

    def table(name, device):
        if (name, device) not in made:
            kit = kits.load(name)
            folder = tmp_path_factory.mktemp(f"{name}_{device}")
            run = tables.Run(device, kit.corner("tt"))
            tables.execute(kit, run, folder / "run", folder, tables.grid(kit))
            made[name, device] = kit, gmid.Table(folder / f"{run.name}.mat")
        return made[name, device]

    return table


def direct_output(kit, device, bias, folder, model=None):
    """ngspice's printout of ID, GM and GDS of one device of the table's width at bias, at tt."""
    sign = 1 if device == "nmos" else -1
    corner = kit.corner("tt")
    model = model or kit.devices[device]
    lines = [f"* direct operating point, {kit.name} {model} corner {corner.name}", *kit.model_lines(corner),
             f".temp {corner.temp:g}",
             f"vg g 0 {sign * bias['vgs']:g}", f"vd d 0 {sign * bias['vds']:g}", f"vb b 0 {-sign * bias['vsb']:g}",
             f"x1 d g 0 b {model} w={tables.size(kit, tables.grid(kit).width)} l={tables.size(kit, bias['length'])}",
             ".control", "op"]
    for field in DIRECT_FIELDS:
        terms = [("- " if term.startswith("-") else "+ ") + tables.vector(kit, "x1", model, term.lstrip("-"))
                 for term in kit.tables["fields"][field]]
        lines += [f"let {field.lower()} = {' '.join(terms).removeprefix('+ ')}",
                  f'echo "measured {field.lower()} $&{field.lower()}"']
    lines += ["quit", ".endc", ".end", ""]
    return tables.simulate(folder, kit, "\n".join(lines))


def direct_error(table, output, bias, name="ID"):
    """Relative error of a table reading against the value that ngspice printed."""
    key = name.lower()
    measured = tables.parse_measured(output, (key,), "direct")[key] / float(table.lookup["SIM_W"])
    return table.value(name, **bias) / measured - 1.0


@pytest.mark.parametrize("step", [0.5, 0.0], ids=["midway", "on the grid"])
@pytest.mark.parametrize("name, device, vgs, vds", OFF_GRID)
def test_reading_agrees_with_a_direct_operating_point(swept, tmp_path, name, device, vgs, vds, step):
    kit, table = swept(name, device)
    below = table.vgs_axis[np.searchsorted(table.vgs_axis, vgs) - 1]
    bias = dict(length=1.0, vgs=round(below + step * 0.025, 6), vds=vds, vsb=0.0)
    output = direct_output(kit, device, bias, tmp_path / "direct")
    errors = {field: direct_error(table, output, bias, field) for field in DIRECT_FIELDS}
    assert max(abs(error) for error in errors.values()) <= DIRECT_LIMIT, errors


@pytest.mark.parametrize("name", ["ID", "GM"])
@pytest.mark.parametrize("error, passes", [(0.0, True), (0.0099, True), (-0.0099, True), (0.0101, False),
                                           (-0.0101, False), (0.02, False)])
def test_direct_comparison_limit(plain, name, error, passes):
    bias = dict(length=1.0, vgs=0.4125, vds=0.6, vsb=0.0)
    printed = plain.value(name, **bias) * GRID.width / (1.0 + error)
    output = f"measured {name.lower()} {printed:.9g}\n"
    assert (abs(direct_error(plain, output, bias, name)) <= DIRECT_LIMIT) is passes


@pytest.mark.parametrize("output", ["", "measured id\n", "measured id nan\n", "measured id -2e-9\n",
                                    "measured id 0\n", "measured id 2e-9x\n", "measured gm 2e-9\n",
                                    "measured id 2e-9\nmeasured id 2e-9\n"])
def test_missing_or_garbled_direct_output_fails(plain, output):
    with pytest.raises(TableError):
        direct_error(plain, output, dict(length=1.0, vgs=0.4125, vds=0.6, vsb=0.0))


def test_failed_direct_run_fails(tmp_path):
    bias = dict(length=1.0, vgs=0.4125, vds=0.9, vsb=0.0)
    with pytest.raises(TableError, match="ngspice"):
        direct_output(kits.load("sky130"), "nmos", bias, tmp_path / "direct", model="sky130_fd_pr__nfet_none")
