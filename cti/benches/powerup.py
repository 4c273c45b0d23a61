"""VDD-ramp and IR-outage benches of cti_converter."""

import bisect
from dataclasses import dataclass
from pathlib import Path

from . import common
from .common import BenchError

WINDOW = 0.005                  # of dt(Is,max) - dt(Is,min), as in the release row
SKEW = 4e-3                     # V in series with the ramp input of one comparator
# The power-up state is let go of where the gates start to resolve, and OUT is read only from a higher supply,
# so that a level the bench forced is never read as a pulse.
STATE_RELEASE = 0.3             # of VDD
LOGIC_FLOOR = 0.4               # of VDD, below which OUT, EOC and RESET are read as low
RAMP_MAX_STEP = 20e-9           # s; dt moved by 0.04 ns against 4 ns at tt
FOLLOWING = 2                   # conversions after the first one that starts on a settled supply
RISING_EXCESS = 0.05            # of the settled width, the longest reading allowed on a rising supply
SKEWS = {"c1": ("XMC1IA_", "RAMPR"), "c2": ("XMC2IA_", "RAMP")}
LATCHES = {"t1": ("T1", "T1B"), "t2": ("T2", "T2B"), "reset": ("RESET", "RESETB"), "tm": ("TM", None)}
RAMP_WAVES = ["v(out)", "v(eoc)", "v(vdd)", "v(xdut.reset)", "v(xdut.ramp)", "v(xdut.rampr)", "v(xdut.th1)",
              "v(xdut.th2)", "v(xdut.vt)"]
RAMP_COLUMNS = ["out", "eoc", "vdd", "reset", "ramp", "rampr", "th1", "th2", "vt"]

OUTAGE = 1e-6                   # s that IR stays open
OUTAGE_DELAY = 20e-9            # s after the OUT rise or the EOC rise that opens IR
OUTAGE_SETTLE = 3               # conversions before the first outage and after each one
PD_HOLD = 5e-6                  # s that PD stays high, IR open from PD_OPEN after its rise
PD_OPEN = 0.5e-6                # s
OUTAGE_WAVES = ["v(out)", "v(eoc)", "v(pd)", "v(open)", "v(ir)", "v(xdut.ramp)", "v(xdut.rampr)", "v(xdut.th1)",
                "v(xdut.th2)", "v(xdut.vt)"]
OUTAGE_COLUMNS = ["out", "eoc", "pd", "open", "ir", "ramp", "rampr", "th1", "th2", "vt"]


@dataclass(frozen=True)
class Ramp:
    time: float                 # s from 0 V to VDD
    current: float              # A at IS
    skew: str                   # comparator that reports armed first
    state: tuple                # (T1, T2, RESET, TM) held until STATE_RELEASE

    @property
    def name(self):
        t1, t2, reset, timer = self.state
        return f"ramp{self.time * 1e6:g}us_{self.current * 1e6:g}uA_{self.skew}_t{t1}{t2}r{reset}m{timer}"


def power_up_states():
    """Every state of T1, T2 and RESET, and with RESET high the timer idle or run out."""
    found = []
    for reset in (0, 1):
        for timer in ((0, 1) if reset else (0,)):
            for t1 in (0, 1):
                for t2 in (0, 1):
                    found.append((t1, t2, reset, timer))
    return found


def check_set(record):
    """The runs of cti check: T1 up alone with comparator 1 armed first, and RESET up with the timer idle and
    comparator 2 armed first, both on the 100 us ramp."""
    spec = record["spec"]
    return [Ramp(100e-6, spec["sense_current_min_a"], "c1", (1, 0, 0, 0)),
            Ramp(100e-6, spec["sense_current_max_a"], "c2", (0, 0, 1, 0))]


# NETLIST COPY
def bench_copy(netlist, skew, state, release):
    """The converter netlist with a skew source on one comparator input and switches that hold the power-up
    state until release. Both are bench parts placed inside the copy, because a top-level element cannot
    reach a net of the subcircuit."""
    lines = netlist.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt cti_converter ")]
    if len(starts) != 1:
        raise BenchError("the netlist holds no single subcircuit cti_converter")
    ends = [k for k, line in enumerate(lines) if k > starts[0] and line.lower().startswith(".ends")]
    if not ends:
        raise BenchError("the subcircuit cti_converter has no .ends")
    body = lines[starts[0] + 1:ends[0]]
    nets = {field.upper() for line in body if line and line[0] in "xXmM" for field in line.split()[1:5]}
    if skew not in SKEWS:
        raise BenchError(f"unknown comparator skew '{skew}'")
    prefix, net = SKEWS[skew]
    moved = 0
    for k, line in enumerate(body):
        fields = line.split()
        if fields and fields[0].startswith(prefix):
            if fields[2] != net:
                raise BenchError(f"{fields[0]} has its gate on {fields[2]}, not {net}")
            fields[2] = f"{net}_SKEW"
            body[k] = " ".join(fields)
            moved += 1
    if not moved:
        raise BenchError(f"the netlist has no input device {prefix}*")
    added = [f"VSKEW {net}_SKEW {net} dc {SKEW:.6g}"]
    added.append(f"VHOLD HOLD 0 pwl(0 1 {release:.6g} 1 {release + 10e-9:.6g} 0)")
    for (high, low), level in zip(LATCHES.values(), state):
        for node, value in ((high, level), (low, 1 - level)):
            if node is None:
                continue
            if node not in nets:
                raise BenchError(f"the netlist has no net {node}")
            added.append(f"SHOLD{node} {node} {'VDD' if value else 'VSS'} HOLD 0 holdswitch")
    return "\n".join(lines[:starts[0] + 1] + body + added + lines[ends[0]:]) + "\n"


# DECKS
def period(record, corner, current):
    return common.conversion_time(record, corner, current) + common.reset_time(record)


def ramp_deck(record, corner, vdd, header, netlist, folder, case):
    """VDD from 0 V with PD low, both ramp arrays at 0 V and the power-up state held until STATE_RELEASE."""
    ir = record["spec"]["reference_current_a"]
    folder = Path(folder) / case.name
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "cti_converter.spice"
    copy.write_text(bench_copy(Path(netlist).read_text(), case.skew, case.state, STATE_RELEASE * case.time))
    stop = case.time + (FOLLOWING + 2) * period(record, corner, case.current)
    lines = [f"* cti_converter VDD ramp {case.name}", f".include {header}", f".include {copy.resolve()}",
             f"vdd vdd 0 pwl(0 0 {case.time:.6g} {vdd})", "vss vss 0 0", f"vsrc src 0 {vdd}",
             f"iir src ir dc {ir:.6g}", f"iis src is dc {case.current:.6g}", "vpd pd 0 0",
             "xdut is ir pd out eoc vdd vss cti_converter", "cout out 0 20f", "ceoc eoc 0 20f",
             ".model holdswitch sw(vt=0.5 vh=0.1 ron=100 roff=1e15)",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"option {common.OPTIONS}",
             f"tran {common.TRAN_STEP:.3g} {stop:.6g} 0 {RAMP_MAX_STEP:.3g}",
             f"wrdata {case.name}.dat {' '.join(RAMP_WAVES)}", f"echo \"ramp {case.name} done\"",
             "quit", ".endc", ".end", ""]
    path = folder / f"{case.name}.sp"
    path.write_text("\n".join(lines))
    return path


def outage_deck(record, corner, vdd, header, netlist, folder, current):
    """IR opened for OUTAGE under power-down, then between t1 and t2, then during the reset.

    The power-down event has fixed times. The other two are placed by stopping the transient at an OUT or
    EOC rise (after that signal has been seen low) and switching the bench's IR switches from the control
    script, because the conversion times are not known when the deck is written.
    """
    ir = record["spec"]["reference_current_a"]
    cycle = period(record, corner, current)
    pd_high = common.PD_FALL + common.PD_EDGE + OUTAGE_SETTLE * cycle
    pd_low = pd_high + PD_HOLD
    open_at = pd_high + PD_OPEN
    first_wait = pd_low + OUTAGE_SETTLE * cycle
    stop = first_wait + 2 * (OUTAGE + (OUTAGE_SETTLE + 2) * cycle)
    edge = common.PD_EDGE
    pd = (f"pwl(0 {vdd} {common.PD_FALL:.6g} {vdd} {common.PD_FALL + edge:.6g} 0 {pd_high:.6g} 0 "
          f"{pd_high + edge:.6g} {vdd} {pd_low:.6g} {vdd} {pd_low + edge:.6g} 0)")
    switch = f"pwl(0 0 {open_at:.6g} 0 {open_at + edge:.6g} {vdd} {open_at + OUTAGE:.6g} {vdd} " \
             f"{open_at + OUTAGE + edge:.6g} 0)"
    half = vdd / 2
    lines = [f"* cti_converter IR outage at {current * 1e6:g} uA", f".include {header}",
             f".include {Path(netlist).resolve()}",
             f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vsrc src 0 {vdd}",
             f"iir src irs dc {ir:.6g}", f"iis src is dc {current:.6g}",
             f"vopenpd open openrun {switch}", "vopenrun openrun 0 dc 0",
             f".model irclosed sw(vt={-half:.3g} vh=0.1 ron=1000 roff=1e15)",
             f".model iropen sw(vt={half:.3g} vh=0.1 ron=1000 roff=1e15)",
             "sir irs ir 0 open irclosed", "sdump irs 0 open 0 iropen",
             f"vpd pd 0 {pd}", "xdut is ir pd out eoc vdd vss cti_converter",
             ".nodeset " + " ".join(f"v(xdut.{net})={vdd}" for net in common.RESISTOR_NODES),
             "cout out 0 20f", "ceoc eoc 0 20f",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"option {common.OPTIONS}",
             f"stop when time > {first_wait:.6g}",
             f"tran {common.TRAN_STEP:.3g} {stop:.6g} 0 {common.TRAN_MAX_STEP:.3g}"]
    for name, trigger in (("pulse", "v(out)"), ("reset", "v(eoc)")):
        lines += ["delete all", f"stop when {trigger} < {half:.3g}", "resume",
                  "delete all", f"stop when {trigger} > {half:.3g}", "resume",
                  "delete all", f"let mark = time[length(time) - 1] + {OUTAGE_DELAY:.3g}",
                  "stop when time > $&mark", "resume",
                  f"alter vopenrun dc = {vdd}", f"let opened = time[length(time) - 1]",
                  f"echo \"measured {name}_open $&opened\"",
                  "delete all", f"let mark = opened + {OUTAGE:.3g}", "stop when time > $&mark", "resume",
                  "alter vopenrun dc = 0", f"let closed = time[length(time) - 1]",
                  f"echo \"measured {name}_close $&closed\"",
                  "delete all", f"let mark = closed + {OUTAGE_SETTLE * cycle:.6g}", "stop when time > $&mark",
                  "resume"]
    lines += ["wrdata outage.dat " + " ".join(OUTAGE_WAVES), "echo \"outage done\"",
              "quit", ".endc", ".end", ""]
    folder = Path(folder) / "outage"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "outage.sp"
    path.write_text("\n".join(lines))
    return path, {"pd_high": pd_high, "pd_low": pd_low, "pd_open": open_at, "pd_close": open_at + OUTAGE}


# WAVEFORMS
def relative(wave, vdd, names=("out", "eoc", "reset")):
    """Logic levels as fractions of the instantaneous supply, low while VDD is below LOGIC_FLOOR."""
    supply = wave["vdd"]
    columns = dict(wave.columns)
    for name in names:
        columns[name] = [value / level if level > LOGIC_FLOOR * vdd else 0.0
                         for value, level in zip(wave[name], supply)]
    return common.Wave(wave.time, columns)


def read_ramp(path, vdd):
    wave = common.within_rails(common.read_wave(path, RAMP_COLUMNS), vdd)
    scaled = relative(wave, vdd)
    found = common.conversions(scaled, 1.0)
    starts = common.crossings(scaled.time, scaled["reset"], common.LEVEL_FRACTION, False)
    return found, starts


def level(wave, name, time):
    """Value of a column at the last time point not after time."""
    index = max(0, bisect.bisect_right(wave.time, time) - 1)
    return wave[name][index]


# JUDGES
def judge_settled(found, starts, ramp_end, window, label):
    """The first conversion that starts once VDD has settled: exactly one OUT pulse, within window of the
    settled width, which is the width of the last of FOLLOWING conversions after it."""
    start = next((time for time in starts if time >= ramp_end), None)
    if start is None:
        raise BenchError(f"{label}: no conversion starts after VDD settles")
    later = [conversion for conversion in found if conversion["eoc"] > start]
    if len(later) < FOLLOWING + 1:
        raise BenchError(f"{label}: {len(later)} EOC after VDD settles, expected {FOLLOWING + 1}")
    for number, conversion in enumerate(later[:FOLLOWING + 1], start=1):
        if len(conversion["pulses"]) != 1:
            raise BenchError(f"{label}: conversion {number} after VDD settles has "
                             f"{len(conversion['pulses'])} OUT pulses")
    first = later[0]["pulses"][0].width
    settled = later[FOLLOWING]["pulses"][0].width
    if abs(first - settled) > window:
        raise BenchError(f"{label}: first dt after VDD settles {first * 1e9:.2f} ns, settled {settled * 1e9:.2f} ns, "
                         f"more than {window * 1e9:.2f} ns apart")
    return first, settled, later[0]


def judge_rising(found, first, settled, window, slope, slew, label):
    """Every conversion before the first one on a settled supply carries exactly one OUT pulse, whose width
    lies between settled·k/(k + s), less the window, and settled·(1 + RISING_EXCESS). k is the ramp slope and
    s the VDD slew, because VT and both thresholds follow VDD while the ramps fall (review case Q2).

    Readings on a rising supply are not valid ones. The upper bound lets dt grow as it does on a low steady
    supply (3.2 % at 1.40 V at ff_hot) and refuses the stale-latch pulse of review cases P1 and Q3."""
    shortest = settled * slope / (slope + slew)
    longest = settled * (1.0 + RISING_EXCESS)
    earlier = [conversion for conversion in found if conversion["eoc"] < first["eoc"]]
    widths = []
    for conversion in earlier:
        if len(conversion["pulses"]) != 1:
            raise BenchError(f"{label}: conversion ending at {conversion['eoc'] * 1e6:.3f} us on the rising supply "
                             f"has {len(conversion['pulses'])} OUT pulses")
        width = conversion["pulses"][0].width
        if not shortest - window <= width <= longest:
            raise BenchError(f"{label}: dt {width * 1e9:.2f} ns at {conversion['eoc'] * 1e6:.3f} us on the rising "
                             f"supply, outside {(shortest - window) * 1e9:.2f} ns to {longest * 1e9:.2f} ns")
        widths.append(width)
    return widths


def ramp_slope(record, corner):
    capacitance = record["capacitor"]["corners_f"].get(corner, record["ramp_capacitance_f"])
    return record["spec"]["reference_current_a"] / capacitance


def analyse_ramp(record, corner, vdd, folder, case, window):
    label = f"VDD ramp {case.time * 1e6:g} us, Is = {case.current * 1e6:g} uA, {case.skew} first, " \
            f"T1 {case.state[0]} T2 {case.state[1]} RESET {case.state[2]} timer {case.state[3]}"
    found, starts = read_ramp(Path(folder) / case.name / f"{case.name}.dat", vdd)
    first, settled, conversion = judge_settled(found, starts, case.time, window, label)
    widths = judge_rising(found, conversion, settled, window, ramp_slope(record, corner), vdd / case.time, label)
    spread = f", dt {min(widths) * 1e9:.1f} ns to {max(widths) * 1e9:.1f} ns" if widths else ""
    return f"{label}: first dt after VDD settles {first * 1e9:.2f} ns against {settled * 1e9:.2f} ns settled, " \
           f"{len(widths)} conversions on the rising supply{spread}"


def analyse_outage(output, folder, vdd, times, window, current):
    """The first conversion after power-down with IR opened under it is judged as the release row judges it;
    the conversions after the other two outages are printed, and the block must be back within window by the
    last conversion before the next event."""
    wave = common.within_rails(common.read_wave(Path(folder) / "outage" / "outage.dat", OUTAGE_COLUMNS), vdd)
    found = common.conversions(wave, vdd, after=common.PD_FALL)
    events = [("under PD", times["pd_low"]),
              ("between t1 and t2", common.measured(output, "pulse_open")),
              ("during the reset", common.measured(output, "reset_open"))]
    ends = [common.measured(output, "pulse_close"), common.measured(output, "reset_close")]
    if not times["pd_low"] < events[1][1] < ends[0] < events[2][1] < ends[1]:
        raise BenchError("the IR outages are out of order")
    before = [conversion for conversion in found if conversion["eoc"] < times["pd_high"]]
    if not before or len(before[-1]["pulses"]) != 1:
        raise BenchError(f"IR outage at {current * 1e6:g} uA: no settled conversion before the first outage")
    settled = before[-1]["pulses"][0].width
    label = f"IR outage at Is = {current * 1e6:g} uA"
    if level(wave, "out", events[1][1]) < common.LEVEL_FRACTION * vdd:
        raise BenchError(f"{label}: OUT was low when IR opened between t1 and t2")
    if level(wave, "eoc", events[2][1]) < common.LEVEL_FRACTION * vdd:
        raise BenchError(f"{label}: EOC was low when IR opened during the reset")
    # the pulse in progress when IR opens between the trips belongs to the first affected conversion
    starts = [times["pd_low"], events[1][1] - 2 * OUTAGE_DELAY, events[2][1]]
    bounds = [events[1][1] - 2 * OUTAGE_DELAY, events[2][1], wave.time[-1]]
    lines = []
    for (name, _), start, bound in zip(events, starts, bounds):
        affected = [conversion for conversion in common.conversions(wave, vdd, after=start)
                    if conversion["eoc"] <= bound]
        if len(affected) < 2:
            raise BenchError(f"{label} {name}: {len(affected)} EOC after it, conversions stop")
        widths = [conversion["pulses"][0].width if len(conversion["pulses"]) == 1 else None
                  for conversion in affected]
        text = ", ".join("no single pulse" if width is None else f"{(width - settled) * 1e9:+.1f} ns"
                         for width in widths)
        if name == "under PD" and (widths[0] is None or abs(widths[0] - settled) > window):
            raise BenchError(f"{label} {name}: first conversion after release {text.split(', ')[0]} "
                             f"against {settled * 1e9:.2f} ns, window {window * 1e9:.2f} ns")
        if widths[-1] is None or abs(widths[-1] - settled) > window:
            raise BenchError(f"{label} {name}: not back within {window * 1e9:.2f} ns of {settled * 1e9:.2f} ns "
                             f"by the last conversion ({text})")
        wrong = sum(1 for width in widths if width is None or abs(width - settled) > window)
        lines.append(f"{label} {name}: dt against {settled * 1e9:.2f} ns settled: {text}; "
                     f"{wrong} wrong reading{'' if wrong == 1 else 's'}")
    return lines
