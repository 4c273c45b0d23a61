"""gm/ID tables, pair mismatch and passive figures of a kit, swept with ngspice at every corner of its limits file."""

import ast
import json
import operator
import os
import re
import shutil
import subprocess
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.io

from . import models
from .kit import KitError

SEED = 11
FIELDS = ("ID", "GM", "GMB", "GDS", "CGG", "CGS", "CGD", "CGB", "VT", "VDSAT")
VOLTAGES = ("VT", "VDSAT")
KINDS = ("mismatch", "nmos", "pmos", "passives")
TIMEOUT = 900                              # s, only a hung ngspice reaches it

PAIRS = 100
PAIR_GEOMETRIES = ((4.0, 2.0), (2.0, 0.5))  # W, L in um
PAIR_CURRENT = 1e-6                         # A
PAIR_RESISTOR_LENGTH = 20.0                 # um
RESISTOR_LENGTHS = (10.0, 20.0, 40.0, 100.0, 200.0)  # um
RESISTOR_VOLTAGE = 0.1                      # V
CAPACITOR_SIDES = (10.0, 20.0, 30.0)        # um
TC_STEP = 60.0                              # K above tnom for the temperature probe

MEASURED = re.compile(r"^measured (\w+) (\S+)\s*$", re.MULTILINE)
WRAPPED = re.compile(r"^[iv]\((@.*)\)$")


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    width: float
    lengths: tuple
    vgs: np.ndarray
    vds: np.ndarray
    vsb: tuple

    @property
    def points(self):
        return len(self.vgs) * len(self.vds)


@dataclass(frozen=True)
class Run:
    kind: str
    corner: object

    @property
    def name(self):
        return f"{self.kind}_{self.corner.name}"


def grid(kit):
    settings = kit.tables
    try:
        width = float(settings["width"])
        lengths = tuple(float(length) for length in settings["lengths"])
        vsb = tuple(float(value) for value in settings["vsb"])
        steps = float(settings["vgs_step"]), float(settings["vds_step"])
    except (KeyError, TypeError, ValueError) as error:
        raise KitError(f"kit {kit.name} has no usable [tables] entry ({error})") from None
    if min(lengths) < kit.min_length:
        raise KitError(f"kit {kit.name}: table length {min(lengths)} um is below {kit.min_length} um")

    axes = []
    for name, step in zip(("vgs_step", "vds_step"), steps):
        count = round(kit.vdd / step)
        if count < 2 or abs(count * step - kit.vdd) > 1e-9:
            raise KitError(f"kit {kit.name}: {name} {step} does not divide vdd {kit.vdd}")
        axes.append(np.round(np.arange(count + 1) * step, 9))
    return Grid(width, lengths, axes[0], axes[1], vsb)


def size(kit, value):
    return f"{value:g}{kit.tables.get('size_suffix', '')}"


def spiceinit(kit):
    lines = ["set num_threads=1"]
    for relative in kit.models.get("osdi", []):
        path = kit.pdk_path / relative
        if not path.is_file():
            raise KitError(f"kit {kit.name}: OSDI model {path} is missing")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def ngspice_version():
    try:
        run = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise TableError(f"ngspice does not run: {error}") from None
    for line in run.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* \t")
    raise TableError("ngspice -v printed no version line")


# SWEEP

def parameters(kit):
    names = set()
    for terms in kit.tables["fields"].values():
        names.update(term.lstrip("-") for term in terms)
    return sorted(names)


def vector(kit, instance, model, parameter):
    return kit.tables["vector"].format(instance=instance, model=model, parameter=parameter)


def instance_name(length_index, vsb_index):
    return f"x{length_index}_{vsb_index}"


def sweep_deck(kit, device, corner, table_grid):
    """One instance per (length, vsb) on a shared gate and drain, PMOS with mirrored signs."""
    model = kit.devices[device]
    sign = 1 if device == "nmos" else -1
    lines = [f"* {device} sweep, {kit.name} corner {corner.name}", *kit.model_lines(corner), f".temp {corner.temp:g}",
             "vg g 0 0", "vd d 0 0"]
    for j, vsb in enumerate(table_grid.vsb):
        lines.append(f"vb{j} b{j} 0 {-sign * vsb:g}")
    saves = ["v(g)", "v(d)"]
    for i, length in enumerate(table_grid.lengths):
        for j in range(len(table_grid.vsb)):
            name = instance_name(i, j)
            lines.append(f"{name} d g 0 b{j} {model} w={size(kit, table_grid.width)} l={size(kit, length)}")
            saves.extend(vector(kit, name, model, parameter) for parameter in parameters(kit))

    lines.append(".control")
    lines.extend("save " + " ".join(saves[k:k + 8]) for k in range(0, len(saves), 8))
    vgs_step = table_grid.vgs[1] - table_grid.vgs[0]
    vds_step = table_grid.vds[1] - table_grid.vds[0]
    lines += [f"dc vg 0 {sign * kit.vdd:g} {sign * vgs_step:g} vd 0 {sign * kit.vdd:g} {sign * vds_step:g}",
              "write sweep.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path, points):
    """Vectors of a binary ngspice raw file with one real plot, checked for size and numbers."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise TableError(f"{path.name} is missing") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path.name} holds no binary data block")
    try:
        lines = data[:marker].decode("ascii").splitlines()
        fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
        count = int(fields["No. Variables"])
        rows = int(fields["No. Points"])
        flags = fields["Flags"].strip()
        start = lines.index("Variables:") + 1
    except (UnicodeDecodeError, KeyError, ValueError) as error:
        raise TableError(f"{path.name} has a garbled header ({error})") from None
    if flags != "real":
        raise TableError(f"{path.name} holds {flags} data, not real")
    if rows != points:
        raise TableError(f"{path.name} has {rows} rows, expected {points}")

    names = []
    for index, line in enumerate(lines[start:start + count]):
        parts = line.split("\t")
        if len(parts) < 4 or parts[1] != str(index):
            raise TableError(f"{path.name} has a garbled variable line '{line.strip()}'")
        match = WRAPPED.match(parts[2])
        names.append(match.group(1) if match else parts[2])
    if len(names) != count or len(set(names)) != count:
        raise TableError(f"{path.name} lists {len(names)} distinct variables, expected {count}")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * rows:
        raise TableError(f"{path.name} holds {len(body)} data bytes, expected {8 * count * rows}")
    values = np.frombuffer(body, dtype="<f8").reshape(rows, count)
    if not np.isfinite(values).all():
        raise TableError(f"{path.name} holds a value that is not a finite number")
    return {name: values[:, index] for index, name in enumerate(names)}


def column(raw, name, source):
    try:
        return raw[name]
    except KeyError:
        raise TableError(f"{source}: ngspice wrote no vector {name}") from None


def sweep_arrays(raw, kit, device, table_grid, source="sweep"):
    """4-D arrays (L, VGS, VDS, VSB) per um of width, with PMOS values as magnitudes."""
    model = kit.devices[device]
    sign = 1 if device == "nmos" else -1
    shape = (len(table_grid.vds), len(table_grid.vgs))
    gate = column(raw, "v(g)", source).reshape(shape)
    drain = column(raw, "v(d)", source).reshape(shape)
    if (np.abs(gate - sign * table_grid.vgs[None, :]).max() > 1e-6
            or np.abs(drain - sign * table_grid.vds[:, None]).max() > 1e-6):
        raise TableError(f"{source}: swept gate and drain voltages do not follow the grid")

    full = (len(table_grid.lengths), len(table_grid.vgs), len(table_grid.vds), len(table_grid.vsb))
    arrays = {field: np.empty(full) for field in FIELDS}
    for field in FIELDS:
        terms = kit.tables["fields"][field]
        for i in range(len(table_grid.lengths)):
            for j in range(len(table_grid.vsb)):
                name = instance_name(i, j)
                total = np.zeros(table_grid.points)
                for term in terms:
                    factor = -1.0 if term.startswith("-") else 1.0
                    total = total + factor * column(raw, vector(kit, name, model, term.lstrip("-")), source)
                arrays[field][i, :, :, j] = total.reshape(shape).T
        if field not in VOLTAGES:
            arrays[field] /= table_grid.width

    # Both kits' models report PMOS values as magnitudes already. They are kept as they are, because
    # abs() would turn PSP's negative leakage gm near VGS = 0 into a false gm/ID peak.
    for field in ("ID", "GM", "CGG"):
        if not (arrays[field][:, -1, -1, :] > 0).all():
            raise TableError(f"{source}: {field} is not positive at VGS = VDS = vdd, so the values are not magnitudes")
    return arrays


def write_mat(path, kit, device, corner, table_grid, arrays):
    model = kit.devices[device]
    struct = {
        "INFO": f"{kit.name} {model} corner {corner.name} ({corner.process}, {corner.temp:g} C) seed {SEED}",
        "CORNER": corner.name,
        "TEMP": corner.temp + 273.15,
        "VDD": kit.vdd,
        "L": np.array(table_grid.lengths),
        "VGS": table_grid.vgs,
        "VDS": table_grid.vds,
        "VSB": np.array(table_grid.vsb),
        "W": 1.0,
        "SIM_W": table_grid.width,
        "NFING": 1.0,
    }
    for field in FIELDS:
        struct[field] = arrays[field]
    scipy.io.savemat(str(path), {device: struct})


# MISMATCH

def pair_node(device, geometry, side, index):
    return f"{device[0]}{geometry}{side}{index}"


def mismatch_deck(kit, corner):
    """Diode-connected pairs fed 1 uA each and resistor pairs fed 1 uA, every instance drawing its own mismatch."""
    lines = [f"* pair mismatch, {kit.name} corner {corner.name}", *kit.model_lines(corner, mismatch=True),
             f".option seed={SEED}", f".temp {corner.temp:g}"]
    for device in ("nmos", "pmos"):
        model = kit.devices[device]
        for g, (width, length) in enumerate(PAIR_GEOMETRIES):
            for k in range(PAIRS):
                for side in "ab":
                    node = pair_node(device, g, side, k)
                    feed = f"0 {node}" if device == "nmos" else f"{node} 0"
                    lines.append(f"i{node} {feed} {PAIR_CURRENT:g}")
                    lines.append(f"x{node} {node} {node} 0 0 {model} w={size(kit, width)} l={size(kit, length)}")
    resistor = kit.devices["resistor"]
    for k in range(PAIRS):
        for side in "ab":
            node = f"r{side}{k}"
            lines.append(f"i{node} 0 {node} {PAIR_CURRENT:g}")
            lines.append(f"x{node} {node} 0 0 {resistor} w={size(kit, kit.tables['resistor_width'])} "
                         f"l={size(kit, PAIR_RESISTOR_LENGTH)}")
    lines += [".control", "op", "write mismatch.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def statistics(difference, source):
    sigma = float(np.std(difference, ddof=1))
    if not sigma > 0:
        raise TableError(f"{source}: every pair matches exactly, so mismatch is not switched on")
    return float(np.mean(difference)), sigma


def mismatch_figures(raw, kit, corner, source="mismatch"):
    result = {"kit": kit.name, "corner": corner.name, "seed": SEED, "pairs": PAIRS, "current_a": PAIR_CURRENT}
    for device in ("nmos", "pmos"):
        sign = 1 if device == "nmos" else -1
        entries = []
        for g, (width, length) in enumerate(PAIR_GEOMETRIES):
            sides = [np.array([sign * column(raw, f"v({pair_node(device, g, side, k)})", source)[0]
                               for k in range(PAIRS)]) for side in "ab"]
            if min(side.min() for side in sides) <= 0 or max(side.max() for side in sides) >= kit.vdd:
                raise TableError(f"{source}: a {device} {width:g}/{length:g} diode sits outside 0 V to vdd")
            mean, sigma = statistics(sides[0] - sides[1], source)
            entries.append({
                "w_um": width, "l_um": length,
                "vgs_v": float(np.mean(np.concatenate(sides))),
                "mean_dvgs_mv": 1e3 * mean,
                "sigma_dvgs_mv": 1e3 * sigma,
                "avt_mv_um": 1e3 * sigma * (width * length) ** 0.5,
            })
        result[device] = {"model": kit.devices[device], "geometries": entries}

    resistances = [np.array([column(raw, f"v(r{side}{k})", source)[0] / PAIR_CURRENT for k in range(PAIRS)])
                   for side in "ab"]
    if min(side.min() for side in resistances) <= 0:
        raise TableError(f"{source}: a resistor reads zero or negative")
    relative = 100.0 * 2.0 * (resistances[0] - resistances[1]) / (resistances[0] + resistances[1])
    mean, sigma = statistics(relative, source)
    width = float(kit.tables["resistor_width"])
    result["resistor"] = {
        "model": kit.devices["resistor"], "w_um": width, "l_um": PAIR_RESISTOR_LENGTH,
        "r_ohm": float(np.mean(np.concatenate(resistances))),
        "mean_dr_pct": mean,
        "sigma_dr_pct": sigma,
        "ar_pct_um": sigma * (width * PAIR_RESISTOR_LENGTH) ** 0.5,
    }
    return result


# PASSIVES

_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(expression, values):
    """A card expression of numbers, parameter names and + - * /."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in values:
                raise KitError(f"card expression '{expression}' uses unknown parameter {node.id}")
            return values[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        raise KitError(f"card expression '{expression}' is not plain arithmetic")

    try:
        return walk(ast.parse(expression.strip("{}' "), mode="eval"))
    except SyntaxError:
        raise KitError(f"card expression '{expression}' is not plain arithmetic") from None


def card_model(text, name):
    """Parameters of one .model statement, with continuation lines joined and comments dropped."""
    statements = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.lstrip().startswith("+") and statements:
            statements[-1] += " " + line.lstrip()[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            statements.append(line.strip())
    for statement in statements:
        words = statement.split()
        if len(words) >= 3 and words[0].lower() == ".model" and words[1].lower() == name.lower():
            pairs = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)", statement)
            return {key.lower(): value for key, value in pairs}
    raise KitError(f"card has no .model {name}")


def resistor_coefficients(kit, corner):
    """Temperature coefficients of the resistor body as its model card gives them at this corner."""
    path = kit.pdk_path / kit.models["resistor_card"]
    if not path.is_file():
        raise KitError(f"resistor card {path} is missing")
    card = card_model(path.read_text(), kit.models["resistor_body"])
    values = {}
    if "res_parameters" in kit.models:
        values = models.card_parameters(kit.pdk_path / kit.models["res_parameters"].format(corner=corner.res))
    result = {"card": str(path), "model": kit.models["resistor_body"]}
    for key in ("tc1", "tc2"):
        result[key] = evaluate(card[key], values) if key in card else 0.0
        result[f"{key}_card"] = card.get(key, "")
    if "tnom" in card:
        result["tnom"], result["tnom_from"] = evaluate(card["tnom"], values), "card"
    else:
        result["tnom"], result["tnom_from"] = 27.0, "simulator default"
    result["parameters"] = {name: value for name, value in values.items()
                            if any(name in card.get(key, "") for key in ("tc1", "tc2"))}
    return result


def resistor_widths(kit):
    """Every width of the kit's resistor that the sizing may choose, the mismatch width among them."""
    widths = [float(value) for value in kit.tables.get("resistor_widths", [kit.tables["resistor_width"]])]
    if float(kit.tables["resistor_width"]) not in widths:
        raise KitError(f"kit {kit.name}: resistor_width is not one of resistor_widths")
    return sorted(widths)


def passives_deck(kit, corner, tnom):
    resistor, capacitor = kit.devices["resistor"], kit.devices["mim"]
    width = size(kit, kit.tables["resistor_width"])
    lines = [f"* passives, {kit.name} corner {corner.name}", *kit.model_lines(corner), f".temp {corner.temp:g}"]
    for k, length in enumerate(RESISTOR_LENGTHS):
        lines.append(f"vr{k} r{k} 0 {RESISTOR_VOLTAGE:g}")
        lines.append(f"xr{k} r{k} 0 0 {resistor} w={width} l={size(kit, length)}")
    for j, other in enumerate(resistor_widths(kit)):
        for k, length in enumerate(RESISTOR_LENGTHS):
            lines.append(f"vw{j}_{k} w{j}_{k} 0 {RESISTOR_VOLTAGE:g}")
            lines.append(f"xw{j}_{k} w{j}_{k} 0 0 {resistor} w={size(kit, other)} l={size(kit, length)}")
    for k, side in enumerate(CAPACITOR_SIDES):
        lines.append(f"vc{k} c{k} 0 0")
        lines.append(f"xc{k} c{k} 0 {capacitor} w={size(kit, side)} l={size(kit, side)}")

    probe = RESISTOR_LENGTHS.index(PAIR_RESISTOR_LENGTH)
    lines += [".control", "op"]
    for k in range(len(RESISTOR_LENGTHS)):
        lines += [f"let r{k} = -{RESISTOR_VOLTAGE:g} / i(vr{k})", f'echo "measured r{k} $&r{k}"']
    for j in range(len(resistor_widths(kit))):
        for k in range(len(RESISTOR_LENGTHS)):
            lines += [f"let w{j}_{k} = -{RESISTOR_VOLTAGE:g} / i(vw{j}_{k})", f'echo "measured w{j}_{k} $&w{j}_{k}"']
    for k in range(len(CAPACITOR_SIDES)):
        lines += [f"let c{k} = {kit.tables['capacitance'].format(instance=f'xc{k}')}", f'echo "measured c{k} $&c{k}"']
    for label, temp in (("r_tnom", tnom), ("r_step", tnom + TC_STEP)):
        lines += [f"option temp={temp:g}", "op", f"let {label} = -{RESISTOR_VOLTAGE:g} / i(vr{probe})",
                  f'echo "measured {label} $&{label}"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_measured(output, names, source):
    values = {}
    for name, text in MEASURED.findall(output):
        if name in values:
            raise TableError(f"{source}: {name} was printed twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise TableError(f"{source}: {name} is not a number: '{text}'") from None
    for name in names:
        if name not in values:
            raise TableError(f"{source}: ngspice printed no {name}")
        if not np.isfinite(values[name]) or values[name] <= 0:
            raise TableError(f"{source}: {name} = {values[name]} is not a positive number")
    return values


def passive_figures(output, kit, corner, coefficients, source="passives"):
    widths = resistor_widths(kit)
    names = ([f"r{k}" for k in range(len(RESISTOR_LENGTHS))] + [f"c{k}" for k in range(len(CAPACITOR_SIDES))]
             + ["r_tnom", "r_step"]
             + [f"w{j}_{k}" for j in range(len(widths)) for k in range(len(RESISTOR_LENGTHS))])
    values = parse_measured(output, names, source)
    entries = []
    for j, width in enumerate(widths):
        points = np.array([values[f"w{j}_{k}"] for k in range(len(RESISTOR_LENGTHS))])
        slope, intercept = np.polyfit(np.array(RESISTOR_LENGTHS), points, 1)
        if not slope > 0 or not (points > 0).all():
            raise TableError(f"{source}: the resistor of width {width:g} um gives no positive fit")
        entries.append({"w_um": width, "end_ohm": float(intercept), "per_um_ohm": float(slope),
                        "points": [{"l_um": float(l), "r_ohm": float(r)} for l, r in zip(RESISTOR_LENGTHS, points)]})

    lengths = np.array(RESISTOR_LENGTHS)
    resistances = np.array([values[f"r{k}"] for k in range(len(lengths))])
    per_um, end = np.polyfit(lengths, resistances, 1)
    sides = np.array(CAPACITOR_SIDES)
    capacitances = np.array([values[f"c{k}"] for k in range(len(sides))])
    (area, perimeter), *_ = np.linalg.lstsq(np.column_stack([sides ** 2, 4 * sides]), capacitances, rcond=None)

    card = 100.0 * (coefficients["tc1"] * TC_STEP + coefficients["tc2"] * TC_STEP ** 2)
    simulated = 100.0 * (values["r_step"] / values["r_tnom"] - 1.0)
    if abs(card) < 1e-3:
        applied = None
    elif abs(simulated - card) <= 0.25 * abs(card):
        applied = True
    elif abs(simulated) <= 0.25 * abs(card):
        applied = False
    else:
        raise TableError(f"{source}: R moved {simulated:.3g} % over {TC_STEP:g} K against {card:.3g} % on the card, "
                         f"so whether ngspice applies the card's coefficients is undecided")

    return {
        "kit": kit.name, "corner": corner.name, "temp_c": corner.temp, "res": corner.res, "cap": corner.cap,
        "resistor": {
            "model": kit.devices["resistor"], "w_um": float(kit.tables["resistor_width"]), "v": RESISTOR_VOLTAGE,
            "end_ohm": float(end), "per_um_ohm": float(per_um),
            "points": [{"l_um": float(l), "r_ohm": float(r)} for l, r in zip(lengths, resistances)],
            "widths": entries,
            "temperature": {**coefficients, "probe_l_um": PAIR_RESISTOR_LENGTH, "step_k": TC_STEP,
                            "card_change_pct": card, "simulated_change_pct": simulated, "applied": applied},
        },
        "capacitor": {
            "model": kit.devices["mim"], "area_f_per_um2": float(area), "perimeter_f_per_um": float(perimeter),
            "points": [{"side_um": float(s), "c_f": float(c)} for s, c in zip(sides, capacitances)],
        },
    }


# RUNS

def plan(kit, corners):
    return [Run(kind, corner) for corner in corners for kind in KINDS]


def first_error(output):
    for line in output.splitlines():
        if line.lstrip().lower().startswith("error"):
            return line.strip()
    return ""


def simulate(folder, kit, deck):
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "deck.sp").write_text(deck)
    try:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise TableError(f"{folder.name}: ngspice ran longer than {TIMEOUT} s") from None
    except OSError as error:
        raise TableError(f"{folder.name}: ngspice does not run ({error})") from None
    output = run.stdout + run.stderr
    (folder / "ngspice.out").write_text(output)
    error = first_error(output)
    if run.returncode != 0 or error:
        raise TableError(f"{folder.name}: ngspice exited with {run.returncode}" + (f" ({error})" if error else ""))
    return output


def execute(kit, run, folder, target, table_grid):
    """One ngspice run and the file it yields; returns the line to print."""
    started = time.monotonic()
    corner = run.corner
    if run.kind in ("nmos", "pmos"):
        simulate(folder, kit, sweep_deck(kit, run.kind, corner, table_grid))
        raw = read_raw(folder / "sweep.raw", table_grid.points)
        arrays = sweep_arrays(raw, kit, run.kind, table_grid, run.name)
        write_mat(target / f"{run.name}.mat", kit, run.kind, corner, table_grid, arrays)
        count = len(table_grid.lengths) * len(table_grid.vsb)
        detail = f"{count} devices x {table_grid.points} points"
    elif run.kind == "mismatch":
        simulate(folder, kit, mismatch_deck(kit, corner))
        figures = mismatch_figures(read_raw(folder / "mismatch.raw", 1), kit, corner, run.name)
        (target / f"{run.name}.json").write_text(json.dumps(figures, indent=2) + "\n")
        detail = f"{PAIRS} pairs of {2 * len(PAIR_GEOMETRIES)} MOS geometries and a resistor"
    else:
        coefficients = resistor_coefficients(kit, corner)
        output = simulate(folder, kit, passives_deck(kit, corner, coefficients["tnom"]))
        figures = passive_figures(output, kit, corner, coefficients, run.name)
        (target / f"{run.name}.json").write_text(json.dumps(figures, indent=2) + "\n")
        detail = f"{len(RESISTOR_LENGTHS)} resistors and {len(CAPACITOR_SIDES)} capacitors"
    return f"{run.name}: {detail}, {time.monotonic() - started:.1f} s"


def build(kit, out="build", jobs=None, corners=None, log=print):
    """Every run into a scratch folder under out/<kit>/, moved to out/<kit>/gmid only when all succeeded."""
    started = time.monotonic()
    chosen = kit.corners() if corners is None else [kit.corner(name) for name in corners]
    table_grid = grid(kit)
    runs = plan(kit, chosen)
    if jobs is None:
        jobs = min(len(os.sched_getaffinity(0)), len(runs))
    if jobs < 1:
        raise TableError(f"--jobs must be at least 1, not {jobs}")
    version = ngspice_version()

    folder = Path(out) / kit.name
    created = not folder.exists()
    folder.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=".gmid-", dir=folder))
    finished = False
    try:
        target = scratch / "gmid"
        target.mkdir()
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = [pool.submit(execute, kit, run, scratch / "runs" / run.name, target, table_grid)
                       for run in runs]
            try:
                for future in as_completed(futures):
                    log(future.result())
            except BaseException:
                for future in futures:
                    future.cancel()
                raise

        wall = time.monotonic() - started
        index = {
            "kit": kit.name,
            "corners": [vars(corner) for corner in chosen],
            "grid": {
                "width_um": table_grid.width, "lengths_um": list(table_grid.lengths), "vdd": kit.vdd,
                "vgs_step": float(table_grid.vgs[1] - table_grid.vgs[0]),
                "vds_step": float(table_grid.vds[1] - table_grid.vds[0]),
                "vgs_points": len(table_grid.vgs), "vds_points": len(table_grid.vds), "vsb": list(table_grid.vsb),
            },
            "seed": SEED,
            "ngspice": version,
            "runs": len(runs),
            "jobs": jobs,
            "wall_s": round(wall, 2),
            "files": sorted(path.name for path in target.iterdir()),
        }
        (target / "index.json").write_text(json.dumps(index, indent=2) + "\n")

        final = folder / "gmid"
        if final.exists():
            final.rename(scratch / "previous")
        target.rename(final)
        finished = True
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
        if created and not finished and not any(folder.iterdir()):
            folder.rmdir()
    log(f"tables {kit.name}: {len(runs)} runs in {wall:.1f} s wall, {jobs} jobs")
    return final
