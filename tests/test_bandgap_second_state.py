"""Bandgap second state case

A project case outside CI (pytest -m case): it runs tests/cases/bandgap/second_state.toml, the
temperature sweeps of codes 1101 and 1110 at sf process with low resistance and 3.0 V, under signoff
sim, and holds what the working-point judge makes of them. It takes about 4 min on one core.
"""

import shutil
import subprocess
from pathlib import Path

import pytest

from gravel.bandgap import tc, workpoint
from gravel.bandgap.emit import SECOND_STATE, TC_TRIES

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / SECOND_STATE["case"]
CORNER = "sf_low"

# Point where the review found the second state, and the code beside it that stays on the working point
STATE = (13, -30.0)
HEALTHY = 14

pytestmark = pytest.mark.case


@pytest.fixture(scope="module")
def log(tmp_path_factory):
    """Run the case under signoff sim; return its log, read."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    out = tmp_path_factory.mktemp("second_state")
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "tc_second_state", "--corner", CORNER, "--schematic",
               "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    print(done.stdout[-2000:], done.stderr[-2000:], flush=True)
    path = out / "spec" / "tc_second_state" / CORNER / "run.log"
    assert path.is_file(), f"signoff sim left no log: exit {done.returncode}"
    return tc.read_log(path.read_text())


def test_second_state_fails_only_on_the_collector_current(log):
    # from -30 °C up, code 1101 sits in the state: every test of the judge but the last one passes
    state = [temp for temp in tc.TEMPS if temp >= STATE[1]]
    for temp in state:
        point = log["sweep"][STATE[0], temp]
        assert point["apart"] < workpoint.COLLECTORS and point["wild"] == 0, temp
        assert workpoint.HALF * workpoint.WORKING_DROP < point["ratio"] < workpoint.WORKING_DROP, temp
        assert abs(point["mirror"] - 1) < workpoint.MIRROR_TOL, temp
        assert abs(point["divider"] - 1) < workpoint.DIVIDER_TOL, temp
        assert point["alpha"] > 1.5 and point["vref"] > 0.75, temp
        assert "the NPNs saturate" in tc.judge(point, TC_TRIES), temp
    print(f"code {STATE[0]:04b} from {STATE[1]:g} °C: VREF {log['sweep'][STATE]['vref']:.4f} V, collector over "
          f"emitter current {min(log['sweep'][STATE[0], t]['alpha'] for t in state):.2f} to "
          f"{max(log['sweep'][STATE[0], t]['alpha'] for t in state):.2f}", flush=True)


def test_code_beside_stays_on_the_working_point(log):
    for temp in tc.TEMPS:
        assert tc.judge(log["sweep"][HEALTHY, temp], TC_TRIES) is None, temp
