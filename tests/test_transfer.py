import numpy
import pytest

from cti.benches import common, transfer
from cti.benches.common import BenchError

VDD = 1.8
EDGE = 0.1e-9                   # s, logic edges centred on the given times
RECORD = {"spec": {"reference_current_a": 1e-6, "sense_current_min_a": 1.25e-6, "sense_current_max_a": 5e-6},
          "capacitor": {"units": 4}}
# 4 x 0.7875 pF + 50 fF of wiring = 3.2 pF, with 125 kOhm and 1 uA G4 = 0.4 us/uA
OUTPUT = "Circuit: transfer\nmeasured unit_capacitance_f 7.875E-13\nmeasured r2_ohm -125000\n"
WIRING = 50e-15
GAIN = 0.41                     # s/A, 2.5 % above G4
BEND = 11e-9                    # s, on the middle point, so the least-squares slope stays GAIN
SENSE = 3.125e-6
NAMES = list(transfer.columns(True))
RESET_END = 20e-9               # s, where the held reset of a synthetic point ends


def sampled(stop, out=(), eoc=(), reset=((-1.0, RESET_END),), idd=((0.0, 0.0),), levels=None):
    """Time and columns of a point file, each logic signal high between each (rise, fall), a negative rise
    meaning high from the start; every other column is held at its level in levels, or at 0 V."""
    shapes = {"idd": list(idd) + [(stop, idd[-1][1])]}
    for name, highs in (("out", out), ("eoc", eoc), ("reset", reset)):
        points = [(0.0, VDD if highs and highs[0][0] < 0 else 0.0)]
        for rise, fall in highs:
            if rise >= 0:
                points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD)]
            points += [(fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
        shapes[name] = points + [(stop, 0.0)]
    time = sorted({t for points in shapes.values() for t, _ in points})
    columns = {name: [(levels or {}).get(name, 0.0)] * len(time) for name in NAMES}
    columns.update({name: numpy.interp(time, *zip(*points)).tolist() for name, points in shapes.items()})
    return common.Wave(time, columns)


def write_point(folder, k, wave, stops):
    lines = ["time " + " ".join(transfer.columns(True).values())]
    for n, time in enumerate(wave.time):
        lines.append(" ".join(f"{value:.15e}" for value in [time] + [wave[name][n] for name in NAMES]))
    (folder / f"point{k}.dat").write_text("\n".join(lines) + "\n")
    (folder / f"point{k}.out").write_text(ngspice_output(f"point{k}", stops))


def ngspice_output(label, stops):
    lines = [f"Circuit: * cti_converter transfer {label}"]
    for number in range(1, stops + 1):
        lines += [f"{number} : condition met: stop  when v(eoc) > 1.26", "doAnalyses: pause requested", "",
                  "simulation interrupted"]
    return "\n".join(lines + [f"run {label} done", "ngspice-45 done", ""])


@pytest.fixture(scope="module")
def record(root):
    return common.load_record(root / "build" / "sky130" / "cti_converter.design.json")


# SENSE CURRENTS
def test_currents_span_the_record_range(record):
    values = transfer.currents(record)
    assert len(values) == 11
    assert values[0] == pytest.approx(1.25e-6, rel=1e-12)
    assert values[-1] == pytest.approx(5e-6, rel=1e-12)
    assert numpy.diff(values) == pytest.approx([0.375e-6] * 10, rel=1e-9)


# START STATE
GOOD_OUT = [(0.5e-6, 1.2e-6)]
GOOD_EOC = [(1.3e-6, 1.35e-6)]


@pytest.mark.parametrize("levels, message", [
    ({"t2": VDD}, "t2 at 1.800"),
    ({"first": VDD}, "first at 1.800"),
    ({"k1": VDD}, "k1 at 1.800"),
    ({"pdl": VDD}, "pdl up to 1.800"),
    ({"nrdy": 0.19}, "nrdy up to 0.190"),
], ids=["latch_set", "first_set", "comparator_tripped", "power_down", "not_ready_just_past"])
def test_wrong_start_state(levels, message):
    with pytest.raises(BenchError, match=message):
        transfer.start_state(sampled(1.35e-6, GOOD_OUT, GOOD_EOC, levels=levels), VDD, True)


def test_start_state_just_inside_the_margin():
    transfer.start_state(sampled(1.35e-6, GOOD_OUT, GOOD_EOC, levels={"nrdy": 0.17, "pdl": 0.17}), VDD, True)


def test_start_state_outside_the_reset():
    with pytest.raises(BenchError, match="reset at 0.000"):
        transfer.start_state(sampled(1.35e-6, GOOD_OUT, GOOD_EOC, reset=()), VDD, True)


# WHOLE PERIOD
PERIOD_OUT = [(0.5e-6, 1.2e-6), (2.2e-6, 2.9e-6)]
PERIOD_EOC = [(1.3e-6, 1.35e-6), (3.0e-6, 3.05e-6)]
PERIOD_RESET = [(-1.0, RESET_END), (1.31e-6, 2.0e-6)]


def test_whole_period_by_hand():
    wave = sampled(3.05e-6, PERIOD_OUT, PERIOD_EOC, PERIOD_RESET,
                   idd=[(0.0, -30e-6), (1.3e-6, -8e-6), (3.0e-6, -12e-6)])
    found = transfer.whole_period(wave, VDD, "point10")
    assert found["width"] == pytest.approx(0.7e-6, rel=1e-9)
    assert found["rate"] == pytest.approx(1.0 / 1.7e-6, rel=1e-9)
    assert found["current"] == pytest.approx(10e-6, rel=1e-9)


def test_whole_period_takes_the_second_conversion():
    out = [(0.5e-6, 1.1e-6), (2.2e-6, 2.9e-6)]
    assert transfer.whole_period(sampled(3.05e-6, out, PERIOD_EOC, PERIOD_RESET), VDD, "point3")["width"] == \
        pytest.approx(0.7e-6, rel=1e-9)


@pytest.mark.parametrize("out, eoc, reset, message", [
    (PERIOD_OUT, PERIOD_EOC[:1], PERIOD_RESET, "1 EOC"),
    (PERIOD_OUT[:1], PERIOD_EOC, PERIOD_RESET, "1 OUT pulses"),
    (PERIOD_OUT[1:], PERIOD_EOC, PERIOD_RESET, "1 OUT pulses"),
    (PERIOD_OUT[:1] + [(2.1e-6, 2.1003e-6)] + PERIOD_OUT[1:], PERIOD_EOC, PERIOD_RESET, "3 OUT pulses"),
    (PERIOD_OUT, PERIOD_EOC[:1] + [(2.05e-6, 2.08e-6)] + PERIOD_EOC[1:], PERIOD_RESET, "3 EOC"),
    (PERIOD_OUT, PERIOD_EOC, PERIOD_RESET[:1], "ended 1 times"),
    (PERIOD_OUT, PERIOD_EOC, [(-1.0, RESET_END), (3.01e-6, 3.04e-6)], "between the two EOC"),
], ids=["one_eoc", "second_empty", "first_empty", "runt_before_second", "three_eoc", "no_reset", "late_reset"])
def test_whole_period_refuses_bad_runs(out, eoc, reset, message):
    with pytest.raises(BenchError, match=message):
        transfer.whole_period(sampled(3.05e-6, out, eoc, reset), VDD, "point10")


# ANALYSIS OF A RUN FOLDER
def width_at(current):
    return GAIN * (current - 1e-6) + (BEND if abs(current - SENSE) < 1e-12 else 0.0)


def point_wave(current):
    # two conversions of the same width, OUT from 0.2 us and EOC 0.1 us after OUT falls, the second EOC
    # 3.64 us after the first; VDD draws 8 uA rising to 12 uA over the period
    width = width_at(current)
    first_eoc = 0.3e-6 + width
    second_eoc = first_eoc + 3.64e-6
    return sampled(second_eoc + 0.05e-6, [(0.2e-6, 0.2e-6 + width), (second_eoc - 0.1e-6 - width, second_eoc - 0.1e-6)],
                   [(first_eoc, first_eoc + 0.05e-6), (second_eoc, second_eoc + 0.05e-6)],
                   [(-1.0, RESET_END), (first_eoc + 0.01e-6, first_eoc + 1e-6)],
                   idd=[(0.0, -30e-6), (first_eoc, -8e-6), (second_eoc, -12e-6)])


@pytest.fixture
def run_folder(tmp_path):
    def write(values):
        for k, current in enumerate(values):
            write_point(tmp_path, k, point_wave(current), transfer.PERIOD_STOPS)
        return tmp_path
    return write


@pytest.mark.parametrize("reverse", [False, True])
def test_analyse_by_hand(run_folder, reverse):
    values = transfer.currents(RECORD)
    values = values[::-1] if reverse else values
    figures = transfer.analyse(RECORD, "tt", VDD, run_folder(values), OUTPUT, WIRING, points=values)
    assert figures["g4_us_per_ua"] == pytest.approx(0.4, rel=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(2.5, rel=1e-6)
    # residual 10/11 of the bend over dt(5 uA) - dt(1.25 uA) = 0.41 x 3.75 us
    assert figures["inl_pct_fs"] == pytest.approx(100 * 10e-9 / 1.5375e-6, rel=1e-6)
    assert figures["rate_ksps"] == pytest.approx(1e-3 / 3.64e-6, rel=1e-9)
    assert figures["idd_active_ua"] == pytest.approx(10.0, rel=1e-9)
    assert figures["dt_max_ns"] == pytest.approx(1640.0, rel=1e-9)


@pytest.mark.parametrize("output", [
    OUTPUT.replace("measured unit_capacitance_f 7.875E-13\n", ""),
    OUTPUT + "measured r2_ohm -125000\n",
    OUTPUT.replace("-125000", "-12x5000"),
    OUTPUT.replace("-125000", "nan"),
    OUTPUT.replace("-125000", ""),
], ids=["missing", "twice", "garbled", "nan", "no_value"])
def test_analyse_refuses_bad_output(run_folder, output):
    values = transfer.currents(RECORD)
    with pytest.raises(BenchError):
        transfer.analyse(RECORD, "tt", VDD, run_folder(values), output, WIRING)


@pytest.mark.parametrize("name, text, message", [
    ("point3.dat", None, "wrote no point3.dat"),
    ("point3.out", None, "no point3.out"),
    ("point3.dat", "time v(out)\n0 x\n", "vectors"),
    ("point3.out", ngspice_output("point3", 0), "stopped 0 times"),
    ("point3.out", ngspice_output("point2", 1), "finished runs"),
    ("point10.out", ngspice_output("point10", 1), "stopped 1 times"),
], ids=["missing_wave", "missing_output", "garbled_wave", "no_stop", "wrong_run", "period_cut_short"])
def test_analyse_refuses_a_bad_point(run_folder, name, text, message):
    values = transfer.currents(RECORD)
    folder = run_folder(values)
    if text is None:
        (folder / name).unlink()
    else:
        (folder / name).write_text(text)
    with pytest.raises(BenchError, match=message):
        transfer.analyse(RECORD, "tt", VDD, folder, OUTPUT, WIRING)


# NGSPICE
def test_ngspice_dt_against_thresholds_over_slope(kit, root, record, tmp_path):
    netlist = root / "build" / "sky130" / "cti_converter.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make first"
    header = tmp_path / "corner.spice"
    header.write_text("\n".join(kit.model_lines(kit.corner("tt")) + [".temp 27", ""]))
    transfer.run(transfer.decks(kit, record, "tt", VDD, header, netlist, tmp_path, points=[SENSE]), 60,
                 common.spice_init(kit), VDD, record, [SENSE])
    widths, rate, _ = transfer.measure(tmp_path, VDD, [SENSE])
    wave, _ = transfer.read_point(tmp_path / "point0.dat")
    pulse = common.conversions(wave, VDD, after=RESET_END)[0]["pulses"][0]
    width = widths[0]
    assert rate > 0

    def at(name, time):
        return float(numpy.interp(time, wave.time, wave[name]))

    # OUT rises at the first trip and falls at the second
    assert at("rampr", pulse.start) < at("th1", pulse.start)
    assert at("ramp", pulse.start) > at("th2", pulse.start)
    assert at("ramp", pulse.end) < at("th2", pulse.end)

    # thresholds just before the first trip
    before = pulse.start - 0.05 * width
    thresholds = at("th1", before) - at("th2", before)
    assert thresholds > 0

    # ramp slope between a quarter and three quarters of its fall
    time = numpy.array(wave.time)
    window = time < pulse.end
    ramp = numpy.array(wave["ramp"])[window]
    top_time = time[window][numpy.argmax(ramp)]
    top, bottom = ramp.max(), at("ramp", pulse.end)
    levels = [top - 0.25 * (top - bottom), top - 0.75 * (top - bottom)]
    times = [[t for t in common.crossings(wave.time, wave["ramp"], level, False) if top_time < t < pulse.end][0]
             for level in levels]
    slope = (levels[0] - levels[1]) / (times[1] - times[0])

    assert width == pytest.approx(thresholds / slope, rel=0.15)
