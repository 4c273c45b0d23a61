import numpy
import pytest

from cti.benches import common, powerup
from cti.benches.common import BenchError, Pulse

VDD = 1.8
EDGE = 0.1e-9
WINDOW = 7.5e-9
SETTLED = 105e-9
SLOPE = 1e-6 / 3.2e-12          # V/s, Ir/C
SLEW = VDD / 100e-6             # V/s, the 100 us ramp
RECORD = {"spec": {"reference_current_a": 1e-6, "supply_v": VDD},
          "capacitor": {"corners_f": {"tt": 3.2e-12}}, "ramp_capacitance_f": 3.2e-12}


def conversion(start, end, *pulses):
    return {"start": start, "eoc": end, "pulses": [Pulse(a, a + width) for a, width in pulses], "eoc_width": 0.6e-6}


def settled_run(first_pulses, later=(SETTLED, SETTLED)):
    """One conversion on the rising supply, then the first on a settled supply and the later ones."""
    found = [conversion(0.0, 99.5e-6, (99.4e-6, SETTLED))]
    found.append(conversion(99.5e-6, 101.5e-6, *first_pulses))
    for k, width in enumerate(later):
        start = 101.5e-6 + 1.5e-6 * k
        found.append(conversion(start, start + 1.5e-6, (start + 1.2e-6, width)))
    return found, [98.8e-6, 100.9e-6, 102.4e-6, 103.9e-6]


# FIRST CONVERSION ON A SETTLED SUPPLY
@pytest.mark.parametrize("error", [0.0, 7.4e-9, -7.4e-9])
def test_settled_passes_within_window(error):
    found, starts = settled_run([(101.2e-6, SETTLED + error)])
    first, settled, _ = powerup.judge_settled(found, starts, 100e-6, WINDOW, "case")
    assert first == pytest.approx(SETTLED + error)
    assert settled == pytest.approx(SETTLED)


@pytest.mark.parametrize("error", [7.6e-9, -7.6e-9])
def test_settled_refuses_just_past_window(error):
    found, starts = settled_run([(101.2e-6, SETTLED + error)])
    with pytest.raises(BenchError, match="apart"):
        powerup.judge_settled(found, starts, 100e-6, WINDOW, "case")


@pytest.mark.parametrize("pulses", [[], [(101.0e-6, 0.3e-9), (101.2e-6, SETTLED)],
                                    [(101.0e-6, 0.2e-6), (101.3e-6, SETTLED)]],
                         ids=["eoc_only", "runt", "wrong_then_right"])
def test_settled_refuses_other_than_one_pulse(pulses):
    found, starts = settled_run(pulses)
    with pytest.raises(BenchError, match="OUT pulses"):
        powerup.judge_settled(found, starts, 100e-6, WINDOW, "case")


def test_settled_refuses_wrong_first_conversion_followed_by_right_ones():
    found, starts = settled_run([(101.2e-6, 0.2e-6)])
    with pytest.raises(BenchError, match="apart"):
        powerup.judge_settled(found, starts, 100e-6, WINDOW, "case")


def test_settled_refuses_run_without_pulse():
    found, starts = settled_run([])
    for item in found:
        item["pulses"] = []
    with pytest.raises(BenchError):
        powerup.judge_settled(found, starts, 100e-6, WINDOW, "case")


def test_settled_refuses_without_conversion_after_supply_settles():
    found, starts = settled_run([(101.2e-6, SETTLED)])
    with pytest.raises(BenchError, match="no conversion starts"):
        powerup.judge_settled(found, [time for time in starts if time < 100e-6], 100e-6, WINDOW, "case")


def test_settled_refuses_when_conversions_stop():
    found, starts = settled_run([(101.2e-6, SETTLED)], later=(SETTLED,))
    with pytest.raises(BenchError, match="EOC after VDD settles"):
        powerup.judge_settled(found, starts, 100e-6, WINDOW, "case")


# CONVERSIONS ON THE RISING SUPPLY
def rising(width, count=1):
    earlier = [conversion(90e-6 + k * 1.5e-6, 91e-6 + k * 1.5e-6, (90.5e-6 + k * 1.5e-6, width))
               for k in range(count)]
    return earlier + [conversion(98e-6, 101.5e-6, (101.2e-6, SETTLED))]


def shortest():
    return SETTLED * SLOPE / (SLOPE + SLEW)


@pytest.mark.parametrize("width", [shortest() - WINDOW + 0.1e-9, SETTLED * (1 + powerup.RISING_EXCESS) - 0.1e-9])
def test_rising_passes_inside_band(width):
    found = rising(width)
    assert powerup.judge_rising(found, found[-1], SETTLED, WINDOW, SLOPE, SLEW, "case") == [pytest.approx(width)]


@pytest.mark.parametrize("width", [shortest() - WINDOW - 0.1e-9, SETTLED * (1 + powerup.RISING_EXCESS) + 0.1e-9,
                                   13.5e-6])
def test_rising_refuses_past_band(width):
    found = rising(width)
    with pytest.raises(BenchError, match="rising"):
        powerup.judge_rising(found, found[-1], SETTLED, WINDOW, SLOPE, SLEW, "case")


def test_rising_refuses_eoc_without_pulse():
    found = rising(SETTLED, count=2)
    found[0]["pulses"] = []
    with pytest.raises(BenchError, match="0 OUT pulses"):
        powerup.judge_rising(found, found[-1], SETTLED, WINDOW, SLOPE, SLEW, "case")


# WAVEFORM FILES
def shape(stop, highs, level=VDD):
    points = [(0.0, 0.0)]
    for rise, fall in highs:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, level), (fall - EDGE / 2, level), (fall + EDGE / 2, 0.0)]
    return points + [(stop, 0.0)]


def write_wave(path, names, stop, extra_times=(), **signals):
    """A wrdata file with the given logic signals high between each (rise, fall), other columns at zero."""
    shapes = {name: shape(stop, highs) for name, highs in signals.items() if name != "vdd"}
    times = sorted({t for points in shapes.values() for t, _ in points} | set(extra_times) | {0.0, stop})
    columns = {name: numpy.interp(times, *zip(*points)) for name, points in shapes.items()}
    if "vdd" in names:
        supply = numpy.interp(times, *zip(*signals["vdd"]))
        columns = {name: values * supply / VDD for name, values in columns.items()}
        columns["vdd"] = supply
    rows = ["time " + " ".join(names)]
    for k, time in enumerate(times):
        rows.append(" ".join(f"{value:.9e}" for value in [time] + [columns[name][k] if name in columns else 0.0
                                                                    for name in names]))
    path.write_text("\n".join(rows) + "\n")
    return path


def ramp_case():
    return powerup.Ramp(100e-6, 1.25e-6, "c1", (1, 0, 0, 0))


def ramp_file(tmp_path, first_width, early=()):
    """Conversions every 1.5 us from 95 us, reset before each, on a supply that settles at 100 us."""
    case = ramp_case()
    starts = [95e-6 + 1.5e-6 * k for k in range(7)]
    widths = [SETTLED * SLOPE / (SLOPE + SLEW)] * 4 + [first_width] + [SETTLED] * 2
    out = list(early) + [(start + 0.6e-6, start + 0.6e-6 + width) for start, width in zip(starts, widths)]
    eoc = [(start + 0.6e-6 + width + 1e-9, start + 1.4e-6) for start, width in zip(starts, widths)]
    reset = [(start - 0.7e-6, start) for start in starts]
    folder = tmp_path / case.name
    folder.mkdir()
    write_wave(folder / f"{case.name}.dat", powerup.RAMP_COLUMNS, 106e-6, extra_times=[100e-6],
               vdd=[(0.0, 0.0), (100e-6, VDD), (106e-6, VDD)], out=out, eoc=eoc, reset=reset)
    return case


def test_ramp_file_passes_and_reports(tmp_path):
    case = ramp_file(tmp_path, SETTLED + 1e-9)
    line = powerup.analyse_ramp(RECORD, "tt", VDD, tmp_path, case, WINDOW)
    assert "first dt after VDD settles 106.00 ns" in line
    assert "4 conversions on the rising supply" in line


def test_ramp_file_refuses_false_pulse_while_waking(tmp_path):
    case = ramp_file(tmp_path, SETTLED, early=[(30e-6, 43.5e-6)])
    with pytest.raises(BenchError, match="rising"):
        powerup.analyse_ramp(RECORD, "tt", VDD, tmp_path, case, WINDOW)


def test_ramp_file_ignores_logic_below_floor(tmp_path):
    case = ramp_file(tmp_path, SETTLED, early=[(10e-6, 20e-6)])
    powerup.analyse_ramp(RECORD, "tt", VDD, tmp_path, case, WINDOW)


def test_ramp_file_refuses_wrong_first(tmp_path):
    case = ramp_file(tmp_path, SETTLED + 8e-9)
    with pytest.raises(BenchError, match="apart"):
        powerup.analyse_ramp(RECORD, "tt", VDD, tmp_path, case, WINDOW)


def test_ramp_file_missing_or_garbled(tmp_path, cases):
    with pytest.raises(BenchError, match="wrote no"):
        powerup.read_ramp(tmp_path / "missing.dat", VDD)
    with pytest.raises(BenchError):
        powerup.read_ramp(cases / "powerup_garbled.dat", VDD)


# NETLIST COPY
def test_bench_copy_moves_gates_and_holds_state(cases):
    text = powerup.bench_copy((cases / "powerup_converter.spice").read_text(), "c1", (1, 0, 1, 1), 40e-6)
    lines = text.splitlines()
    assert "XMC1IA_0 D1A RAMPR_SKEW C1TAIL C1TAIL sky130_fd_pr__nfet_01v8 w=6.74 l=2" in lines
    assert "XMC2IA_0 D2A RAMP C2TAIL C2TAIL sky130_fd_pr__nfet_01v8 w=6.74 l=2" in lines
    assert "VSKEW RAMPR_SKEW RAMPR dc 0.004" in lines
    for switch in ["SHOLDT1 T1 VDD", "SHOLDT1B T1B VSS", "SHOLDT2 T2 VSS", "SHOLDT2B T2B VDD",
                   "SHOLDRESET RESET VDD", "SHOLDRESETB RESETB VSS", "SHOLDTM TM VDD"]:
        assert any(line.startswith(switch + " HOLD 0") for line in lines)
    assert lines.index(".ends cti_converter") > lines.index("VSKEW RAMPR_SKEW RAMPR dc 0.004")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".subckt cti_converter", ".subckt other"), "no single subcircuit"),
    (lambda text: text.replace("XMC2IA_0", "XMC2IX_0"), "no input device"),
    (lambda text: text.replace("XMC1IA_1 D1A RAMPR", "XMC1IA_1 D1A RAMP"), "not RAMPR"),
    (lambda text: text.replace("RESETB", "RSTB"), "no net RESETB"),
    (lambda text: text.replace(".ends cti_converter", ""), "no .ends"),
])
def test_bench_copy_refuses(cases, change, message):
    text = change((cases / "powerup_converter.spice").read_text())
    skew = "c2" if "XMC2IX" in text else "c1"
    with pytest.raises(BenchError, match=message):
        powerup.bench_copy(text, skew, (1, 0, 1, 1), 40e-6)


def test_power_up_states_cover_each_state_once():
    states = powerup.power_up_states()
    assert len(states) == len(set(states)) == 12
    assert (1, 0, 0, 0) in states and (0, 0, 1, 1) in states and (0, 0, 0, 1) not in states


# IR OUTAGE
PERIOD = 1.5e-6
TIMES = {"pd_high": 4.4e-6, "pd_low": 9.4e-6, "pd_open": 4.9e-6, "pd_close": 5.9e-6}


def outage_file(tmp_path, widths):
    """Three conversions before PD, then the given widths every PERIOD from 0.6 us after PD falls."""
    rises = [0.4e-6 + PERIOD * k for k in range(3)] + [TIMES["pd_low"] + 0.6e-6 + PERIOD * k for k in range(len(widths))]
    widths = [SETTLED] * 3 + list(widths)
    out = [(rise, rise + width) for rise, width in zip(rises, widths)]
    eoc = [(rise + width + 1e-9, rise + width + 0.6e-6) for rise, width in zip(rises, widths)]
    (tmp_path / "outage").mkdir()
    write_wave(tmp_path / "outage" / "outage.dat", powerup.OUTAGE_COLUMNS, rises[-1] + 1.4e-6, out=out, eoc=eoc)
    pulse_open = rises[7] + 20e-9
    reset_open = eoc[11][0] + 20e-9
    return "\n".join([f"measured pulse_open {pulse_open:.6e}", f"measured pulse_close {pulse_open + 1e-6:.6e}",
                      f"measured reset_open {reset_open:.6e}", f"measured reset_close {reset_open + 1e-6:.6e}"])


def test_outage_prints_each_event(tmp_path):
    widths = [SETTLED] * 4 + [SETTLED, 328e-9, 120e-9, SETTLED] + [SETTLED, 390e-9, 122e-9, SETTLED, SETTLED]
    lines = powerup.analyse_outage(outage_file(tmp_path, widths), tmp_path, VDD, TIMES, WINDOW, 1.25e-6)
    assert len(lines) == 3
    assert lines[0].endswith("0 wrong readings")
    assert "+223.0 ns, +15.0 ns" in lines[1] and lines[1].endswith("2 wrong readings")
    assert "+285.0 ns, +17.0 ns" in lines[2]


@pytest.mark.parametrize("index", [0, 8, 12], ids=["first_after_pd", "after_pulse", "after_reset"])
def test_outage_refuses(tmp_path, index):
    widths = [SETTLED] * 13
    if index == 0:
        widths[0] = SETTLED + 7.6e-9
    else:
        widths[index] = SETTLED + 20e-9
    with pytest.raises(BenchError, match="first conversion after release" if index == 0 else "not back within"):
        powerup.analyse_outage(outage_file(tmp_path, widths), tmp_path, VDD, TIMES, WINDOW, 1.25e-6)


def test_outage_refuses_garbled_output(tmp_path, cases):
    outage_file(tmp_path, [SETTLED] * 13)
    output = (cases / "powerup_outage_garbled.out").read_text()
    with pytest.raises(BenchError, match="pulse_close"):
        powerup.analyse_outage(output, tmp_path, VDD, TIMES, WINDOW, 1.25e-6)


def test_outage_refuses_missing_wave(tmp_path):
    with pytest.raises(BenchError, match="wrote no"):
        powerup.analyse_outage("", tmp_path, VDD, TIMES, WINDOW, 1.25e-6)
