import json
import math
import subprocess
from pathlib import Path

import pytest

from cti import budgets, crossings, tables
from cti.crossings import StudyError


def result(job, **figures):
    return {"job": job, "cpu_s": 1.0, "time_points": 10, "figures": figures}


def startup_results(value):
    return [result("ss_cold_tc/startup", release_us=value)]


def release_line(kit, results):
    lines = crossings.summarise(kit, results, ["ss_cold_tc"], ("startup",))
    assert len(lines) == 1
    return lines[0]


# CROSSINGS
def test_every_crossing_of_the_study(kit):
    found = {crossing.name: crossing for crossing in crossings.crossings(kit)}
    assert len(found) == 21
    assert (found["ss_cold_rc_low"].process, found["ss_cold_rc_low"].temp, found["ss_cold_rc_low"].res) == \
        ("ss", -40.0, "low")
    assert (found["ff_hot_rc_high"].process, found["ff_hot_rc_high"].temp, found["ff_hot_rc_high"].cap) == \
        ("ff", 85.0, "high")
    assert sum(crossing.coefficient for crossing in found.values()) == 9
    assert {name for name, crossing in found.items() if crossing.informational} == {"ff_hot_1v71", "ss_cold_1v71"}
    assert found["ss_cold_1v71"].vdd == 1.71


def test_power_down_runs_at_the_hot_crossings_only(kit):
    runs = crossings.jobs(kit, benches=("powerdown",))
    assert len(runs) == 10
    assert all(job.crossing.temp == 85.0 for job in runs)


def test_ten_offset_seeds_at_each_crossing(kit):
    runs = crossings.jobs(kit, ["tt_tc"], ("offset",))
    assert [job.seed for job in runs] == list(range(1, 11))


def test_unknown_crossing_fails(kit):
    with pytest.raises(StudyError, match="unknown crossing"):
        crossings.jobs(kit, ["nokit_cold"])


def test_record_corner_follows_the_passives(kit):
    found = {crossing.name: crossing for crossing in crossings.crossings(kit)}
    assert crossings.record_corner(kit, found["sf_cold_rc_high"]) in ("ss_cold", "ss_hot")
    assert crossings.record_corner(kit, found["fs_hot_rc_low"]) in ("ff_cold", "ff_hot")
    assert crossings.record_corner(kit, found["sf_hot_tc"]) == "tt"


# HEADERS
def test_coefficient_factor_against_hand_calculation(kit):
    crossing = next(item for item in crossings.crossings(kit) if item.name == "ss_cold_tc")
    card = tables.resistor_coefficients(kit, crossing.corner())
    # tc1 = -1.47e-3 - 5e-7 * rs on the card, with rs = 2300 ohm/sq at the high corner
    assert card["tc1"] == pytest.approx(-2.62e-3)
    by_hand = 1.0 + 2.62e-3 * 65.0 + 2.7e-6 * 65.0 ** 2
    assert crossings.coefficient_factor(kit, crossing) == pytest.approx(by_hand, rel=1e-9)
    assert by_hand == pytest.approx(1.1817, abs=1e-4)


def test_coefficient_header_swaps_the_resistor_card_once(kit, tmp_path):
    crossing = next(item for item in crossings.crossings(kit) if item.name == "ff_hot_tc")
    text = crossings.header(kit, crossing, tmp_path).read_text()
    card = kit.pdk_path / kit.models["resistor_card"]
    assert f".include {card}\n" not in text
    assert text.count(f".include {tmp_path / 'models_resistors.spice'}") == 1
    copy = (tmp_path / "models_resistors.spice").read_text()
    factor = crossings.coefficient_factor(kit, crossing)
    assert factor < 1.0
    assert copy.count(f"{{{factor:.6f}*") == 1
    assert ".temp 85" in text


def test_header_from_a_relative_folder_includes_absolute_paths(kit, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    crossing = next(item for item in crossings.crossings(kit) if item.name == "ss_cold_tc")
    path = crossings.header(kit, crossing, "run/ss_cold_tc")
    includes = [line.split(None, 1)[1] for line in path.read_text().splitlines() if line.startswith(".include")]
    assert path.is_absolute()
    assert includes and all(Path(include).is_absolute() for include in includes)
    assert str(tmp_path / "run" / "ss_cold_tc" / "models_resistors.spice") in includes


def test_plain_header_keeps_the_card_and_takes_a_seed(kit, tmp_path):
    crossing = next(item for item in crossings.crossings(kit) if item.name == "sf_cold_rc_low")
    text = crossings.header(kit, crossing, tmp_path, seed=7).read_text()
    assert f".include {kit.pdk_path / kit.models['resistor_card']}" in text
    assert "parameters_res_low" in text and "parameters_fet_sf" in text
    assert ".option seed=7" in text and "MC_MM_SWITCH=1" in text


def test_card_without_the_body_fails(kit, tmp_path, monkeypatch):
    card = tmp_path / "card.spice"
    card.write_text(f".subckt {kit.devices['resistor']} r0 r1 sub\nrbody t1 t2 other r = {{1}}\n"
                    f".ends {kit.devices['resistor']}\n")
    monkeypatch.setitem(kit.models, "resistor_card", str(card))
    with pytest.raises(StudyError, match="0 body elements"):
        crossings.coefficient_models(kit, 1.1, tmp_path)


def test_simulated_resistor_carries_the_factor(kit, tmp_path):
    """One 2.85 um by 34.135 um segment at -40 C and at 25 C, with the copied card, against the card's factor."""
    values = {}
    for temp in (-40.0, 25.0):
        crossing = crossings.Crossing(f"probe{temp:g}", "tt", temp, "nom", "nom", coefficient=True)
        folder = tmp_path / f"t{temp:g}"
        head = crossings.header(kit, crossing, folder)
        deck = folder / "probe.sp"
        deck.write_text("* resistor probe\n"
                        f".include {head}\n"
                        f"x1 a 0 0 {kit.devices['resistor']} w=2.85 l=34.135\n"
                        "v1 a 0 dc 0.1\n"
                        ".control\nop\nprint -0.1/i(v1)\nquit\n.endc\n.end\n")
        (folder / ".spiceinit").write_text("\n".join(kit.models["spiceinit"]) + "\n")
        output = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=120).stdout
        found = [line for line in output.splitlines() if "-0.1/i(v1)" in line and "=" in line]
        assert found, output[-500:]
        values[temp] = float(found[-1].split("=")[1])
    ratio = values[-40.0] / values[25.0]
    cold = crossings.coefficient_factor(kit, crossings.Crossing("cold", "tt", -40.0, "nom", "nom", coefficient=True))
    # the heads carry their own small coefficient in ngspice, so the whole segment moves a little less
    assert ratio == pytest.approx(cold, rel=0.02)
    assert ratio > 1.1


# FIGURES
def test_release_just_past_the_limit_misses(kit):
    assert release_line(kit, startup_results(5.001))["margin"] < 0
    assert release_line(kit, startup_results(4.999))["margin"] > 0


def test_infinite_release_is_no_figure(kit):
    line = release_line(kit, startup_results(math.inf))
    assert line["error"] == "release_us = inf" and "margin" not in line


def test_margin_takes_the_nearer_bound():
    assert crossings.margin(4.9, -5.0, 5.0) == pytest.approx(0.1)
    assert crossings.margin(-4.9, -5.0, 5.0) == pytest.approx(0.1)
    assert crossings.margin(-5.2, -5.0, 5.0) == pytest.approx(-0.2)


@pytest.mark.parametrize("values, worst", [([0.1, 0.2, 0.3, 1.4], "upper"), ([-0.1, -0.2, -0.3, -1.4], "lower")])
def test_offset_worst_end_in_both_orders(values, worst):
    figures = crossings.offset_figures(values)
    assert figures["worst"] == figures[worst]
    assert figures["lower"] < figures["mean"] < figures["upper"]


def test_offset_needs_two_samples():
    with pytest.raises(StudyError, match="at least two"):
        crossings.offset_figures([0.5])


def test_missing_run_gives_no_figure(kit):
    line = release_line(kit, [])
    assert "not run" in line["error"]


def test_failed_run_gives_no_figure(kit):
    line = release_line(kit, [{"job": "ss_cold_tc/startup", "cpu_s": 1.0, "time_points": 0, "error": "exit 1"}])
    assert "exit 1" in line["error"]


def test_repeated_run_fails(kit):
    with pytest.raises(StudyError, match="twice"):
        crossings.summarise(kit, startup_results(4.0) * 2, ["ss_cold_tc"], ("startup",))


def test_run_without_its_figure_fails(kit):
    with pytest.raises(StudyError, match="gave no release_us"):
        release_line(kit, [result("ss_cold_tc/startup", other=1.0)])


@pytest.mark.parametrize("output, message", [
    ("release_us = 4.2\nrelease us 4.2\n", "unread bench line"),
    ("release_us = four\n", "not a number"),
    ("release_us = nan\n", "not a number"),
    ("* note only\n", "no figure"),
    ("", "no figure"),
])
def test_garbled_bench_output_fails(output, message):
    with pytest.raises(StudyError, match=message):
        crossings.parse(output, "ss_cold_tc/startup")


def test_bench_output_with_notes():
    figures = crossings.parse("* high current, from power-down: 4.2 us\nrelease_us = 4.2000\n", "label")
    assert figures == {"release_us": 4.2}


def test_limits_without_a_row_fail(kit, cases, monkeypatch):
    monkeypatch.setattr(type(kit), "limits_path", property(lambda self: cases / "limits_without_inl.toml"))
    with pytest.raises(StudyError, match="no inl row"):
        crossings.limits(kit)


def test_report_names_every_miss(kit, tmp_path):
    results = tmp_path / "results.json"
    results.write_text(json.dumps({"netlist": "n.spice", "crossings": ["ss_cold_tc"], "benches": ["startup"],
                                   "results": startup_results(5.3)}))
    text, missed = crossings.report(kit, results)
    assert "| ss_cold_tc | 5.3 | 5 | -0.3 |" in text
    assert [(line["crossing"], line["row"]) for line in missed] == [("ss_cold_tc", "release")]


# EXIT STATUS OF THE STUDY
def run_report(tmp_path, results):
    folder = tmp_path / "study"
    folder.mkdir()
    (folder / "results.json").write_text(json.dumps({"netlist": "n.spice", "crossings": ["ss_cold_tc"],
                                                     "benches": ["startup"], "results": results}))
    from cti import cli
    return cli.main(["crossings", "--out", str(folder), "--report"])


def test_exit_status_of_a_met_row(tmp_path):
    assert run_report(tmp_path, startup_results(4.9)) == 0


def test_exit_status_of_a_missed_row(tmp_path):
    assert run_report(tmp_path, startup_results(5.1)) == crossings.MISSED


@pytest.mark.parametrize("results", [startup_results(math.inf), [],
                                     [{"job": "ss_cold_tc/startup", "cpu_s": 1.0, "time_points": 0,
                                       "error": "exit 1"}]])
def test_exit_status_without_a_figure(tmp_path, results):
    assert run_report(tmp_path, results) == 1


def test_exit_status_of_garbled_results(tmp_path):
    folder = tmp_path / "study"
    folder.mkdir()
    (folder / "results.json").write_text("{ not json")
    from cti import cli
    assert cli.main(["crossings", "--out", str(folder), "--report"]) == 1
