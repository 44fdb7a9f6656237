"""MOS gm/ID table sweeps"""

import json

import numpy as np

from ..spice import Job, SimulationError, read_raw
from .common import header, temp_tag

# Table grid. It covers the operating points of the bandgap and comparator devices and no more,
# because the whole CI run must end within 60 minutes on two cores.
GRID = {
    "l": (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0),
    "vgs": tuple(np.round(np.arange(0.0, 3.6 + 1e-9, 0.025), 4)),
    "vds": (0.025, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0, 3.6),
    "vsb": (0.0, 0.25, 0.5, 1.0, 1.5, 2.0),
}
AXES = ("l", "vgs", "vds", "vsb")
WIDTH = 5.0
QUANTITIES = ("id_w", "gm_id", "gds_id", "cgg_w", "cgd_w", "vth", "vdsat")
UNITS = {"id_w": "A/um", "gm_id": "1/V", "gds_id": "1/V", "cgg_w": "F/um", "cgd_w": "F/um",
         "vth": "V", "vdsat": "V"}
# Operating-point values saved for each device
OP_PARAMS = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgd", "cgdo", "cgso", "cgbo")


def polarity(device):
    return -1.0 if device.startswith("pfet") else 1.0


def instance(index, device):
    return f"m.xm{index}.msky130_fd_pr__{device}"


def table_name(device, corner, temp):
    return f"{device}_{corner}_{temp_tag(temp)}"


def deck(device, corner, temp, grid=GRID, kit="sky130A"):
    """Return a deck that sweeps VGS and VDS for every L at each VSB, writing one raw file per VSB."""
    sign = polarity(device)
    vgs, vds = grid["vgs"], grid["vds"]
    lines = [header(f"{device} table at {corner} {temp:g} C", corner, temp, kit).rstrip("\n")]
    lines.append("* bias, in magnitudes times the polarity")
    lines.append("vgs g 0 0")
    lines.append("vds d 0 0")
    lines.append("vsb b 0 0")
    lines.append("* one device for each length, all on the same nodes")
    for index, length in enumerate(grid["l"]):
        lines.append(f"xm{index} d g 0 b sky130_fd_pr__{device} w={WIDTH:g} l={length:g}")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("set filetype=binary")
    saves = [f"@{instance(i, device)}[{p}]" for i in range(len(grid["l"])) for p in OP_PARAMS]
    lines.append("save " + " ".join(saves))
    # Sweep VGS in the inner loop so that each step starts from its neighbour's solution.
    vgs_step = vgs[1] - vgs[0]
    if not np.allclose(np.diff(vgs), vgs_step):
        raise ValueError("the VGS axis must be evenly spaced")
    for k, vsb in enumerate(grid["vsb"]):
        lines.append(f"alter vsb dc = {-sign * vsb:g}")
        for j, vd in enumerate(vds):
            lines.append(f"alter vds dc = {sign * vd:g}")
            lines.append(f"dc vgs {sign * vgs[0]:g} {sign * vgs[-1]:g} {sign * vgs_step:g}")
            lines.append(f"write vsb{k}_vds{j}.raw")
            lines.append("destroy all")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def outputs(grid=GRID):
    return [f"vsb{k}_vds{j}.raw" for k in range(len(grid["vsb"])) for j in range(len(grid["vds"]))]


def jobs(config):
    result = []
    for device in config.devices:
        for corner in config.corners:
            for temp in config.temps:
                result.append(Job(table_name(device, corner, temp), deck(device, corner, temp, kit=config.kit),
                                  outputs()))
    return result


def _trace(traces, name):
    for key in (name, f"i({name})", f"v({name})"):
        if key in traces:
            return traces[key]
    raise SimulationError(f"trace {name} missing from the raw file")


def assemble(device, folder, grid=GRID):
    """Read a sweep's raw files into arrays shaped (l, vgs, vds, vsb)."""
    shape = tuple(len(grid[a]) for a in AXES)
    raw = {p: np.full(shape, np.nan) for p in OP_PARAMS}
    for k in range(len(grid["vsb"])):
        for j in range(len(grid["vds"])):
            traces = read_raw(folder / f"vsb{k}_vds{j}.raw")
            for i in range(len(grid["l"])):
                for p in OP_PARAMS:
                    values = _trace(traces, f"@{instance(i, device)}[{p}]")
                    if values.shape != (len(grid["vgs"]),):
                        raise SimulationError(f"{folder.name}: {p} has {values.size} points, "
                                              f"expected {len(grid['vgs'])}")
                    raw[p][i, :, j, k] = values
    width = WIDTH
    # The kit's pfet reports its drain current, VTH and VDSAT as magnitudes, as the nfet does.
    ident = raw["id"]
    with np.errstate(divide="ignore", invalid="ignore"):
        tables = {
            "id_w": ident / width,
            "gm_id": raw["gm"] / ident,
            "gds_id": raw["gds"] / ident,
            # Add the overlap charges, which the intrinsic cgg and cgd leave out.
            "cgg_w": (raw["cgg"] + raw["cgdo"] + raw["cgso"] + raw["cgbo"]) / width,
            "cgd_w": (raw["cgdo"] - raw["cgd"]) / width,
            "vth": raw["vth"],
            "vdsat": raw["vdsat"],
        }
    for name, values in tables.items():
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"{folder.name}: {name} holds values that are not finite")
    if np.any(tables["id_w"] <= 0):
        raise SimulationError(f"{folder.name}: drain current is not positive everywhere on the grid")
    return tables


def write_table(path, device, corner, temp, tables, grid=GRID, kit="sky130A"):
    meta = {"device": device, "corner": corner, "temp": temp, "kit": kit, "width_um": WIDTH,
            "axes": list(AXES), "quantities": list(QUANTITIES), "units": UNITS,
            "polarity": "magnitudes"}
    arrays = {f"axis_{a}": np.asarray(grid[a], dtype=float) for a in AXES}
    arrays.update({q: tables[q] for q in QUANTITIES})
    np.savez(path, meta=json.dumps(meta), **arrays)


def collect(config, folders):
    written = []
    for device in config.devices:
        for corner in config.corners:
            for temp in config.temps:
                name = table_name(device, corner, temp)
                tables = assemble(device, folders[name])
                path = config.out / f"{name}.npz"
                write_table(path, device, corner, temp, tables, kit=config.kit)
                written.append(path)
    return written
