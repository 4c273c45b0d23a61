"""Release bench of cti_converter: the first conversion after each fall of PD, at Is,min and Is,max."""

import math
from pathlib import Path

from . import common
from .common import BenchError

WINDOW = 0.005                  # of dt(Is,max) - dt(Is,min), around the settled width
SETTLED = 2                     # conversion after the first release that gives the settled width
PD_HOLD = 1.0e-6                # s of power-down before the second and third release
PD_RESISTANCE = 10e3            # ohm, with PD_CAPACITANCE a 10 ns edge on the bench's PD drive
PD_CAPACITANCE = 1e-12
RELEASES = ("from power-down", "after PD between t1 and t2", "after PD during the reset")
CONVERSIONS = 6                 # that the run may take at most, for its length
INFINITE = math.inf
PAD_CAPACITANCES = (2e-12, 5e-12)   # F on each input from pad, clamps and sensor wiring, 5 pF as in review case Q18
SWITCH_RESISTANCE = 5e3         # ohm, the closed mux switch between pad and pin
PAD_CONVERSIONS = 6             # after the release in a pad run
PAD_SETTLED = tuple(range(3, PAD_CONVERSIONS + 1))  # conversions whose mean width is the settled one behind a pad
PAD_KINDS = {f"pad{capacitance * 1e12:.0f}p": capacitance for capacitance in PAD_CAPACITANCES}
INPUTS = ("ideal",) + tuple(PAD_KINDS)  # current sources on the pins, or behind a pad and a switch

# The pad runs hold the first release alone, to keep CI inside its hour. Behind a pad that release, from a
# long power-down, gave the largest error at every corner, and the later ones run with ideal inputs only.
RELEASES_OF = {"ideal": RELEASES, **{kind: RELEASES[:1] for kind in PAD_KINDS}}
SETTLED_OF = {"ideal": (SETTLED,), **{kind: PAD_SETTLED for kind in PAD_KINDS}}

# The pad runs use the default gmin of ngspice. At 1e-10 S across every junction gmin sets the level of the
# nodes that float in power-down, which moved the first conversion behind the pads at the cold corners.
PAD_GMIN = 1e-12
PAD_OPTIONS = " ".join([field for field in common.OPTIONS.split() if not field.startswith("gmin=")]
                       + [f"gmin={PAD_GMIN:g}"])
OPTIONS_OF = {"ideal": common.OPTIONS, **{kind: PAD_OPTIONS for kind in PAD_KINDS}}


def describe(kind):
    """The kind of input in words, for the printed lines."""
    if kind == "ideal":
        return "ideal inputs"
    return f"{PAD_KINDS[kind] * 1e12:g} pF pads"


def pd_lines(vdd):
    """PD from a release edge plus a level that the control script sets, through an RC edge."""
    return [
        f"vpd pdset pdx {common.release_pulse(vdd)}",
        "vpdx pdx 0 dc 0",
        f"rpd pdset pdf {PD_RESISTANCE:g}",
        f"cpd pdf 0 {PD_CAPACITANCE:g}",
        "epd pd 0 pdf 0 1",
    ]


def stop_time(record, corner, current, releases=len(RELEASES), conversions=CONVERSIONS):
    """An upper bound on the run, reached only where a conversion never ends."""
    hold = record["budgets"]["first_hold"]["longest_s"] + common.HOLD_ALLOWANCE
    period = common.conversion_time(record, corner, current) + common.reset_time(record)
    return releases * (hold + PD_HOLD) + conversions * period


def control_lines(vdd, stop, wave_path, releases=len(RELEASES), conversions=SETTLED):
    """Stops on the run's own events: after the EOC of the given number of conversions PD is asserted right
    after t1 of the next one, released after PD_HOLD, asserted again at the EOC of the first conversion after
    that, and released once more. With one release the run ends after those conversions."""
    if releases not in (1, len(RELEASES)):
        raise BenchError(f"a release run holds 1 or {len(RELEASES)} releases, not {releases}")
    if conversions < 1:
        raise BenchError(f"a release run waits for one conversion or more, not {conversions}")
    half = common.LEVEL_FRACTION * vdd

    def wait(condition):
        return ["delete all", f"stop when {condition}", "resume"]

    def hold():
        return ["let next = time[length(time) - 1] + " + f"{PD_HOLD:g}"] + wait("time > $&next")

    lines = [f"stop when v(eoc) > {half:g}", f"tran {common.TRAN_STEP:.3g} {stop:.6g} 0 {common.TRAN_MAX_STEP:.3g}"]
    for _ in range(conversions - 1):
        lines += wait(f"v(eoc) < {half:g}") + wait(f"v(eoc) > {half:g}")
    if releases > 1:
        lines += wait(f"v(out) > {half:g}")
        lines += [f"alter vpdx dc = {vdd:g}"] + hold() + ["alter vpdx dc = 0"]
        lines += wait(f"v(eoc) > {half:g}")
        lines += [f"alter vpdx dc = {vdd:g}"] + hold() + ["alter vpdx dc = 0"]
        lines += wait(f"v(eoc) > {half:g}")
    lines += ["let next = time[length(time) - 1] + 50n"] + wait("time > $&next")
    lines += [f"wrdata {wave_path} {' '.join(common.WAVES)}"]
    return lines


def pad_lines(lines, capacitance):
    """Each input source into a pad node with the given capacitance, then SWITCH_RESISTANCE to the pin."""
    found = []
    for line in lines:
        fields = line.split()
        if fields and fields[0] in ("iir", "iis"):
            pin = fields[2]
            found += [" ".join([fields[0], fields[1], f"{pin}pad"] + fields[3:]),
                      f"c{pin}pad {pin}pad 0 {capacitance:g}",
                      f"r{pin}switch {pin}pad {pin} {SWITCH_RESISTANCE:g}"]
        else:
            found.append(line)
    if len(found) != len(lines) + 4:
        raise BenchError("the source lines hold no input sources iir and iis to put behind a pad")
    return found


def deck(record, corner, vdd, header, netlist, folder, name, current, inputs="ideal"):
    if inputs not in INPUTS:
        raise BenchError(f"no release run with inputs {inputs}, expected one of {', '.join(INPUTS)}")
    ir = record["spec"]["reference_current_a"]
    lines = [f"* cti_converter release at Is = {current * 1e6:.4g} uA, {describe(inputs)}, {corner}",
             f".include {header}", f".include {netlist}"]
    sources = [line for line in common.source_lines(vdd, ir, current, 0.0, clamps=False)
               if not line.startswith("vpd ")]
    lines += pad_lines(sources, PAD_KINDS[inputs]) if inputs in PAD_KINDS else sources
    lines += pd_lines(vdd)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"option {OPTIONS_OF[inputs]}", "op"]

    # run length: up to the last conversion that the settled width takes, and one more as a bound for pads
    releases = len(RELEASES_OF[inputs])
    waited = SETTLED_OF[inputs][-1]
    length = waited + 1 if inputs in PAD_KINDS else CONVERSIONS
    stop = stop_time(record, corner, current, releases, length)
    lines += control_lines(vdd, stop, f"{name}.dat", releases, waited)
    lines += [f"echo \"release {name} done\"", "quit", ".endc", ".end", ""]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def decks(record, corner, vdd, header, netlist, folder):
    """The runs at Is,min and Is,max for each kind of input, keyed by (inputs, "low" or "high")."""
    spec = record["spec"]
    currents = (("low", spec["sense_current_min_a"]), ("high", spec["sense_current_max_a"]))
    return {(inputs, name): deck(record, corner, vdd, header, netlist, folder, f"{name}_{inputs}", current, inputs)
            for inputs in INPUTS for name, current in currents}


# FIGURES
def releases(wave, vdd):
    """The times at which PD falls, and those at which it rises."""
    level = common.LEVEL_FRACTION * vdd
    return (common.crossings(wave.time, wave["pd"], level, False),
            common.crossings(wave.time, wave["pd"], level, True))


def first_conversions(wave, vdd):
    """For each fall of PD, the first conversion after it: its EOC (None if PD rose or the run ended first)
    and the OUT pulses before that EOC."""
    level = common.LEVEL_FRACTION * vdd
    falls, rises = releases(wave, vdd)
    ends = common.crossings(wave.time, wave["eoc"], level, True)
    outs = common.pulses(wave.time, wave["out"], level)
    found = []
    for fall in falls:
        later_rises = [rise for rise in rises if rise > fall]
        limit = later_rises[0] if later_rises else wave.time[-1]
        eoc = next((end for end in ends if fall < end <= limit), None)
        last = eoc if eoc is not None else limit
        found.append({"release": fall, "eoc": eoc, "pulses": [p for p in outs if fall < p.start <= last]})
    return found


def settled_width(wave, vdd, numbers=(SETTLED,)):
    """Mean width of the numbered conversions after the first release, or None where one of them is missing or
    carries no single pulse."""
    falls, _ = releases(wave, vdd)
    if not falls or not numbers:
        return None
    found = common.conversions(wave, vdd, after=falls[0])
    widths = []
    for number in numbers:
        if len(found) < number or len(found[number - 1]["pulses"]) != 1:
            return None
        widths.append(found[number - 1]["pulses"][0].width)
    return sum(widths) / len(widths)


def release_time(conversion, settled, window):
    """Time from the fall of PD to the EOC of the first conversion, or INFINITE where that conversion does not
    carry exactly one OUT pulse within window of the settled width."""
    if conversion["eoc"] is None or settled is None or len(conversion["pulses"]) != 1:
        return INFINITE
    if abs(conversion["pulses"][0].width - settled) > window:
        return INFINITE
    return conversion["eoc"] - conversion["release"]


def figures(waves, vdd, releases=RELEASES, settled_conversions=(SETTLED,)):
    """release_us, the largest over both currents and every release, and the parts it came from.

    waves maps "low" and "high" to the runs at Is,min and Is,max. The settled width is the mean of the
    conversions after the first release that settled_conversions numbers.
    """
    if set(waves) != {"low", "high"}:
        raise BenchError("the release figure needs the runs at Is,min and Is,max")
    settled = {name: settled_width(wave, vdd, settled_conversions) for name, wave in waves.items()}
    window = None
    if None not in settled.values():
        window = WINDOW * (settled["high"] - settled["low"])
        if window <= 0:
            raise BenchError("the settled width at Is,max is not above that at Is,min")
    times = {}
    for name, wave in waves.items():
        found = first_conversions(wave, vdd)
        if len(found) > len(releases):
            raise BenchError(f"{len(found)} releases in the run at {name} current, expected {len(releases)}")
        for number, label in enumerate(releases):
            if number < len(found) and window is not None:
                times[name, label] = release_time(found[number], settled[name], window)
            else:
                times[name, label] = INFINITE
    worst = max(times.values())
    return {"release_us": worst * 1e6, "times": times, "settled": settled, "window": window}


def by_inputs(waves, vdd):
    """The figures for each kind of input, from runs keyed by (inputs, "low" or "high")."""
    kinds = {kind for kind, _ in waves}
    if kinds != set(INPUTS):
        raise BenchError(f"the release runs hold inputs {', '.join(sorted(kinds)) or 'none'}, "
                         f"expected {', '.join(INPUTS)}")
    return {kind: figures({name: wave for (other, name), wave in waves.items() if other == kind}, vdd,
                          RELEASES_OF[kind], SETTLED_OF[kind])
            for kind in INPUTS}
