# ==============================================================================
# test_ctrl_cosim.py    nitap_ctrl smoke run under ngspice d_cosim
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "nitap_ctrl.sv"
VVP = ROOT / "build" / "ctrl.vvp"
DECK = ROOT / "tests" / "cases" / "ctrl_cosim.sp"

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|failed)\b")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the co-simulation cannot run")
    return path


def build_model():
    tool("iverilog")
    if VVP.exists() and VVP.stat().st_mtime >= RTL.stat().st_mtime:
        return
    VVP.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(VVP), str(RTL)],
                   check=True, cwd=ROOT)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    ngspice = tool("ngspice")
    build_model()

    # ngspice folds the sim_args path to lower case, so $ROOT is replaced by
    # a lower-case link in the run folder instead of the absolute path.
    run = tmp_path_factory.mktemp("ctrl_cosim")
    os.symlink(ROOT, run / "project")
    (run / "deck.sp").write_text(DECK.read_text().replace("$ROOT", "project"))

    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=run, timeout=600,
                            capture_output=True, text=True)
    (run / "ngspice.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice failed, log in {run}"

    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) not in values:
            values[match.group(1)] = match.group(2)
    return values


def figure(values, name):
    assert name in values, f"{name} not printed by the deck"
    assert values[name] != "failed", f"measurement {name} failed"
    return float(values[name])


# ------------------------------------------------------------------------------
# Wake sequence
# ------------------------------------------------------------------------------

def test_aen_after_synchronizer(figures):
    assert figure(figures, "aen_cycles") == 1


def test_reset_released_after_flush(figures):
    assert figure(figures, "rst_cycles") == 4


def test_coarse_step_count(figures):
    # 16 coarse updates plus the idle cycle after RST falls
    assert figure(figures, "coarse_cycles") == 4 + 17


def test_wake_cycles(figures):
    wake = figure(figures, "wake_cycles")
    assert wake == 25
    assert wake <= 30


# ------------------------------------------------------------------------------
# Code and flags
# ------------------------------------------------------------------------------

def test_corrected_code(figures):
    assert figure(figures, "dout") == 163


def test_timeout_flag_order(figures):
    assert figure(figures, "toflag") == 2


def test_no_late_and_dvalid_held(figures):
    assert figure(figures, "late_seen") == 0
    assert figure(figures, "dvalid_held") == 1
