"""NPN sweep, beta fit and card check"""

import json
import math

import numpy as np
import pytest
from scipy import constants

from gravel import kit as kits
from gravel.lut import npn
from gravel.card import Card

MODEL = f"{npn.SUBCKT}_model"
CARD_NAMES = ("bf", "tbf1", "tbf2", "tref", "ise", "ne", "tne1", "tne2", "eg", "xti", "xtb")
HAND_CURRENT = 1e-6
HAND_TEMPS = (-40.0, 25.0, 125.0)

# The hand calculation leaves out high injection (IKF), the drops on RB and RE and the B-C diode
# at VCB = 0, which together move beta by about 0.2 % at 1 uA. A factor of 2 or a swapped sign in
# tbf1, tbf2, ise or tref moves it by 3 % or more at one of the three temperatures.
HAND_TOLERANCE = 0.005
PLANTED = {
    "tbf1 doubled": lambda p: {"tbf1": 2 * p["tbf1"]},
    "tbf1 negated": lambda p: {"tbf1": -p["tbf1"]},
    "tbf2 doubled": lambda p: {"tbf2": 2 * p["tbf2"]},
    "tbf2 negated": lambda p: {"tbf2": -p["tbf2"]},
    "ise doubled": lambda p: {"ise": 2 * p["ise"]},
    "ise halved": lambda p: {"ise": p["ise"] / 2},
    "tref ignored": lambda p: {"tref": 27.0},
}


@pytest.fixture
def synthetic(tmp_path):
    rows = []
    for view in ("nom", "high"):
        for current in npn.CURRENTS:
            for temp in npn.TEMPS:
                beta = 36.0 + 0.27 * (temp - 27) + 2e-4 * (temp - 27) ** 2
                rows.append((view, temp, current, 0.72 - 2e-3 * (temp - 27), beta, current / beta))
    npn.write_table(tmp_path / f"{npn.NAME}.csv", rows)
    npn.write_fits(tmp_path / f"{npn.NAME}_fit.json", npn.fit_all(rows))
    return tmp_path


def card_scaling(values, temp):
    """Return dT, the thermal voltage, T / Tnom and ln of the IS temperature factor, as the level 1 BJT of ngspice takes them."""
    ratio = (temp + constants.zero_Celsius) / (values["tref"] + constants.zero_Celsius)
    vt = constants.k * (temp + constants.zero_Celsius) / constants.e
    factlog = (ratio - 1) * values["eg"] / vt + values["xti"] * math.log(ratio)
    return temp - values["tref"], vt, ratio, factlog


def card_beta(values, temp, vbe, ic):
    """Return beta from bf(T) and the ISE base current, as the level 1 BJT of ngspice applies them."""
    dt, vt, ratio, factlog = card_scaling(values, temp)
    bf = values["bf"] * (1 + values["tbf1"] * dt + values["tbf2"] * dt ** 2)

    # scale ISE as IS is scaled, divided by the XTB factor
    ise = values["ise"] * math.exp(factlog / values["ne"]) / ratio ** values["xtb"]
    ne = values["ne"] * (1 + values["tne1"] * dt + values["tne2"] * dt ** 2)

    base = ic / bf + ise * math.expm1(vbe / (ne * vt))
    return ic / base, bf


def test_fit_stays_within_limit(tables):
    data = npn.load_npn(tables)
    for (view, key), fit in sorted(data.fits.items()):
        worst = npn.check_fit(data.temps, data.beta[(view, key)], fit["coefficients"])
        print(f"{view} IC = {key} A: worst residual {worst:.4%} of {npn.FIT_LIMIT:.1%}", flush=True)
        # The table stores beta to 10 digits, so a residual worked out again from it moves by about 1e-9.
        assert worst == pytest.approx(fit["worst_residual"], rel=1e-6, abs=1e-8)
    assert data.temps[0] == -40.0 and data.temps[-1] == 125.0


@pytest.mark.parametrize("view", npn.VIEWS)
def test_beta_matches_card(tables, view):
    data = npn.load_npn(tables)
    card = Card("models_bjt.spice", npn.SUBCKT, kits.RES_SECTIONS[view])
    values = {name: card.value(name, model=MODEL) for name in CARD_NAMES}
    print(f"card at {view} resistance: " + ", ".join(f"{k} = {v:g}" for k, v in values.items()), flush=True)
    key = (view, npn.current_key(HAND_CURRENT))

    deviations = {label: [] for label in PLANTED}
    for temp in HAND_TEMPS:
        index = int(np.flatnonzero(data.temps == temp)[0])
        vbe, swept_beta = data.vbe[key][index], data.beta[key][index]
        hand, bf = card_beta(values, temp, vbe, HAND_CURRENT)
        print(f"{temp:g} C, 1 uA: swept {swept_beta:.3f}, hand {hand:.3f} ({hand / swept_beta - 1:+.3%}), "
              f"bf(T) {bf:.3f} ({swept_beta / bf - 1:+.1%})", flush=True)
        assert hand == pytest.approx(swept_beta, rel=HAND_TOLERANCE)
        for label, plant in PLANTED.items():
            wrong, _ = card_beta({**values, **plant(values)}, temp, vbe, HAND_CURRENT)
            deviations[label].append(abs(wrong / swept_beta - 1))

    # check that the tolerance would catch each planted error
    for label, moved in deviations.items():
        print(f"{label}: hand beta moves by up to {max(moved):.1%}", flush=True)
        assert max(moved) > 2 * HAND_TOLERANCE, label


def test_fit_check_limit():
    temps = np.array(npn.TEMPS)
    coefficients = [36.0, 0.27, 2e-4]
    exact = np.polynomial.polynomial.polyval(temps - npn.TREF, coefficients)
    for residual, passes in ((0.00499, True), (0.00501, False)):
        betas = exact.copy()
        betas[7] = exact[7] / (1 - residual)
        print(f"synthetic residual {residual:.3%}: expected to {'pass' if passes else 'fail'}", flush=True)
        if passes:
            assert npn.check_fit(temps, betas, coefficients) == pytest.approx(residual, rel=1e-9)
        else:
            with pytest.raises(npn.FitError):
                npn.check_fit(temps, betas, coefficients)
    betas = exact.copy()
    betas[3] = np.nan
    with pytest.raises(npn.FitError):
        npn.check_fit(temps, betas, coefficients)


def test_missing_files_fail(synthetic):
    for name in (f"{npn.NAME}.csv", f"{npn.NAME}_fit.json"):
        print(f"removing {name}", flush=True)
        path = synthetic / name
        kept = path.read_text()
        path.unlink()
        with pytest.raises(FileNotFoundError):
            npn.load_npn(synthetic)
        path.write_text(kept)
    npn.load_npn(synthetic)


def _edit_csv(edit):
    def apply(text):
        lines = text.splitlines()
        edit(lines)
        return "\n".join(lines) + "\n"
    return apply


def _set_field(lines, line, field, value):
    fields = lines[line].split(",")
    fields[field] = value
    lines[line] = ",".join(fields)


def _edit_json(edit):
    def apply(text):
        record = json.loads(text)
        edit(record["fits"])
        return json.dumps(record)
    return apply


GARBLED = {
    "text in place of a number": ("csv", _edit_csv(lambda ls: _set_field(ls, 5, 3, "abc"))),
    "nan in the table": ("csv", _edit_csv(lambda ls: _set_field(ls, 5, 3, "nan"))),
    "short row": ("csv", _edit_csv(lambda ls: ls.__setitem__(5, ls[5].rsplit(",", 1)[0]))),
    "renamed column": ("csv", _edit_csv(lambda ls: ls.__setitem__(0, ls[0].replace("beta", "hfe")))),
    "missing row": ("csv", _edit_csv(lambda ls: ls.pop(5))),
    "beta not IC/IB": ("csv", _edit_csv(lambda ls: _set_field(ls, 5, 4, "99"))),
    "empty table": ("csv", lambda text: ""),
    "truncated json": ("json", lambda text: text[: len(text) // 2]),
    "nan coefficient": ("json", _edit_json(lambda f: f["nom"]["1e-06"]["coefficients"].__setitem__(1, float("nan")))),
    "coefficient off": ("json", _edit_json(lambda f: f["high"]["1e-06"]["coefficients"].__setitem__(1, 0.3))),
    "two coefficients": ("json", _edit_json(lambda f: f["nom"]["1e-06"]["coefficients"].pop())),
    "fit missing": ("json", _edit_json(lambda f: f["high"].pop("1e-05"))),
    "other reference temperature": ("json", _edit_json(lambda f: f["nom"]["1e-07"].__setitem__("tref_c", 25.0))),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_input_fails(synthetic, case):
    kind, garble = GARBLED[case]
    path = synthetic / (f"{npn.NAME}.csv" if kind == "csv" else f"{npn.NAME}_fit.json")
    path.write_text(garble(path.read_text()))
    print(f"{case}: loading must fail", flush=True)
    with pytest.raises(ValueError):
        npn.load_npn(synthetic)


def test_outside_sweep_refused(synthetic):
    print("inside the sweep", flush=True)
    assert npn.beta("nom", 1e-6, -40, synthetic) == pytest.approx(36.0 - 0.27 * 67 + 2e-4 * 67 ** 2)
    assert npn.beta("high", 1e-5, 125, synthetic) == pytest.approx(36.0 + 0.27 * 98 + 2e-4 * 98 ** 2)
    assert npn.vbe("nom", 1e-7, 27, synthetic) == pytest.approx(0.72)
    assert npn.fitted_beta("nom", 1e-6, 27, synthetic) == pytest.approx(36.0)

    refused = [("tt", 1e-6, 27), ("nom", 2e-6, 27), ("nom", 1e-4, 27), ("nom", 0.0, 27), ("nom", float("nan"), 27),
               ("nom", 1e-6, -40.5), ("nom", 1e-6, 125.5), ("nom", 1e-6, float("nan"))]
    for view, ic, temp in refused:
        print(f"refusing {view}, {ic:g} A, {temp:g} C", flush=True)
        for reader in (npn.beta, npn.vbe, npn.fitted_beta):
            with pytest.raises(ValueError):
                reader(view, ic, temp, synthetic)


# VBE within 0.5 mV: the hand calculation leaves out high injection and the B-C diode (under
# 0.1 mV at 1 uA), while a factor of 2 in the current moves VBE by about 18 mV.
VBE_TOLERANCE = 5e-4
VBE_NAMES = ("is", "nf", "tnf1", "tnf2", "eg", "xti", "tref", "rb", "re", "tis1", "tis2")


def card_vbe(values, temp, ic, ib):
    """Return VBE from IS(T) and NF(T) as the level 1 BJT of ngspice scales them, plus the RB and RE drops."""
    dt, vt, _, factlog = card_scaling(values, temp)
    nf = values["nf"] * (1 + values["tnf1"] * dt + values["tnf2"] * dt ** 2)

    # scale IS with the gap and XTI, and with the tis1 and tis2 polynomial
    saturation = values["is"] * math.exp(factlog) * (1 + values["tis1"] * dt + values["tis2"] * dt ** 2)
    return nf * vt * math.log1p(ic / saturation) + ib * values["rb"] + (ic + ib) * values["re"]


@pytest.mark.parametrize("view", npn.VIEWS)
def test_vbe_matches_card(tables, view):
    data = npn.load_npn(tables)
    card = Card("models_bjt.spice", npn.SUBCKT, kits.RES_SECTIONS[view])
    values = {name: card.value(name, model=MODEL) for name in VBE_NAMES}
    key = (view, npn.current_key(HAND_CURRENT))
    for temp in HAND_TEMPS:
        index = int(np.flatnonzero(data.temps == temp)[0])
        swept_vbe, ib = data.vbe[key][index], data.ib[key][index]
        hand = card_vbe(values, temp, HAND_CURRENT, ib)
        doubled = card_vbe(values, temp, 2 * HAND_CURRENT, ib)
        print(f"{view} {temp:g} C, 1 uA: swept VBE {swept_vbe * 1e3:.2f} mV, hand {hand * 1e3:.2f} mV, "
              f"at twice the current {doubled * 1e3:.2f} mV", flush=True)
        assert hand == pytest.approx(swept_vbe, abs=VBE_TOLERANCE)
        assert abs(doubled - swept_vbe) > 2 * VBE_TOLERANCE
