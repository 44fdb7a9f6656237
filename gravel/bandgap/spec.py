"""Bandgap specification and prediction checks"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import kit as kits

TOLERANCES = ("rb_quadratic", "rb_free", "rb_best", "ic", "vb", "vref", "tc", "sensitivity", "sigma")
TOLERANCE_KEYS = {"rel", "abs", "about"}
SECTIONS = {"block", "targets", "study", "tolerance"}
TARGETS = {"vref_v", "sigma_fraction"}
STUDY = {"n", "re_units", "vc_v", "views", "mc_samples", "mc_seed", "opamp", "mirror"}
OPAMP = {"pair_w", "pair_l", "load_w", "load_l", "load_gm_ratio"}
MIRROR = {"w", "l", "gm_id", "degeneration_v", "degeneration_units"}

# A relative tolerance at or above this lets a factor of 2 pass one way
FACTOR_OF_TWO = 0.5


class SpecError(ValueError):
    """A specification file that is missing or garbled."""


@dataclass(frozen=True)
class Tolerance:
    name: str
    rel: float = 0.0
    abs: float = 0.0
    about: str = ""

    def limit(self, measured):
        return max(self.rel * abs(measured), self.abs)


@dataclass(frozen=True)
class Comparison:
    """One model figure beside its bench figure."""

    name: str
    where: str
    predicted: float
    measured: float
    limit: float
    holds: bool

    @property
    def error(self):
        return self.predicted - self.measured


def compare(tolerance, where, predicted, measured):
    """Hold a predicted figure against a measured one, refusing a value that is missing or not finite."""
    for label, value in (("predicted", predicted), ("measured", measured)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecError(f"{tolerance.name} at {where}: the {label} figure is not a finite number: {value!r}")
    limit = tolerance.limit(measured)
    return Comparison(tolerance.name, where, float(predicted), float(measured), limit,
                      abs(predicted - measured) <= limit)


def misses(comparisons):
    return [c for c in comparisons if not c.holds]


@dataclass(frozen=True)
class Spec:
    path: Path
    vref: float
    sigma_fraction: float
    study: dict
    tolerances: dict

    def tolerance(self, name):
        return self.tolerances[name]


def _number(where, value, positive=True, whole=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where} must be a number, not {value!r}")
    if whole and not isinstance(value, int):
        raise SpecError(f"{where} must be a whole number, not {value!r}")
    if positive and value <= 0:
        raise SpecError(f"{where} must be positive, not {value!r}")
    return value


def _table(where, value, keys, required=None):
    if not isinstance(value, dict):
        raise SpecError(f"{where} must be a table")
    unknown = set(value) - set(keys)
    if unknown:
        raise SpecError(f"{where} has unknown keys: {', '.join(sorted(unknown))}")
    missing = set(keys if required is None else required) - set(value)
    if missing:
        raise SpecError(f"{where} lacks {', '.join(sorted(missing))}")
    return value


def load_spec(path="specs/bandgap.toml"):
    """Read and check a bandgap specification file."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"specification missing: {path}")
    try:
        record = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path} is not valid TOML: {error}") from error
    _table(path.name, record, SECTIONS)
    if record["block"] != "bandgap":
        raise SpecError(f"{path} is for block {record['block']!r}, not bandgap")

    targets = _table(f"{path.name} [targets]", record["targets"], TARGETS)
    vref = _number("targets.vref_v", targets["vref_v"])
    sigma_fraction = _number("targets.sigma_fraction", targets["sigma_fraction"])

    study = dict(_table(f"{path.name} [study]", record["study"], STUDY))
    for key in ("n", "re_units", "mc_samples", "mc_seed"):
        _number(f"study.{key}", study[key], whole=True)
    _number("study.vc_v", study["vc_v"])
    views = study["views"]
    if not isinstance(views, list) or not views or any(v not in kits.RES_SECTIONS for v in views):
        raise SpecError(f"study.views must list views among {', '.join(kits.RES_SECTIONS)}, not {views!r}")
    if len(set(views)) != len(views):
        raise SpecError("study.views names a view twice")
    for name, keys in (("opamp", OPAMP), ("mirror", MIRROR)):
        block = _table(f"study.{name}", study[name], keys)
        for key, value in block.items():
            _number(f"study.{name}.{key}", value, whole=key == "degeneration_units")

    tolerances = {}
    given = _table(f"{path.name} [tolerance]", record["tolerance"], TOLERANCES)
    for name in TOLERANCES:
        entry = _table(f"tolerance.{name}", given[name], TOLERANCE_KEYS, required=())
        if "rel" not in entry and "abs" not in entry:
            raise SpecError(f"tolerance.{name} needs rel or abs")
        rel = _number(f"tolerance.{name}.rel", entry.get("rel", 0.0), positive=False)
        absolute = _number(f"tolerance.{name}.abs", entry.get("abs", 0.0), positive=False)
        if rel < 0 or absolute < 0:
            raise SpecError(f"tolerance.{name} must not be negative")
        if rel >= FACTOR_OF_TWO:
            raise SpecError(f"tolerance.{name}.rel = {rel:g} would let a factor of 2 pass")
        tolerances[name] = Tolerance(name, rel, absolute, str(entry.get("about", "")))
    return Spec(path, vref, sigma_fraction, study, tolerances)
