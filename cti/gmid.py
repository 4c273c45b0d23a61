"""gm/ID lookups on the kit tables through pygmid, raising where pygmid would warn, extrapolate or return NaN."""

import contextlib
import io
from pathlib import Path

import numpy as np
import pygmid
from scipy.interpolate import PchipInterpolator

from .tables import FIELDS, TableError

AXES = ("L", "VGS", "VDS", "VSB", "W")
LOGARITHMIC = ("ID", "ID_W", "GM", "GMB", "GDS")    # rise with the current's exponential in weak inversion
TOLERANCE = 1e-9


class Table:
    def __init__(self, path):
        self.path = Path(path)
        self.name = self.path.name
        if not self.path.is_file():
            raise TableError(f"table {self.path} is missing")
        try:
            with contextlib.redirect_stdout(io.StringIO()):
                self.lookup = pygmid.Lookup(str(self.path))
        except Exception as error:
            # scipy raises several kinds of error on a damaged file
            raise TableError(f"table {self.path} is unreadable ({type(error).__name__}: {error})") from None
        missing = [field for field in AXES + FIELDS if field not in self.lookup]
        if missing:
            raise TableError(f"table {self.path} lacks {', '.join(missing)}")
        self.lengths = np.atleast_1d(self.lookup["L"]).astype(float)
        self.vgs_axis = np.atleast_1d(self.lookup["VGS"]).astype(float)
        self.vds_axis = np.atleast_1d(self.lookup["VDS"]).astype(float)
        self.vsb_axis = np.atleast_1d(self.lookup["VSB"]).astype(float)
        self.memo = {}                  # lookups repeat many times in one sizing

    @property
    def info(self):
        return "".join(np.atleast_1d(self.lookup["INFO"]).astype(str))

    # CHECKS

    def _length(self, length):
        matches = np.flatnonzero(np.abs(self.lengths - length) <= TOLERANCE)
        if not matches.size:
            grid = ", ".join(f"{value:g}" for value in self.lengths)
            raise TableError(f"{self.name}: L = {length} um is not a table length ({grid})")
        return float(self.lengths[matches[0]])

    def _within(self, label, value, axis):
        if not axis[0] - TOLERANCE <= value <= axis[-1] + TOLERANCE:
            raise TableError(f"{self.name}: {label} = {value} V is outside the table's {axis[0]:g} to {axis[-1]:g} V")

    def _bias(self, length, vds, vsb, vgs=None):
        length = self._length(length)
        self._within("VDS", vds, self.vds_axis)
        self._within("VSB", vsb, self.vsb_axis)
        if vgs is not None:
            self._within("VGS", vgs, self.vgs_axis)
        return length

    def _name(self, name):
        parts = name.upper().split("_")
        if len(parts) > 2 or any(part not in FIELDS + ("W",) for part in parts):
            raise TableError(f"{self.name}: '{name}' is not a stored field or a ratio of two")
        return "_".join(parts)

    def _call(self, what, bias, function, *args, **kwargs):
        """One pygmid call that must print nothing and give one finite number."""
        printed = io.StringIO()
        try:
            with contextlib.redirect_stdout(printed):
                result = function(*args, **kwargs)
        except (ValueError, IndexError) as error:
            raise TableError(f"{self.name}: {what} at {bias} failed in pygmid ({error})") from None
        warning = printed.getvalue().strip()
        if warning:
            raise TableError(f"{self.name}: {what} at {bias}: pygmid warns '{warning.splitlines()[0]}'")
        value = np.asarray(result, dtype=float).reshape(-1)
        if value.size != 1 or not np.isfinite(value).all():
            raise TableError(f"{self.name}: {what} at {bias} gives {result!r}, not one finite number")
        return float(value[0])

    def _remembered(self, key, compute, *args):
        if key not in self.memo:
            self.memo[key] = compute(*args)
        return self.memo[key]

    def _curve(self, name, length, vds, vsb):
        return self._remembered(("curve", name, float(length), float(vds), float(vsb)), self._sweep,
                                name, length, vds, vsb)

    def _sweep(self, name, length, vds, vsb):
        bias = f"L={length} um, VDS={vds} V, VSB={vsb} V"
        with contextlib.redirect_stdout(io.StringIO()):
            curve = np.atleast_1d(self.lookup.look_up(name, VGS=self.vgs_axis, L=length, VDS=vds, VSB=vsb))
        if curve.shape != self.vgs_axis.shape or not np.isfinite(curve).all():
            raise TableError(f"{self.name}: {name} over VGS at {bias} is not finite")
        return curve, bias

    # RANGES

    def _branch(self, length, vds, vsb):
        """gm/ID over VGS from its peak to the point before VDD, the part pygmid's ratio lookup reads."""
        length = self._bias(length, vds, vsb)
        curve, bias = self._curve("GM_ID", length, vds, vsb)
        peak = int(np.argmax(curve))
        branch, gates = curve[peak:-1], self.vgs_axis[peak:-1]
        if branch.size < 2:
            raise TableError(f"{self.name}: gm/ID peaks at the top of the VGS range at {bias}")
        return branch, gates, bias

    def gm_id_range(self, length, vds, vsb=0.0):
        branch, _, _ = self._branch(length, vds, vsb)
        return float(branch.min()), float(branch.max())

    def max_gm_id(self, length, vds, vsb=0.0):
        return self.gm_id_range(length, vds, vsb)[1]

    def _gm_id(self, gm_id, length, vds, vsb):
        branch, gates, bias = self._branch(length, vds, vsb)
        if not branch.min() <= gm_id <= branch.max():
            raise TableError(f"{self.name}: gm/ID = {gm_id} /V at {bias} is outside the table's "
                             f"{branch.min():.4g} to {branch.max():.4g} /V")
        return self._length(length), f"gm/ID={gm_id} /V, {bias}", branch, gates

    def _last_crossing(self, gm_id, branch, gates, bias):
        """VGS where gm/ID falls through the target for the last time, by pchip on that falling run."""
        breaks = np.flatnonzero(np.diff(branch) >= 0) + 1
        for run in reversed(np.split(np.arange(branch.size), breaks)):
            if run.size >= 2 and branch[run].min() <= gm_id <= branch[run].max():
                return float(PchipInterpolator(branch[run][::-1], gates[run][::-1])(gm_id))
        raise TableError(f"{self.name}: no falling run of gm/ID holds {gm_id} /V at {bias}")

    # LOOKUPS

    def vgs(self, gm_id, length, vds, vsb=0.0):
        length, bias, branch, gates = self._gm_id(gm_id, length, vds, vsb)
        if (np.diff(branch) < 0).all():
            return self._call("VGS", bias, self.lookup.look_upVGS, GM_ID=gm_id, L=length, VDS=vds, VSB=vsb)
        # a bump in the curve gives pygmid more than one crossing to mix, so the strong-inversion one is taken
        return self._last_crossing(gm_id, branch, gates, bias)

    def vgs_for_density(self, id_w, length, vds, vsb=0.0):
        return self._remembered(("density", float(id_w), float(length), float(vds), float(vsb)),
                                self._vgs_for_density, id_w, length, vds, vsb)

    def _inverse(self, curve, bias):
        """pchip of VGS over ID/W, the fit that pygmid's look_upVGS makes anew on every call."""
        if not (np.diff(curve) > 0).all():
            raise TableError(f"{self.name}: ID/W does not rise steadily with VGS at {bias}")
        return PchipInterpolator(curve, self.vgs_axis)

    def _vgs_for_density(self, id_w, length, vds, vsb=0.0):
        length = self._bias(length, vds, vsb)
        curve, bias = self._curve("ID_W", length, vds, vsb)
        inverse = self._remembered(("inverse", length, float(vds), float(vsb)), self._inverse, curve, bias)
        if not curve[0] <= id_w <= curve[-1]:
            raise TableError(f"{self.name}: ID/W = {id_w} A/um at {bias} is outside the table's "
                             f"{curve[0]:.4g} to {curve[-1]:.4g} A/um")
        vgs = float(inverse(id_w))
        if not np.isfinite(vgs):
            raise TableError(f"{self.name}: VGS at ID/W={id_w} A/um, {bias} is not finite")
        return vgs

    def value(self, name, length, vgs, vds, vsb=0.0):
        """A stored field, or a ratio of two such as GM_ID, at a bias."""
        return self._remembered(("value", name, float(length), float(vgs), float(vds), float(vsb)), self._value,
                                name, length, vgs, vds, vsb)

    def _value(self, name, length, vgs, vds, vsb=0.0):
        name = self._name(name)
        length = self._bias(length, vds, vsb, vgs)
        bias = f"VGS={vgs} V, L={length} um, VDS={vds} V, VSB={vsb} V"
        if name in LOGARITHMIC:
            fit, positive = self._remembered(("log", name, length, float(vds), float(vsb)), self._log_fit,
                                             name, length, vds, vsb)
            step = min(int(np.searchsorted(self.vgs_axis, vgs, side="right")) - 1, self.vgs_axis.size - 2)
            between = np.abs(self.vgs_axis - vgs).min() > TOLERANCE
            if between and positive[max(step - 1, 0):step + 3].all():
                value = float(np.exp(fit(vgs)))
                if not np.isfinite(value):
                    raise TableError(f"{self.name}: {name} at {bias} is not finite")
                return value
        return self._call(name, bias, self.lookup.look_up, name, VGS=vgs, L=length, VDS=vds, VSB=vsb)

    def _log_fit(self, name, length, vds, vsb):
        """pchip of the log of a current or conductance over the VGS axis, and where it is positive.

        A straight line between grid points reads a subthreshold current up to 8.5 % high midway. The fit of
        one grid step rests on the two points on either side, so it is used only where all four are positive.
        Elsewhere (the VDS = 0 row of ID, PSP's negative gm and gmb near VGS = 0) and on the grid points,
        pygmid's reading is kept.
        """
        curve, _ = self._curve(name, length, vds, vsb)
        positive = curve > 0
        logged = np.log(np.where(positive, curve, 1.0))
        return PchipInterpolator(self.vgs_axis, logged, extrapolate=False), positive

    def at_gm_id(self, name, gm_id, length, vds, vsb=0.0):
        """A ratio by pygmid's ratio lookup, or any field at the VGS of that gm/ID where pygmid cannot serve."""
        name = self._name(name)
        length, bias, branch, _ = self._gm_id(gm_id, length, vds, vsb)
        if "_" not in name or not (np.diff(branch) < 0).all():
            return self.value(name, length, self.vgs(gm_id, length, vds, vsb), vds, vsb)
        return self._call(name, bias, self.lookup.look_up, name, GM_ID=gm_id, L=length, VDS=vds, VSB=vsb)

    def ratio(self, num, den, gm_id, length, vds, vsb=0.0):
        return self.at_gm_id(f"{num}_{den}", gm_id, length, vds, vsb)

    def id_w(self, gm_id, length, vds, vsb=0.0):
        return self.at_gm_id("ID_W", gm_id, length, vds, vsb)


def path(kit, device, corner, folder="build"):
    name = kit if isinstance(kit, str) else kit.name
    return Path(folder) / name / "gmid" / f"{device}_{corner}.mat"


def load(kit, device, corner, folder="build"):
    return Table(path(kit, device, corner, folder))
