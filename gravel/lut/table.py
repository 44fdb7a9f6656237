"""gm/ID table lookup"""

import json
import os
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from .common import TableError, temp_tag

AXES = ("l", "vgs", "vds", "vsb")
QUANTITIES = ("id_w", "gm_id", "gds_id", "cgg_w", "cgd_w", "vth", "vdsat")
# Interpolate the current in log space, where it is close to linear in VGS below threshold
LOG_QUANTITIES = ("id_w",)
# Round-off allowed at the edges of an axis
EDGE = 1e-9


def default_root():
    return Path(os.environ.get("GRAVEL_LUT", "build/lut"))


class Table:
    """One device at one corner and temperature."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"table missing: {path}; run gravel lut build")
        try:
            data = np.load(path, allow_pickle=False)
            self.meta = json.loads(str(data["meta"]))
            self.axes = {a: np.asarray(data[f"axis_{a}"], dtype=float) for a in AXES}
            self.values = {q: np.asarray(data[q], dtype=float) for q in QUANTITIES}
        except TableError:
            raise
        except Exception as error:
            raise TableError(f"table {path} could not be read: {error}") from error
        self.path = path
        self._validate()
        self._interpolators = {}

    def _validate(self):
        if tuple(self.meta.get("axes", ())) != AXES:
            raise TableError(f"{self.path}: axes are {self.meta.get('axes')}, expected {list(AXES)}")
        for name, axis in self.axes.items():
            if axis.ndim != 1 or axis.size < 2 or not np.all(np.diff(axis) > 0):
                raise TableError(f"{self.path}: axis {name} is not a rising list of two or more values")
        shape = tuple(self.axes[a].size for a in AXES)
        for name, values in self.values.items():
            if values.shape != shape:
                raise TableError(f"{self.path}: {name} has shape {values.shape}, expected {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{self.path}: {name} holds values that are not finite")
        if np.any(self.values["id_w"] <= 0):
            raise TableError(f"{self.path}: id_w is not positive everywhere")

    def _interpolator(self, quantity):
        if quantity not in QUANTITIES:
            raise TableError(f"unknown quantity {quantity!r}, use one of {', '.join(QUANTITIES)}")
        if quantity not in self._interpolators:
            values = self.values[quantity]
            if quantity in LOG_QUANTITIES:
                values = np.log(values)
            grid = tuple(self.axes[a] for a in AXES)
            self._interpolators[quantity] = RegularGridInterpolator(grid, values, method="linear",
                                                                    bounds_error=True)
        return self._interpolators[quantity]

    def point(self, **bias):
        """Return the bias as a point on the axes, refusing a missing, extra or outside value."""
        missing = [a for a in AXES if a not in bias]
        extra = [a for a in bias if a not in AXES]
        if missing or extra:
            raise TableError(f"bias needs exactly {', '.join(AXES)}; missing {missing}, unknown {extra}")
        point = []
        for a in AXES:
            value = float(bias[a])
            low, high = self.axes[a][0], self.axes[a][-1]
            if not np.isfinite(value) or value < low - EDGE or value > high + EDGE:
                raise TableError(f"{a} = {value:g} is outside the table ({low:g} to {high:g}) of {self.path.name}")
            point.append(min(max(value, low), high))
        return np.array(point)

    def lookup(self, quantity, **bias):
        value = float(self._interpolator(quantity)(self.point(**bias))[0])
        return float(np.exp(value)) if quantity in LOG_QUANTITIES else value

    def gm_id_curve(self, l, vds, vsb):
        """Return gm/ID at every VGS of the axis, at one L, VDS and VSB."""
        points = [self.point(l=l, vgs=v, vds=vds, vsb=vsb) for v in self.axes["vgs"]]
        return self._interpolator("gm_id")(np.array(points))

    def vgs_for(self, gm_id, l, vds, vsb):
        """Return the VGS that gives gm/ID, on the falling side above the gm/ID peak."""
        curve = self.gm_id_curve(l, vds, vsb)
        vgs = self.axes["vgs"]
        peak = int(np.argmax(curve))
        if gm_id > curve[peak]:
            raise TableError(f"gm/ID {gm_id:g} is above the table's peak {curve[peak]:.3g} at L={l:g}")
        if gm_id < curve[-1]:
            raise TableError(f"gm/ID {gm_id:g} is below the table's least {curve[-1]:.3g} at VGS={vgs[-1]:g}")
        falling = curve[peak:]
        if np.any(np.diff(falling) > 0):
            raise TableError(f"gm/ID does not fall monotonically with VGS above {vgs[peak]:g} V at L={l:g}")
        index = peak + int(np.searchsorted(-falling, -gm_id))
        if index == peak or curve[index] == gm_id:
            return float(vgs[index])

        def error(v):
            return self.lookup("gm_id", l=l, vgs=v, vds=vds, vsb=vsb) - gm_id

        return float(brentq(error, vgs[index - 1], vgs[index], xtol=1e-7))


@lru_cache(maxsize=64)
def _load(path, stamp):
    return Table(path)


def table(device, corner, temp, root=None):
    """Return the table of one device, corner and temperature."""
    root = Path(root) if root is not None else default_root()
    path = (root / f"{device}_{corner}_{temp_tag(float(temp))}.npz").resolve()
    if not path.is_file():
        known = sorted(p.stem for p in root.glob(f"{device}_*.npz")) if root.is_dir() else []
        raise TableError(f"no table for {device} at {corner}, {temp:g} °C in {root}"
                         + (f"; tables there: {', '.join(known)}" if known else "; run gravel lut build"))
    stat = path.stat()
    return _load(path, (stat.st_mtime_ns, stat.st_size))


def lookup(device, *, corner, temp, quantity, l, vgs, vds, vsb, root=None):
    """Return one quantity at one bias point, for example gm_id at l=4.0, vgs=1.3, vds=1.0, vsb=0.0."""
    return table(device, corner, temp, root).lookup(quantity, l=l, vgs=vgs, vds=vds, vsb=vsb)


def vgs_for(device, *, corner, temp, gm_id, l, vds, vsb, root=None):
    """Return the VGS at which a device has the given gm/ID."""
    return table(device, corner, temp, root).vgs_for(gm_id, l=l, vds=vds, vsb=vsb)


def width_for(device, *, corner, temp, gm_id, current, l, vds, vsb, root=None):
    """Return (W in um, VGS) of a device that carries current at the given gm/ID."""
    if not current > 0:
        raise TableError(f"current must be positive, got {current!r}")
    found = table(device, corner, temp, root)
    vgs = found.vgs_for(gm_id, l=l, vds=vds, vsb=vsb)
    id_w = found.lookup("id_w", l=l, vgs=vgs, vds=vds, vsb=vsb)
    return current / id_w, vgs
