import json
from concurrent.futures import ThreadPoolExecutor

import pytest

from cti.benches import common, transfer

CORNERS = ("ss_cold", "ff_hot")
SLOPE_LIMIT = 1.0               # % change of the dt slope 50 mV below the lowest threshold


def test_points_reach_past_the_lowest_threshold():
    record = {"spec": {"sense_current_max_a": 5e-6, "full_scale_a": 3.75e-6},
              "resistors": {"R2": {"corners_ohm": {"ss_cold": 125e3}}}}
    points = transfer.common_mode_points(record, "ss_cold")
    assert points[0] == pytest.approx(4.625e-6)
    assert points[2] == pytest.approx(5.4e-6)


def test_slope_change_by_hand():
    assert transfer.slope_change_pct([1.0, 2.0, 3.0], [1.0, 3.0, 5.2]) == pytest.approx(10.0)
    assert transfer.slope_change_pct([1.0, 2.0, 3.0], [1.0, 3.0, 4.8]) == pytest.approx(-10.0)
    with pytest.raises(common.BenchError):
        transfer.slope_change_pct([1.0, 2.0, 3.0], [3.0, 1.0, 0.5])
    with pytest.raises(common.BenchError):
        transfer.slope_change_pct([1.0, 2.0], [1.0, 3.0])


def run_corner(kit, record, netlist, folder, corner):
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text("\n".join(kit.model_lines(kit.corner(corner)) + [f".temp {kit.corner(corner).temp:g}", ""]))
    points = transfer.common_mode_points(record, corner)
    transfer.run(transfer.decks(kit, record, corner, kit.corner(corner).vdd, header, netlist, folder, points=points),
                 900, common.spice_init(kit), kit.corner(corner).vdd, record, points)
    widths, _, _ = transfer.measure(folder, kit.corner(corner).vdd, points)
    return transfer.slope_change_pct(points, widths)


def test_comparator_resolves_below_the_lowest_threshold(kit, root, tmp_path):
    """Review case of the converter note: the input range reaches VT - R·Is,max - 50 mV at ss_cold and ff_hot."""
    record = json.loads((root / "build" / "sky130" / "cti_converter.design.json").read_text())
    netlist = (root / "build" / "sky130" / "cti_converter.spice").resolve()
    with ThreadPoolExecutor(max_workers=2) as pool:
        changes = dict(zip(CORNERS, pool.map(lambda corner: run_corner(kit, record, netlist, tmp_path / corner, corner),
                                             CORNERS)))
    for corner, change in changes.items():
        assert abs(change) <= SLOPE_LIMIT, f"{corner}: dt slope changes by {change:.2f} % past the lowest threshold"
