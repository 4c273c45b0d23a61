"""Crossing study of cti_converter: the shortest signoff benches once at each crossing of its ranges, outside CI."""

import json
import math
import os
import re
import signal
import statistics
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import budgets, tables
from .kit import Corner, KitError

ROOT = Path(__file__).resolve().parents[1]
SEEDS = range(1, 11)            # the first ten of signoff's fixed mismatch seeds
HOT = 85.0
TIMEOUT = 3600                  # s for one bench, which may hold several ngspice runs
MISSED = 3                      # exit status of a run whose figures all came out, with a row missed
BENCH_ORDER = ("transfer", "startup", "offset", "powerdown")
ROWS = {"transfer": ("gain", "inl"), "startup": ("release",), "offset": ("offset",), "powerdown": ("pd_current",)}
FIGURES = {"gain": "gain_error_pct", "inl": "inl_pct_fs", "release": "release_us", "offset": "offset_pct_fs",
           "pd_current": "idd_pd_na"}


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: float
    res: str
    cap: str
    vdd: float = 1.8
    coefficient: bool = False   # the resistor body carries the card's temperature coefficient
    informational: bool = False

    def corner(self):
        return Corner(name=self.name, process=self.process, vdd=self.vdd, temp=self.temp, res=self.res,
                      cap=self.cap)


def crossings(kit):
    """Passives against transistors, the card coefficient at every locked corner, and the low supply."""
    found = [Crossing("ss_cold_rc_low", "ss", -40.0, "low", "low"),
             Crossing("ff_hot_rc_high", "ff", HOT, "high", "high")]
    for process in ("sf", "fs"):
        for label, temp in (("cold", -40.0), ("hot", HOT)):
            for level in ("high", "low"):
                found.append(Crossing(f"{process}_{label}_rc_{level}", process, temp, level, level))
    locked = {corner.name: corner for corner in kit.corners()}
    for corner in locked.values():
        found.append(Crossing(f"{corner.name}_tc", corner.process, corner.temp, corner.res, corner.cap, corner.vdd,
                              coefficient=True))
    for name in ("ff_hot", "ss_cold"):
        corner = locked[name]
        found.append(Crossing(f"{name}_1v71", corner.process, corner.temp, corner.res, corner.cap, 1.71,
                              informational=True))
    return found


def record_corner(kit, crossing):
    """The locked corner whose passives the design record holds for this crossing, for its run lengths."""
    for corner in kit.corners():
        if (corner.res, corner.cap) == (crossing.res, crossing.cap):
            return corner.name
    raise StudyError(f"{crossing.name}: no locked corner has res {crossing.res} and cap {crossing.cap}")


# HEADERS
def coefficient_factor(kit, crossing):
    """The resistor body's factor at the crossing's temperature, from its card, where ngspice applies none."""
    card = tables.resistor_coefficients(kit, crossing.corner())
    return budgets.with_coefficient(1.0, crossing.temp, card["tc1"], card["tc2"], card["tnom"])


def coefficient_models(kit, factor, folder):
    """A copy of the resistor card whose body carries factor, since ngspice drops the card's coefficient on a
    body that depends on its own voltage."""
    source = kit.pdk_path / kit.models["resistor_card"]
    text = source.read_text()
    device = re.escape(kit.devices["resistor"])
    block = re.search(rf"^\.subckt\s+{device}\s.*?^\.ends\s+{device}\s*$", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise StudyError(f"{source.name} has no subcircuit {kit.devices['resistor']}")
    body = re.escape(kit.models["resistor_body"])
    pattern = rf"^(r\w*\s+\S+\s+\S+\s+{body}\s+r\s*=\s*\{{)"
    lines = re.findall(pattern, block.group(0), re.MULTILINE | re.IGNORECASE)
    if len(lines) != 1:
        raise StudyError(f"{source.name}: {len(lines)} body elements of model {kit.models['resistor_body']} "
                         f"in {kit.devices['resistor']}, expected one")
    changed = re.sub(pattern, rf"\g<1>{factor:.6f}*", block.group(0), count=1, flags=re.MULTILINE | re.IGNORECASE)
    path = Path(folder) / "models_resistors.spice"
    path.write_text(text[:block.start()] + changed + text[block.end():])
    return path


def header(kit, crossing, folder, seed=None):
    """The model lines of the crossing, with mismatch at a seed, as signoff writes a corner's header."""
    # ngspice reads includes from the deck's own folder, so every path in the header is absolute
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        lines = kit.model_lines(crossing.corner(), mismatch=seed is not None)
    except KitError as error:
        raise StudyError(str(error)) from None
    if crossing.coefficient:
        card = str(kit.pdk_path / kit.models["resistor_card"])
        copy = coefficient_models(kit, coefficient_factor(kit, crossing), folder)
        places = [number for number, line in enumerate(lines) if line == f".include {card}"]
        if len(places) != 1:
            raise StudyError(f"{crossing.name}: the model lines include the resistor card {len(places)} times")
        lines[places[0]] = f".include {copy}"
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {crossing.temp:g}", f".param vdd={crossing.vdd:g}", ""]
    path = folder / "header.spice"
    path.write_text("\n".join(lines))
    return path


# RUNS
@dataclass(frozen=True)
class Job:
    crossing: Crossing
    bench: str
    seed: object = None

    @property
    def label(self):
        return f"{self.crossing.name}/{self.bench}" + ("" if self.seed is None else f"/s{self.seed}")


def bench_jobs(crossing, bench):
    """The runs of one bench at one crossing: ten seeds of the offset bench, power-down only when hot."""
    if bench == "powerdown" and crossing.temp != HOT:
        return []
    return [Job(crossing, bench, seed) for seed in (SEEDS if bench == "offset" else [None])]


def jobs(kit, names=None, benches=BENCH_ORDER):
    every = crossings(kit)
    chosen = [crossing for crossing in every if names is None or crossing.name in names]
    if names is not None and len(chosen) != len(set(names)):
        known = ", ".join(crossing.name for crossing in every)
        raise StudyError(f"unknown crossing among {', '.join(names)} (known: {known})")
    return [job for bench in BENCH_ORDER if bench in benches for crossing in chosen
            for job in bench_jobs(crossing, bench)]


def parse(output, label):
    """The name = value lines of a bench, each finite; any other line but a '*' note fails."""
    figures = {}
    for line in output.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match:
            raise StudyError(f"{label}: unread bench line '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise StudyError(f"{label}: {match.group(1)} is not a number ({match.group(2)})") from None
        if math.isnan(value):
            raise StudyError(f"{label}: {match.group(1)} is not a number")
        figures[match.group(1)] = value
    if not figures:
        raise StudyError(f"{label}: the bench printed no figure")
    return figures


def run_job(kit, job, netlist, out):
    folder = Path(out) / job.label
    folder.mkdir(parents=True, exist_ok=True)
    head = header(kit, job.crossing, folder, job.seed)
    environment = dict(os.environ, SIGNOFF_HEADER=str(head), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER=record_corner(kit, job.crossing), SIGNOFF_VDD=f"{job.crossing.vdd:g}",
                       SIGNOFF_SEED=str(job.seed or 1), OMP_NUM_THREADS="1")
    stdout_path, stderr_path = folder / "bench.out", folder / "bench.err"
    with stdout_path.open("w") as stdout, stderr_path.open("w") as stderr:
        process = subprocess.Popen([sys.executable, "-m", "cti.benches", job.bench], cwd=ROOT, env=environment,
                                   stdout=stdout, stderr=stderr, text=True)
        # wait4 gives the CPU time of the bench with its ngspice runs, which it has reaped
        timer = threading.Timer(TIMEOUT, process.kill)
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    points = sum(max(0, len(path.read_text().splitlines()) - 1) for path in folder.rglob("*.dat"))
    result = {"job": job.label, "cpu_s": usage.ru_utime + usage.ru_stime, "time_points": points}
    if process.returncode == -signal.SIGKILL:
        result["error"] = f"no result within {TIMEOUT} s"
        return result
    if process.returncode != 0:
        lines = stderr_path.read_text().strip().splitlines()
        result["error"] = lines[-1] if lines else f"exit {process.returncode}"
        return result
    try:
        result["figures"] = parse(stdout_path.read_text(), job.label)
    except StudyError as error:
        result["error"] = str(error)
    return result


def run(kit, netlist, out, workers, names=None, benches=BENCH_ORDER, log=print):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise StudyError(f"netlist {netlist} is missing")
    todo = jobs(kit, names, benches)
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    def one(job):
        result = run_job(kit, job, netlist, out)
        log(f"{result['job']}: " + (result.get("error") or ", ".join(f"{key} = {value:.6g}" for key, value in
                                                                   result["figures"].items())))
        return result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, todo))
    path = out / "results.json"
    path.write_text(json.dumps({"netlist": str(netlist), "crossings": names, "benches": list(benches),
                                "results": results}, indent=1))
    return path


# FIGURES
def limits(kit):
    """Bounds of the rows that the study's benches give, from the kit's locked limits file."""
    try:
        rows = kit.spec_rows()
    except KitError as error:
        raise StudyError(str(error)) from None
    found = {}
    for name in FIGURES:
        if name not in rows or not ({"min", "max"} & set(rows[name])):
            raise StudyError(f"limits file {kit.limits} has no {name} row with a bound")
        found[name] = (rows[name].get("min", -math.inf), rows[name].get("max", math.inf), rows[name].get("unit", ""))
    return found


def margin(value, low, high):
    """Distance to the nearer bound, negative past it."""
    return min(high - value, value - low)


def offset_figures(values):
    """Mean, sigma and the 3-sigma ends of the samples, with the end that lies farther from zero."""
    if len(values) < 2:
        raise StudyError(f"{len(values)} offset samples, the statistic needs at least two")
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    low, high = mean - 3.0 * sigma, mean + 3.0 * sigma
    return {"mean": mean, "sigma": sigma, "lower": low, "upper": high, "worst": high if abs(high) >= abs(low) else low}


def summarise(kit, results, names=None, benches=BENCH_ORDER):
    """One line per crossing and row that the run chose: figure, limit and margin; a bench that failed or did
    not run gives no figure."""
    bounds = limits(kit)
    by_job = {}
    for result in results:
        if result["job"] in by_job:
            raise StudyError(f"{result['job']} appears twice in the results")
        by_job[result["job"]] = result
    lines = []
    for crossing in crossings(kit):
        if names is not None and crossing.name not in names:
            continue
        for bench in benches:
            expected = [job.label for job in bench_jobs(crossing, bench)]
            if not expected:
                continue
            missing = [label for label in expected if label not in by_job]
            failed = [f"{label}: {by_job[label]['error']}" for label in expected
                      if label in by_job and "error" in by_job[label]]
            for row in ROWS[bench]:
                low, high, unit = bounds[row]
                line = {"crossing": crossing.name, "row": row, "unit": unit, "low": low, "high": high,
                        "informational": crossing.informational}
                if missing or failed:
                    line["error"] = "; ".join(failed + [f"{label}: not run" for label in missing])
                    lines.append(line)
                    continue
                values = [by_job[label]["figures"].get(FIGURES[row]) for label in expected]
                if None in values:
                    raise StudyError(f"{crossing.name}: a {bench} run gave no {FIGURES[row]}")
                if row == "offset":
                    line.update(offset_figures(values))
                    line["value"] = line["worst"]
                else:
                    line["value"] = values[0]
                if not math.isfinite(line["value"]):
                    # the bench's way of saying that no valid conversion came, which is no figure at all
                    line["error"] = f"{FIGURES[row]} = {line.pop('value')}"
                    lines.append(line)
                    continue
                line["margin"] = margin(line["value"], low, high)
                lines.append(line)
    return lines


def markdown(lines, row):
    """The table of one row, as doc/crossings.md holds it."""
    chosen = [line for line in lines if line["row"] == row]
    if not chosen:
        raise StudyError(f"no line of row {row}")
    unit = chosen[0]["unit"]
    bound = " to ".join(f"{value:g}" for value in (chosen[0]["low"], chosen[0]["high"]) if math.isfinite(value))
    heads = ["Crossing", f"Figure ({unit})", f"Limit ({unit})", f"Margin ({unit})"]
    if row == "offset":
        heads[1:1] = ["Mean", "Sigma"]
    table = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for line in chosen:
        name = line["crossing"] + (" (information)" if line["informational"] else "")
        if "error" in line:
            cells = [name] + (["", ""] if row == "offset" else []) + [f"no figure: {line['error']}", bound, ""]
        else:
            cells = [name] + ([f"{line['mean']:.3f}", f"{line['sigma']:.3f}"] if row == "offset" else [])
            cells += [f"{line['value']:.4g}", bound, f"{line['margin']:+.4g}"]
        table.append("| " + " | ".join(cells) + " |")
    return "\n".join(table)


def report(kit, path):
    data = json.loads(Path(path).read_text())
    benches = [bench for bench in BENCH_ORDER if bench in data.get("benches", BENCH_ORDER)]
    lines = summarise(kit, data["results"], data.get("crossings"), benches)
    cost = sum(result.get("cpu_s") or 0.0 for result in data["results"])
    text = [f"netlist: {data['netlist']}", f"core-seconds: {cost:.0f} over {len(data['results'])} bench runs", ""]
    for row in FIGURES:
        if any(line["row"] == row for line in lines):
            text += [f"{row}:", markdown(lines, row), ""]
    missed = [line for line in lines if "error" in line or line["margin"] < 0]
    return "\n".join(text), missed
