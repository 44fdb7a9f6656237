"""Resistor sweep against the card"""

import json
import re

import pytest

from gravel.card import Card
from gravel.lut import res

HAND_TOLERANCE = 0.005

# Only the heads carry a temperature coefficient in ngspice, and the hand model below
# reproduces that to a few ppm, so a body coefficient of -2.5e-3/K would show by percents.
SHAPE_TOLERANCE = 5e-4


@pytest.fixture
def synthetic(tmp_path):
    rows = [(view, temp, 4500.0 - 0.01 * temp) for view in res.VIEWS for temp in res.TEMPS]
    part = {"tc1": -1e-3, "tc2": 1e-6, "tnom": 25.0}
    views = {view: {"section": section, "rs_ohm_per_sq": 2000.0, "head_factor": 1.0, "body": part, "head": part}
             for view, section in res.VIEWS.items()}
    res.write_table(tmp_path / f"{res.RES_DEVICE}.csv", rows)
    res.write_card(tmp_path / f"{res.RES_DEVICE}.json", views)
    return tmp_path


def _constant(pattern, text):
    match = re.fullmatch(pattern, text)
    if match is None:
        raise AssertionError(f"card expression {text!r} no longer has the form {pattern!r}")
    return [float(g) for g in match.groups()]


def hand_segment(view):
    """Return the body and the head resistance of the unit segment from the card's constants."""
    card = Card("models_resistors.spice", res.SUBCKT, res.VIEWS[view])
    (length_cut,) = _constant(r"\{l-([\d.]+)\}", card.expression("leff"))
    (width_cut,) = _constant(r"\{w-([\d.]+)\+2\*sw_polycd\}", card.expression("weff"))
    head_ohm_um, head_width = _constant(r"\{([\d.]+)/\(weff-[\d.]+\*max\([\d.]+-w,0\)\+([\d.]+)\)\}",
                                        card.expression("rhead0"))
    sheet = card.value(f"sw_{res.SUBCKT}_rs")
    head_factor = card.value("sw_poly_head_res")
    weff = res.WIDTH - width_cut + 2 * card.value("sw_polycd")
    body = sheet * (res.LENGTH - length_cut) / weff
    head = head_factor * head_ohm_um / (weff + head_width)
    return body, head, sheet


def test_unit_matches_card(tables):
    data = res.load_res(tables)
    for view in res.VIEWS:
        body, head, sheet = hand_segment(view)
        hand = body + 2 * head
        ohms = res.resistance(view, 27, tables)
        print(f"{view}: swept {ohms:.1f} Ohm at 27 C, card {hand:.1f} Ohm ({ohms / hand - 1:+.3%}), "
              f"body {body:.1f}, heads 2 x {head:.2f}", flush=True)
        assert ohms == pytest.approx(hand, rel=HAND_TOLERANCE)
        assert data.card[view]["rs_ohm_per_sq"] == sheet


def test_temperature_follows_heads_only(tables):
    data = res.load_res(tables)
    for view in res.VIEWS:
        body, head, _ = hand_segment(view)
        tc = data.card[view]["head"]
        for temp in (-40.0, 125.0):
            dt = temp - tc["tnom"]
            expected = body + 2 * head * (1 + tc["tc1"] * dt + tc["tc2"] * dt ** 2)
            ohms = res.resistance(view, temp, tables)
            print(f"{view} at {temp:g} C: swept {ohms:.2f} Ohm, flat body and card heads {expected:.2f} Ohm",
                  flush=True)
            assert ohms == pytest.approx(expected, rel=SHAPE_TOLERANCE)
        ratio = res.resistance(view, -40, tables) / res.resistance(view, 125, tables)
        print(f"{view}: R(-40 C)/R(125 C) = {ratio:.5f}", flush=True)


def test_missing_files_fail(synthetic):
    for name in (f"{res.RES_DEVICE}.csv", f"{res.RES_DEVICE}.json"):
        print(f"removing {name}", flush=True)
        path = synthetic / name
        kept = path.read_text()
        path.unlink()
        with pytest.raises(FileNotFoundError):
            res.load_res(synthetic)
        path.write_text(kept)
    res.load_res(synthetic)


def _edit_csv(line, field, value):
    def apply(text):
        lines = text.splitlines()
        fields = lines[line].split(",")
        fields[field] = value
        lines[line] = ",".join(fields)
        return "\n".join(lines) + "\n"
    return apply


def _edit_lines(edit):
    def apply(text):
        lines = text.splitlines()
        edit(lines)
        return "\n".join(lines) + "\n"
    return apply


def _edit_json(edit):
    def apply(text):
        record = json.loads(text)
        edit(record["views"])
        return json.dumps(record)
    return apply


GARBLED = {
    "text in place of a number": ("csv", _edit_csv(4, 2, "4.5k")),
    "nan in the table": ("csv", _edit_csv(4, 2, "nan")),
    "unknown view": ("csv", _edit_csv(4, 0, "typ")),
    "other segment width": ("csv", _edit_csv(4, 3, "0.69")),
    "short row": ("csv", _edit_lines(lambda ls: ls.__setitem__(4, ls[4].rsplit(",", 1)[0]))),
    "missing row": ("csv", _edit_lines(lambda ls: ls.pop(4))),
    "empty table": ("csv", lambda text: ""),
    "truncated json": ("json", lambda text: text[: len(text) // 2]),
    "view missing": ("json", _edit_json(lambda v: v.pop("low"))),
    "tc1 missing": ("json", _edit_json(lambda v: v["nom"]["body"].pop("tc1"))),
    "nan sheet resistance": ("json", _edit_json(lambda v: v["high"].__setitem__("rs_ohm_per_sq", float("nan")))),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_input_fails(synthetic, case):
    kind, garble = GARBLED[case]
    path = synthetic / (f"{res.RES_DEVICE}.csv" if kind == "csv" else f"{res.RES_DEVICE}.json")
    path.write_text(garble(path.read_text()))
    print(f"{case}: loading must fail", flush=True)
    with pytest.raises(ValueError):
        res.load_res(synthetic)


def test_outside_sweep_refused(synthetic):
    print("inside the sweep", flush=True)
    assert res.resistance("nom", 27, synthetic) == pytest.approx(4500.0 - 0.27)
    assert res.resistance("low", -40, synthetic) == pytest.approx(4500.4)
    for view, temp in (("typ", 27), ("tt", 27), ("nom", -40.5), ("high", 125.5), ("low", float("nan"))):
        print(f"refusing {view} at {temp:g} C", flush=True)
        with pytest.raises(ValueError):
            res.resistance(view, temp, synthetic)
