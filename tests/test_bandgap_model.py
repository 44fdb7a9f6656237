"""Bandgap core model and bench checks"""

import json
import math
import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest
from scipy import constants

from gravel import kit as kits
from gravel.bandgap import bench
from gravel.bandgap.model import Core, CoreModel, Device, ModelError
from gravel.card import Card
from gravel.lut import npn, res
from gravel.lut.common import RES_DEVICE
from gravel.spice import SimulationError, run_one

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bandgap"
FAULTS = ROOT / "tests" / "faults"
FIT_FILE = f"{npn.NAME}_fit.json"
RES_TABLE = f"{RES_DEVICE}.csv"
N = 24

# The hand figure is nF(T) VT ln(N) / (Re (1 + 1/beta2)) from the card and the tables alone. It
# leaves out the parasitic rb and re (0.055 % of IC here), the Early factor of beta2 (0.027 %) and
# the high-injection knee of the card (about 0.035 %), and takes 1/beta linear in ln IC between the
# 10 nA and 0.1 uA sweeps, which reads beta2 2 % below the model's interpolation (0.063 %). It sits
# 0.18 % below the model's IC in all, and each planted model fault moves the model's IC 0.53 % or
# more off it.
HAND_TOLERANCE = 0.003
HAND_TEMP = 25.0
HAND_VIEW = "nom"
HAND_CORE = {"re_units": 18, "r2_units": 111, "r3_units": 100, "n": N}
MODEL_FAULTS = ("model_re_doubled", "model_nf_dropped", "model_nf_and_base_dropped")

# Print the model's IC at the hand point, run with the gravel package first on PYTHONPATH
MODEL_PROBE = """
import json, sys
from gravel.bandgap import model
core = model.Core(**json.loads(sys.argv[3]))
device = model.Device.load(sys.argv[2], root=sys.argv[1])
print(f"module = {model.__file__}")
print(f"ic = {float(model.CoreModel(device, core, rb_hint=0.0).value('ic', float(sys.argv[4]), 0.0))!r}")
"""


def beta_between_sweeps(tables, current):
    """Return beta at HAND_TEMP with 1/beta linear in ln IC between the 10 nA and 0.1 uA sweeps."""
    low, high = 1e-8, 1e-7
    if not low <= current <= high:
        raise ValueError(f"IC = {current:g} A lies outside the {low:g} to {high:g} A sweeps")
    weight = math.log(current / low) / math.log(high / low)
    inverse = (1 - weight) / npn.beta(HAND_VIEW, low, HAND_TEMP, tables) \
        + weight / npn.beta(HAND_VIEW, high, HAND_TEMP, tables)
    return 1 / inverse


def hand_ic(tables):
    """Return nF(T) VT ln(N) / (Re (1 + 1/beta2)) of HAND_CORE, with beta2 taken at its own IC / N."""
    card = Card("models_bjt.spice", npn.SUBCKT, kits.RES_SECTIONS[HAND_VIEW])
    nf, tnf1, tnf2, tref = (card.value(name, model=f"{npn.SUBCKT}_model") for name in ("nf", "tnf1", "tnf2", "tref"))
    dt = HAND_TEMP - tref
    emission = nf * (1 + tnf1 * dt + tnf2 * dt ** 2)
    vt = constants.k * (HAND_TEMP + constants.zero_Celsius) / constants.e
    re_ohm = HAND_CORE["re_units"] * res.resistance(HAND_VIEW, HAND_TEMP, tables)

    # iterate on beta2, which moves slowly with the current
    ic = 1e-6
    for _ in range(4):
        beta2 = beta_between_sweeps(tables, ic / N)
        ic = emission * vt * math.log(N) / (re_ohm * (1 + 1 / beta2))
    print(f"hand: nF {emission:.6f}, Re {re_ohm / 1e3:.4f} kOhm, beta2 {beta2:.3f} at {ic / N * 1e9:.2f} nA", flush=True)
    return ic


def model_ic(tables):
    device = Device.load(HAND_VIEW, root=tables)
    return float(CoreModel(device, Core(**HAND_CORE), rb_hint=0.0).value("ic", HAND_TEMP, 0.0))


def patched_model_ic(tables, folder, fault):
    """Return the IC of a copy of the gravel package with one planted fault, run in a process of its own."""
    patch = FAULTS / f"{fault}.patch"
    assert patch.read_text().startswith("Deliberate test bug"), f"{patch.name} does not say it is a test bug"
    shutil.copytree(ROOT / "gravel", folder / "gravel", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=folder,
                             capture_output=True, text=True)
    if applied.returncode != 0:
        pytest.fail(f"{patch.name} does not apply: {applied.stdout}{applied.stderr}")
    environment = {**os.environ, "PYTHONPATH": str(folder), "PYTHONDONTWRITEBYTECODE": "1"}
    run = subprocess.run([sys.executable, "-c", MODEL_PROBE, str(Path(tables).resolve()), HAND_VIEW,
                          json.dumps(HAND_CORE), f"{HAND_TEMP:g}"],
                         cwd=folder, env=environment, capture_output=True, text=True)
    if run.returncode != 0:
        pytest.fail(f"the model of {patch.name} did not run: {run.stderr[-600:]}")
    values = dict(line.split(" = ", 1) for line in run.stdout.splitlines() if " = " in line)
    assert Path(values["module"]).resolve().is_relative_to(folder.resolve()), \
        f"the probe read {values['module']}, not the patched copy"
    return float(values["ic"])


def test_ptat_current_matches_hand(tables):
    ic = model_ic(tables)
    hand = hand_ic(tables)
    deviation = ic / hand - 1
    print(f"{HAND_VIEW}, Re {HAND_CORE['re_units']} units, Rb 0, {HAND_TEMP:g} °C: model IC {ic * 1e6:.5f} uA, "
          f"hand {hand * 1e6:.5f} uA, model {deviation:+.3%} off the hand figure", flush=True)
    assert abs(deviation) <= HAND_TOLERANCE, \
        f"model IC {ic * 1e6:.5f} uA is {deviation:+.3%} off the hand figure {hand * 1e6:.5f} uA, " \
        f"outside the hand tolerance of {HAND_TOLERANCE:.1%}"


@pytest.mark.parametrize("fault", MODEL_FAULTS)
def test_hand_figure_refuses_a_planted_model_fault(tables, tmp_path, fault):
    hand = hand_ic(tables)
    print(f"applying {fault}.patch to a copy of gravel in {tmp_path}", flush=True)
    ic = patched_model_ic(tables, tmp_path, fault)
    deviation = ic / hand - 1
    print(f"{fault}: model IC {ic * 1e6:.5f} uA, {deviation:+.3%} off the hand figure {hand * 1e6:.5f} uA", flush=True)
    assert abs(deviation) > HAND_TOLERANCE, f"{fault}: the patched model stays within the hand tolerance"


# The hand loop repeats the model's terms with plain floats and iterates to the current, so only the
# model's own passes lie between the two (about 1e-6 of IC). At 125 °C, beta taken at the 27 °C
# current moves IC by about 0.05 % and a dropped knee by about 0.08 %.
LOOP_TOLERANCE = 2e-5
LOOP_CORE = Core(re_units=18, r2_units=110, r3_units=100, n=N)
LOOP_RB_UNITS = 34


def loop_ic(device, core, rb, temp_c, own=True, knee=True):
    """Return IC of the loop through both bases, with beta, VCB and the knee at the current or at its 27 °C value."""
    card = device.card
    kelvin = temp_c + constants.zero_Celsius
    tref = card["tref"] + constants.zero_Celsius
    dt = kelvin - tref
    vt = constants.k * kelvin / constants.e
    nf = card["nf"] * (1 + card["tnf1"] * dt + card["tnf2"] * dt ** 2)
    saturation = card["is"] * math.exp((kelvin / tref - 1) * card["eg"] / vt + card["xti"] * math.log(kelvin / tref)) \
        * (1 + card["tis1"] * dt + card["tis2"] * dt ** 2)
    inverse_knee = 1 / (card["ikf"] * (1 + card["tikf1"] * dt + card["tikf2"] * dt ** 2)) if knee else 0.0
    scale = device.scale(temp_c)
    re_ohm = core.re_units * device.unit_r27 * scale
    rb_ohm = rb * scale
    fixed = None if own else loop_ic(device, core, rb, 27.0)

    ic = 1e-6
    for _ in range(40):
        at = ic if own else fixed
        vcb2 = core.vc - nf * vt * math.log(at / saturation)
        fitted1 = float(device.beta_expr(kelvin, at))
        early1 = 1 + (vcb2 + rb_ohm * at / fitted1) / card["vaf"]
        early2 = 1 + vcb2 / card["vaf"]
        beta1 = fitted1 * early1
        beta2 = float(device.beta_expr(kelvin, at / core.n)) * early2
        knee1 = 1 + at * inverse_knee / early1
        knee2 = 1 + at * inverse_knee / (core.n * early2)
        ptat = nf * vt * math.log(core.n * early2 / early1 * knee1 / knee2)
        denominator = re_ohm * (1 + 1 / beta2) - rb_ohm / beta1 + (1 + 1 / beta2) * card["re"] / core.n \
            + card["rb"] / (core.n * beta2) - card["rb"] / beta1 - (1 + 1 / beta1) * card["re"]
        ic = ptat / denominator
    return ic


@pytest.fixture(scope="module")
def loop_model(tables):
    device = Device.load("nom", root=tables)
    rb = LOOP_RB_UNITS * device.unit_r27
    print(f"building the nom model with Rb {rb / 1e3:.2f} kOhm", flush=True)
    return device, rb, CoreModel(device, LOOP_CORE, rb_hint=rb)


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 125.0])
def test_ic_takes_beta_and_knee_at_its_own_current(loop_model, temp_c):
    device, rb, model = loop_model
    ic = float(model.value("ic", temp_c, rb))
    hand = loop_ic(device, LOOP_CORE, rb, temp_c)
    print(f"{temp_c:g} °C: model IC {ic * 1e6:.6f} uA, hand loop {hand * 1e6:.6f} uA ({ic / hand - 1:+.2e})",
          flush=True)
    assert ic == pytest.approx(hand, rel=LOOP_TOLERANCE)

    # check that the tolerance would catch each planted simplification
    planted = {"knee left out": loop_ic(device, LOOP_CORE, rb, temp_c, knee=False)}
    if temp_c != 27.0:
        planted["beta, VCB and knee at the 27 °C current"] = loop_ic(device, LOOP_CORE, rb, temp_c, own=False)
    for label, wrong in planted.items():
        print(f"{label}: hand IC {wrong * 1e6:.6f} uA ({wrong / hand - 1:+.3%})", flush=True)
        assert abs(wrong / hand - 1) > LOOP_TOLERANCE, label


def test_knee_other_than_half_power_fails(tables):
    device = Device.load("nom", root=tables)
    bent = replace(device, card=dict(device.card, nkf=0.6))
    print("building the model with nkf = 0.6 must fail", flush=True)
    with pytest.raises(ModelError, match="nkf") as caught:
        CoreModel(bent, LOOP_CORE, rb_hint=150e3)
    print(f"refused: {caught.value}", flush=True)


# Device data

def copy_tables(tables, folder, leave_out=()):
    """Copy the plain files of the table build, leaving out the transistor tables and run folders."""
    folder.mkdir()
    for path in Path(tables).iterdir():
        if path.is_file() and path.suffix != ".npz" and path.name not in leave_out:
            shutil.copy2(path, folder / path.name)
    return folder


def test_copied_tables_load(tables, tmp_path):
    root = copy_tables(tables, tmp_path / "lut")
    print(f"loading nom from the copy in {root}", flush=True)
    assert Device.load("nom", root=root).unit_r27 == pytest.approx(Device.load("nom", root=tables).unit_r27)


@pytest.mark.parametrize("name", [FIT_FILE, RES_TABLE])
def test_missing_device_file_fails(tables, tmp_path, name):
    root = copy_tables(tables, tmp_path / "lut", leave_out=(name,))
    print(f"loading nom without {name} must fail", flush=True)
    with pytest.raises(ModelError) as caught:
        Device.load("nom", root=root)
    print(f"refused: {caught.value}", flush=True)
    assert name in str(caught.value)


def test_garbled_fit_fails(tables, tmp_path):
    root = copy_tables(tables, tmp_path / "lut")
    path = root / FIT_FILE
    text = path.read_text()
    json.loads(text)
    path.write_text(text[: len(text) // 2])
    print(f"loading nom with {FIT_FILE} cut in half must fail", flush=True)
    with pytest.raises(ModelError) as caught:
        Device.load("nom", root=root)
    print(f"refused: {caught.value}", flush=True)
    assert FIT_FILE in str(caught.value) and "JSON" in str(caught.value)


def test_unknown_view_fails(tables):
    print("loading view nokit must fail", flush=True)
    with pytest.raises(ModelError, match="nokit"):
        Device.load("nokit", root=tables)


# Bench runs

def one_core():
    return [bench.Core("k0", 18, rb_length=30.0)]


def bench_job(name, cores, include=None):
    """Return a one-point bench job, with a fixed deck fragment included ahead of the control block."""
    job = bench.job(name, f"bandgap core, {name}", cores, "tt", sweep=None)
    if include is not None:
        assert job.deck.count(".control\n") == 1
        job.deck = job.deck.replace(".control\n", f".include {CASES / include}\n\n.control\n")
    return job


@pytest.fixture(scope="module")
def stuck(tmp_path_factory):
    """Run a bench core beside a node with no DC solution; return the error and the run folder."""
    folder = tmp_path_factory.mktemp("bench") / "stuck"
    print("running a bench that cannot reach an operating point", flush=True)
    with pytest.raises(SimulationError) as caught:
        run_one(bench_job("stuck", one_core(), include="no_solution.inc"), folder)
    print(f"run_one raised: {caught.value}", flush=True)
    return str(caught.value), folder


def test_failed_operating_point_raises(stuck):
    message, folder = stuck
    log = (folder / "ngspice.out").read_text().lower()
    assert message.startswith("stuck: ")
    assert "timestep too small" in log and "could not be simulated" in log
    assert not (folder / bench.OP_RAW).exists()


def test_failed_operating_point_names_complaint(stuck):
    message, _ = stuck
    complaints = ("timestep too small", "could not be simulated", "no convergence", "dc solution failed")
    assert any(complaint in message.lower() for complaint in complaints), message


@pytest.fixture(scope="module")
def single(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench") / "one"
    print("running one core at 27 °C", flush=True)
    return run_one(bench_job("one", one_core()), folder)


def test_single_core_reads(single):
    result = bench.read(single, one_core(), sweep=None)["k0"]
    print(f"k0: IC {result.ic * 1e6:.4f} uA, VB {result.vb:.4f} V, Rb {result.rb / 1e3:.2f} kOhm", flush=True)
    assert 0.5e-6 < result.ic < 2e-6
    assert 0.6 < result.vb < 0.85
    assert result.rb > 0


def test_missing_core_trace_fails(single):
    cores = one_core() + [bench.Core("k1", 18, rb_length=30.0)]
    print("reading core k1, which the deck does not hold, must fail", flush=True)
    with pytest.raises(SimulationError, match=r"core k1: trace v\(k1_vb\) missing") as caught:
        bench.read(single, cores, sweep=None)
    print(f"refused: {caught.value}", flush=True)


def test_missing_sweep_fails(single):
    print("reading a temperature sweep from a bench run without one must fail", flush=True)
    with pytest.raises(SimulationError, match=bench.SWEEP_RAW):
        bench.read(single, one_core())


def test_dead_core_fails(tmp_path):
    cores = one_core()
    print("running a core started from ramped supplies, which stays at zero current", flush=True)
    folder = run_one(bench_job("dead", cores, include="dead_start.inc"), tmp_path / "dead")
    with pytest.raises(SimulationError, match="did not reach its working point") as caught:
        bench.read(folder, cores, sweep=None)
    print(f"refused: {caught.value}", flush=True)
