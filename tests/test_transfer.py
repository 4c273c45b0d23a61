import numpy
import pytest

from cti import bench, transfer
from cti.bench import BenchError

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


def sampled(stop, out=(), eoc=(), idd=((0.0, 0.0),)):
    """Time and columns of a point file, OUT and EOC high between each (rise, fall)."""
    shapes = {"idd": list(idd) + [(stop, idd[-1][1])]}
    for name, highs in (("out", out), ("eoc", eoc)):
        points = [(0.0, 0.0)]
        for rise, fall in highs:
            points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
        shapes[name] = points + [(stop, 0.0)]
    time = sorted({t for points in shapes.values() for t, _ in points})
    columns = {name: [0.0] * len(time) for name in bench.COLUMNS}
    columns.update({name: numpy.interp(time, *zip(*points)).tolist() for name, points in shapes.items()})
    return bench.Wave(time, columns)


def write_point(path, wave):
    lines = ["time " + " ".join(bench.WAVES)]
    for k, time in enumerate(wave.time):
        lines.append(" ".join(f"{value:.15e}" for value in [time] + [wave[name][k] for name in bench.COLUMNS]))
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def record(root):
    return transfer.load_record(root / "build" / "sky130" / "cti_converter.design.json")


# SENSE CURRENTS
def test_currents_span_the_record_range(record):
    values = transfer.currents(record)
    assert len(values) == 11
    assert values[0] == pytest.approx(1.25e-6, rel=1e-12)
    assert values[-1] == pytest.approx(5e-6, rel=1e-12)
    assert numpy.diff(values) == pytest.approx([0.375e-6] * 10, rel=1e-9)


# ONE POINT
GOOD_OUT = [(1.0e-6, 1.6e-6), (2.5e-6, 3.2e-6)]
GOOD_EOC = [(1.8e-6, 2.0e-6), (3.4e-6, 3.6e-6)]


def test_point_width_of_the_second_conversion():
    width, found = transfer.point_width(sampled(4e-6, GOOD_OUT, GOOD_EOC), VDD, SENSE)
    assert width == pytest.approx(0.7e-6, rel=1e-9)
    assert [item["eoc"] for item in found] == pytest.approx([1.8e-6, 3.4e-6])


@pytest.mark.parametrize("out, eoc", [
    (GOOD_OUT[:1], GOOD_EOC),
    ([(0.4e-6, 0.6e-6)] + GOOD_OUT, GOOD_EOC),
    ([(0.9e-6, 0.9003e-6)] + GOOD_OUT, GOOD_EOC),
    (GOOD_OUT[1:], GOOD_EOC),
    (GOOD_OUT, GOOD_EOC[:1]),
], ids=["second_empty", "first_two", "first_runt", "first_eoc_only", "one_eoc"])
def test_point_width_refuses_bad_conversions(out, eoc):
    with pytest.raises(BenchError):
        transfer.point_width(sampled(4e-6, out, eoc), VDD, SENSE)


# ANALYSIS OF A RUN FOLDER
def width_at(current):
    return GAIN * (current - 1e-6) + (BEND if abs(current - SENSE) < 1e-12 else 0.0)


def point_wave(current):
    # the second EOC rises 1 us after OUT falls, and VDD draws 8 uA rising to 12 uA over the period
    width = width_at(current)
    second_eoc = 4.0e-6 + width
    stop = second_eoc + 0.5e-6
    return sampled(stop, out=[(0.2e-6, 0.2e-6 + width), (3.0e-6, 3.0e-6 + width)],
                   eoc=[(2.0e-6, 2.2e-6), (second_eoc, second_eoc + 0.2e-6)],
                   idd=[(0.0, -30e-6), (2.0e-6, -8e-6), (second_eoc, -12e-6), (stop, -30e-6)])


@pytest.fixture
def run_folder(tmp_path):
    def write(values):
        for k, current in enumerate(values):
            write_point(tmp_path / f"point{k}.dat", point_wave(current))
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
    # EOC rises at 2 us and 4 us + 1.64 us at 5 uA
    assert figures["rate_ksps"] == pytest.approx(1e-3 / 3.64e-6, rel=1e-9)
    assert figures["idd_active_ua"] == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("output", [
    OUTPUT.replace("measured unit_capacitance_f 7.875E-13\n", ""),
    OUTPUT + "measured r2_ohm -125000\n",
    OUTPUT.replace("-125000", "-12x5000"),
    OUTPUT.replace("-125000", "nan"),
], ids=["missing", "twice", "garbled", "nan"])
def test_analyse_refuses_bad_output(run_folder, output):
    values = transfer.currents(RECORD)
    with pytest.raises(BenchError):
        transfer.analyse(RECORD, "tt", VDD, run_folder(values), output, WIRING)


def test_analyse_refuses_measured_line_without_value(run_folder):
    values = transfer.currents(RECORD)
    with pytest.raises(BenchError):
        transfer.analyse(RECORD, "tt", VDD, run_folder(values), OUTPUT.replace("-125000", ""), WIRING)


def test_analyse_refuses_missing_point_file(run_folder):
    values = transfer.currents(RECORD)
    folder = run_folder(values)
    (folder / "point3.dat").unlink()
    with pytest.raises(BenchError):
        transfer.analyse(RECORD, "tt", VDD, folder, OUTPUT, WIRING)


# NGSPICE
def test_ngspice_dt_against_thresholds_over_slope(kit, root, record, tmp_path):
    netlist = root / "build" / "sky130" / "cti_converter.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make first"
    header = tmp_path / "corner.spice"
    header.write_text("\n".join(kit.model_lines(kit.corner("tt")) + [".temp 27", ""]))
    transfer.run(transfer.decks(kit, record, "tt", VDD, header, netlist, tmp_path, points=[SENSE]), 60, bench.spice_init(kit))
    wave = bench.read_wave(tmp_path / "point0.dat")
    width, found = transfer.point_width(wave, VDD, SENSE)
    pulse = found[1]["pulses"][0]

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
    window = (time > found[0]["eoc"]) & (time < pulse.end)
    ramp = numpy.array(wave["ramp"])[window]
    top_time = time[window][numpy.argmax(ramp)]
    top, bottom = ramp.max(), at("ramp", pulse.end)
    levels = [top - 0.25 * (top - bottom), top - 0.75 * (top - bottom)]
    times = [[t for t in bench.crossings(wave.time, wave["ramp"], level, False) if top_time < t < pulse.end][0]
             for level in levels]
    slope = (levels[0] - levels[1]) / (times[1] - times[0])

    assert width == pytest.approx(thresholds / slope, rel=0.15)
