"""Mismatch coefficient tests"""

import csv
import json
import math
import re
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest
from scipy import constants

from gravel import kit
from gravel.card import Card
from gravel.lut import mismatch
from gravel.lut.common import MOS_DEVICES, NPN_DEVICE, RES_DEVICE, Config
from gravel.spice import Job, SimulationError, read_raw, run_jobs

FIXTURES = Path(__file__).resolve().parent / "fixtures" / "lut" / "mismatch"

# A 200-pair sigma scatters by about 1 / sqrt(2 * 199) = 5.0 % and the three-size fit by about 2.9 %,
# so three standard errors (15 % and 8.7 %) lie inside these limits. Both limits lie below
# (sqrt(2) - 1) / (sqrt(2) + 1) = 17.2 %, so a value that passes fails once it is multiplied or
# divided by sqrt(2), the slip between a pair and a single device.
SIZE_TOLERANCE = 0.17
FIT_TOLERANCE = 0.12


# hand calculations from the card, for a pair: one instance's step at one sigma of its draw, times sqrt(2)

@lru_cache(maxsize=None)
def card(file, device):
    return Card(file, mismatch.subckt(device), mismatch.SECTION)


@lru_cache(maxsize=None)
def subckt_text(file, device):
    name = mismatch.subckt(device)
    text = kit.model_file(file).read_text()
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\s+{name}\b", text, re.M | re.S)
    if not found:
        raise ValueError(f"{name} not found in {file}")
    return "\n".join(line for line in found.group(0).splitlines() if not line.lstrip().startswith("*"))


def hand_dvth(device, w, l):
    """Return sigma of delta VTH of a pair in mV, from the delvto of the subckt's device line."""
    text = subckt_text("models_fet.spice", device)
    assert text.count("AGAUSS") == 1, f"{device}: the card draws more than delvto"
    term = re.search(r"delvto\s*=\s*(\{[^}]*AGAUSS[^}]*\})", text)
    assert term, f"{device}: delvto holds no mismatch draw"
    fet = card("models_fet.spice", device)
    size = dict(w=w, l=l, mult=1.0)
    single = fet.evaluate(term.group(1), draw=1, **size) - fet.evaluate(term.group(1), **size)
    return math.sqrt(2) * 1e3 * single


def hand_dr(w, l):
    """Return sigma of delta R / R of a pair in %, from the body and the two heads of the subckt."""
    text = subckt_text("models_resistors.spice", RES_DEVICE)
    assert re.search(r"^rend1 r0 t1 reshead r = \{rhead\}$", text, re.M)
    assert re.search(r"^rend2 t2 r1 reshead r = \{rhead\}$", text, re.M)
    assert re.search(r"^rbody t1 t2 resbody r = \{rbody\*", text, re.M)
    resistor = card("models_resistors.spice", RES_DEVICE)
    size = dict(w=w, l=l, mult=1.0)
    nominal = {name: resistor.value(name, **size) for name in ("rbody", "rhead")}
    step = {name: resistor.value(name, draw=1, **size) - nominal[name] for name in nominal}

    # Both heads share one draw, so their steps add.
    single = math.hypot(step["rbody"], 2 * step["rhead"]) / (nominal["rbody"] + 2 * nominal["rhead"])
    return math.sqrt(2) * 100 * single


def hand_dvbe():
    """Return sigma of delta VBE of a pair in mV at equal IC, from the IS draw of the subckt."""
    text = subckt_text("models_bjt.spice", NPN_DEVICE)
    assert re.search(r"\bis\s*=\s*'[^']*\*var_is'", text)
    npn = card("models_bjt.spice", NPN_DEVICE)
    single = npn.value("var_is", draw=1, mult=1.0) / npn.value("var_is", mult=1.0) - 1
    nf = npn.value("nf", model=f"{mismatch.subckt(NPN_DEVICE)}_model")
    thermal = constants.k * (mismatch.TEMP + constants.zero_Celsius) / constants.e
    return math.sqrt(2) * 1e3 * nf * thermal * math.log1p(single)


def close(measured, expected, tolerance):
    return abs(measured / expected - 1) <= tolerance


def check_against_card(label, measured, expected, tolerance):
    """Assert that measured lies within tolerance of the card and that a sqrt(2) slip either way does not."""
    print(f"{label}: {measured / expected:.3f} of the card, "
          f"x sqrt(2) {math.sqrt(2) * measured / expected:.3f}, / sqrt(2) {measured / expected / math.sqrt(2):.3f}, "
          f"limit {1 - tolerance:.2f} to {1 + tolerance:.2f}")
    assert close(measured, expected, tolerance), f"{label}: {measured:.4g} against the card's {expected:.4g}"
    assert not close(math.sqrt(2) * measured, expected, tolerance), f"{label}: measured x sqrt(2) passes too"
    assert not close(measured / math.sqrt(2), expected, tolerance), f"{label}: measured / sqrt(2) passes too"


# the mismatch part of the table build (make lut), shared by the tests below

@pytest.fixture(scope="module")
def full_run(tables):
    config = Config(out=tables)
    folders = {mismatch.job_name(device): config.runs / mismatch.job_name(device) for device in mismatch.DEVICES}
    print(f"reading the mismatch part of the table build in {tables}", flush=True)
    return config, folders, mismatch.load_mismatch(tables)


def test_jobs_follow_the_part_interface():
    config = Config(out=Path("unused"))
    jobs = mismatch.jobs(config)
    names = [job.name for job in jobs]
    print("jobs:", ", ".join(names))
    assert len(set(names)) == len(names) == 4
    for job in jobs:
        device = job.name.removeprefix("mismatch_")
        lines = job.deck.splitlines()
        instances = [line for line in lines if line.startswith("xs")]
        print(f"{job.name}: {len(instances)} instances, seed {mismatch.SEEDS[device]}")
        assert lines[0].startswith(device) and not lines[0].startswith((".", "*"))
        assert "set num_threads=1" in lines
        assert f".options seed={mismatch.SEEDS[device]}" in lines
        assert f".lib {kit.model_lib()} tt_mm" in lines
        assert len(instances) == 2 * mismatch.SAMPLES * len(mismatch.sizes(device))
        assert not any(re.search(r"\sm\s*=", line) for line in instances)
        assert job.outputs == [mismatch.RAW]


def test_vth_coefficient_matches_card(full_run):
    _, _, document = full_run
    for device in MOS_DEVICES:
        record = document["devices"][device]
        for row in record["sizes"]:
            expected = hand_dvth(device, row["w_um"], row["l_um"])
            label = f"{device} W={row['w_um']:g} L={row['l_um']:g}"
            print(f"{label}: sigma dVTH {row['sigma_dvth']:.3f} mV, card {expected:.3f} mV")
            check_against_card(label, row["sigma_dvth"], expected, SIZE_TOLERANCE)
        fitted = record["coefficients"]["a_vt"]["value"]
        expected = hand_dvth(device, 1.0, 1.0)
        print(f"{device}: A_VT {fitted:.2f} mV um, card {expected:.2f} mV um, "
              f"A_beta {record['coefficients']['a_beta']['value']:.3f} % um")
        check_against_card(f"{device} A_VT", fitted, expected, FIT_TOLERANCE)


def test_resistor_coefficient_matches_card(full_run):
    _, _, document = full_run
    record = document["devices"][RES_DEVICE]
    expected_sigmas = []
    for row in record["sizes"]:
        expected = hand_dr(row["w_um"], row["l_um"])
        expected_sigmas.append(expected)
        label = f"{RES_DEVICE} W={row['w_um']:g} L={row['l_um']:g}"
        print(f"{label}: sigma dR/R {row['sigma_dr']:.3f} %, card {expected:.3f} %")
        check_against_card(label, row["sigma_dr"], expected, SIZE_TOLERANCE)
    areas = [row["area_um2"] for row in record["sizes"]]
    fitted = record["coefficients"]["a_r"]["value"]
    expected = mismatch.pelgrom(areas, expected_sigmas)
    print(f"{RES_DEVICE}: A_R {fitted:.2f} % um, card {expected:.2f} % um")
    check_against_card(f"{RES_DEVICE} A_R", fitted, expected, FIT_TOLERANCE)


def test_npn_spread_matches_card(full_run):
    _, _, document = full_run
    measured = document["devices"][NPN_DEVICE]["coefficients"]["sigma_dvbe"]["value"]
    expected = hand_dvbe()
    print(f"{NPN_DEVICE}: sigma dVBE {measured:.4f} mV at 1 uA, card {expected:.4f} mV")
    check_against_card(f"{NPN_DEVICE} sigma dVBE", measured, expected, SIZE_TOLERANCE)


def test_hand_checks_refuse_a_factor_of_two():
    expected = hand_dvth("nfet_g5v0d10v5", 4.0, 4.0)
    print(f"card sigma dVTH at 16 um2: {expected:.3f} mV")
    for tolerance in (SIZE_TOLERANCE, FIT_TOLERANCE):
        assert not close(2 * expected, expected, tolerance)
        assert not close(expected / 2, expected, tolerance)
        assert not close(math.sqrt(2) * expected, expected, tolerance)
        assert not close(expected / math.sqrt(2), expected, tolerance)


def test_close_edges():
    for tolerance in (SIZE_TOLERANCE, FIT_TOLERANCE):
        print(f"limit {100 * tolerance:.0f} %: 0.1 % inside passes, 0.1 % outside fails, on both sides")
        assert close(1 + tolerance - 0.001, 1.0, tolerance) and close(1 - tolerance + 0.001, 1.0, tolerance)
        assert not close(1 + tolerance + 0.001, 1.0, tolerance)
        assert not close(1 - tolerance - 0.001, 1.0, tolerance)


def test_tolerances_sit_between_chance_and_a_sqrt2_slip():
    size_error = 1 / math.sqrt(2 * (mismatch.SAMPLES - 1))
    slip_limit = (math.sqrt(2) - 1) / (math.sqrt(2) + 1)
    print(f"{mismatch.SAMPLES} pairs: standard error {100 * size_error:.1f} % at one size, "
          f"a limit above {100 * slip_limit:.1f} % passes a sqrt(2) slip")
    assert 3 * size_error <= SIZE_TOLERANCE < slip_limit
    for device in (*MOS_DEVICES, RES_DEVICE):
        fit_error = size_error / math.sqrt(len(mismatch.sizes(device)))
        print(f"{device}: standard error of the fit {100 * fit_error:.1f} %")
        assert 3 * fit_error <= FIT_TOLERANCE < slip_limit


def test_collect_repeats_on_the_same_raw_files(full_run, tmp_path):
    config, folders, document = full_run
    again = Config(out=tmp_path)
    print("collecting the same raw files a second time", flush=True)
    mismatch.collect(again, folders)
    assert (tmp_path / mismatch.JSON_NAME).read_text() == (config.out / mismatch.JSON_NAME).read_text()
    assert (tmp_path / mismatch.CSV_NAME).read_text() == (config.out / mismatch.CSV_NAME).read_text()


def test_run_matches_the_committed_result(full_run):
    _, _, document = full_run
    reference = mismatch.load_mismatch(FIXTURES)
    for device, record in reference["devices"].items():
        assert document["devices"][device]["seed"] == record["seed"]
        for row, saved in zip(document["devices"][device]["sizes"], record["sizes"], strict=True):
            for key in record["units"]:
                print(f"{device} {saved['area_um2']:g} um2 {key}: {row[key]:.6g} now, {saved[key]:.6g} committed")
                assert row[key] == pytest.approx(saved[key], rel=1e-6)


def test_seed_fixes_the_draw(tmp_path):
    seed = mismatch.SEEDS[RES_DEVICE]
    jobs = [Job(name, mismatch.deck(RES_DEVICE, samples=3, seed=value), [mismatch.RAW])
            for name, value in (("first", seed), ("second", seed), ("other", seed + 1))]
    print("three short resistor runs: the seed twice, then another seed", flush=True)
    folders = run_jobs(jobs, tmp_path, label="seed test")
    values = {}
    for name, folder in folders.items():
        traces = read_raw(folder / mismatch.RAW)
        values[name] = np.array([traces[key][0] for key in sorted(traces) if key.startswith("v(n")])
        print(f"{name}: first resistor {values[name][0] / mismatch.RES_CURRENT:.3f} Ohm")
    assert values["first"].size == 3 * 2 * len(mismatch.RES_SIZES)
    assert np.array_equal(values["first"], values["second"])
    assert not np.allclose(values["first"], values["other"], rtol=1e-4, atol=0)


def test_collect_refuses_a_missing_raw_file(tmp_path):
    config = Config(out=tmp_path, extra={"mismatch_devices": (NPN_DEVICE,)})
    folder = tmp_path / "runs" / "empty"
    folder.mkdir(parents=True)
    print("collecting from a run folder without a raw file")
    with pytest.raises(SimulationError):
        mismatch.collect(config, {mismatch.job_name(NPN_DEVICE): folder})
    with pytest.raises(SimulationError):
        mismatch.collect(config, {})


def test_settings_refuse_bad_overrides():
    for extra in ({"mismatch_samples": 1}, {"mismatch_samples": 4.0}, {"mismatch_devices": ("nfet_01v8",)},
                  {"mismatch_devices": ()}, {"mismatch_devices": (NPN_DEVICE, NPN_DEVICE)}):
        print("refusing", extra)
        with pytest.raises(ValueError):
            mismatch.jobs(Config(out=Path("unused"), extra=extra))


# Pelgrom fit on synthetic sigmas

AREAS = (4.0, 16.0, 64.0)


def test_pelgrom_recovers_a_known_coefficient():
    for coefficient in (11.6, 16.97, 0.05):
        sigmas = [coefficient / math.sqrt(area) for area in AREAS]
        fitted = mismatch.pelgrom(AREAS, sigmas)
        print(f"A {coefficient} fitted as {fitted}")
        assert fitted == pytest.approx(coefficient, rel=1e-12)


def test_pelgrom_tolerance_edges():
    coefficient = 10.0
    for spread, passes in ((mismatch.FIT_TOLERANCE - 0.001, True), (mismatch.FIT_TOLERANCE + 0.001, False)):
        # One size off by the spread and two sizes off by half of it the other way keep the mean at A.
        products = (coefficient * (1 + spread), coefficient * (1 - spread / 2), coefficient * (1 - spread / 2))
        sigmas = [p / math.sqrt(area) for p, area in zip(products, AREAS)]
        print(f"one size {100 * spread:.1f} % off the law: {'accepted' if passes else 'refused'}")
        if passes:
            assert mismatch.pelgrom(AREAS, sigmas) == pytest.approx(coefficient, rel=1e-12)
        else:
            with pytest.raises(ValueError):
                mismatch.pelgrom(AREAS, sigmas)


@pytest.mark.parametrize("areas, sigmas", [
    (AREAS, (5.0, float("nan"), 1.25)),
    (AREAS, (5.0, 2.5)),
    (AREAS, (5.0, 0.0, 1.25)),
    (AREAS, (5.0, -2.5, 1.25)),
    ((4.0, 4.0, 4.0), (5.0, 5.0, 5.0)),
    ((4.0, float("inf"), 64.0), (5.0, 2.5, 1.25)),
    ((), ()),
])
def test_pelgrom_refuses_bad_input(areas, sigmas):
    print(f"refusing areas {areas} with sigmas {sigmas}")
    with pytest.raises(ValueError):
        mismatch.pelgrom(areas, sigmas)


# reading API

def test_reading_api_on_the_committed_result(tmp_path):
    document = mismatch.load_mismatch(FIXTURES)
    assert set(document["devices"]) == set(mismatch.DEVICES)
    for device in MOS_DEVICES:
        a_vt, unit = mismatch.coefficient(device, "a_vt", FIXTURES)
        assert unit == "mV um"
        value = mismatch.sigma_dvth(device, 4.0, 8.0, FIXTURES)
        print(f"{device}: sigma dVTH at W=4 L=8 is {1e3 * value:.3f} mV")
        assert value == pytest.approx(1e-3 * a_vt / math.sqrt(32.0), rel=1e-12)
        a_beta, _ = mismatch.coefficient(device, "a_beta", FIXTURES)
        assert mismatch.sigma_dbeta(device, 4.0, 8.0, FIXTURES) == pytest.approx(1e-2 * a_beta / math.sqrt(32.0))
    a_r, unit = mismatch.coefficient(RES_DEVICE, "a_r", FIXTURES)
    assert unit == "% um"
    assert mismatch.sigma_dr(1.41, 3.01, FIXTURES) == pytest.approx(1e-2 * a_r / math.sqrt(1.41 * 3.01))
    assert 0 < mismatch.sigma_dvbe(FIXTURES) < 1e-3

    mismatch.write_files(tmp_path, document["devices"])
    with (tmp_path / mismatch.CSV_NAME).open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    print(f"csv rows: {len(rows)}")
    assert len(rows) == sum(len(mismatch.sizes(device)) for device in mismatch.DEVICES)


def test_reading_api_refuses_unknown_devices_and_sizes():
    for call in (lambda: mismatch.sigma_dvth("nfet_01v8", 4.0, 4.0, FIXTURES),
                 lambda: mismatch.sigma_dvth(RES_DEVICE, 4.0, 4.0, FIXTURES),
                 lambda: mismatch.sigma_dbeta(NPN_DEVICE, 4.0, 4.0, FIXTURES),
                 lambda: mismatch.sigma_dvth("nfet_g5v0d10v5", 0.0, 4.0, FIXTURES),
                 lambda: mismatch.sigma_dr(1.41, float("nan"), FIXTURES)):
        with pytest.raises(ValueError):
            call()
    with pytest.raises(LookupError):
        mismatch.coefficient("nfet_g5v0d10v5", "a_nothing", FIXTURES)


def garble(tmp_path, edit):
    document = json.loads((FIXTURES / mismatch.JSON_NAME).read_text())
    edit(document)
    (tmp_path / mismatch.JSON_NAME).write_text(json.dumps(document))
    return tmp_path


def drop_size(document):
    del document["devices"]["nfet_g5v0d10v5"]["sizes"][1]


def nan_sigma(document):
    document["devices"][RES_DEVICE]["sizes"][0]["sigma_dr"] = float("nan")


def edit_coefficient(document):
    document["devices"]["pfet_g5v0d10v5"]["coefficients"]["a_vt"]["value"] *= 2


def unknown_device(document):
    document["devices"]["nfet_01v8"] = document["devices"]["nfet_g5v0d10v5"]


def wrong_unit(document):
    document["devices"][NPN_DEVICE]["coefficients"]["sigma_dvbe"]["unit"] = "V"


def no_devices(document):
    document["devices"] = {}


@pytest.mark.parametrize("edit", [drop_size, nan_sigma, edit_coefficient, unknown_device, wrong_unit, no_devices])
def test_load_refuses_a_garbled_file(tmp_path, edit):
    root = garble(tmp_path, edit)
    print(f"loading a file with {edit.__name__.replace('_', ' ')}")
    with pytest.raises(ValueError):
        mismatch.load_mismatch(root)


def test_load_refuses_a_missing_or_empty_file(tmp_path):
    print("loading from a folder without mismatch.json")
    with pytest.raises(FileNotFoundError):
        mismatch.load_mismatch(tmp_path)
    for text in ("", "{\"devices\": ", "[]", "null"):
        print(f"loading mismatch.json holding {text!r}")
        (tmp_path / mismatch.JSON_NAME).write_text(text)
        with pytest.raises(ValueError):
            mismatch.load_mismatch(tmp_path)
