import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "dldo10m" / "coupling.sp"
CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.8
ILOAD = 100e-6

# element values of the stand-ins in tests/cases
COUPLING_CAP = 20e-12
GATE_CAP = 1.5e-12
GAIN = 20e-3
THRESHOLD = 0.4


def run_bench(folder, stage, deck=None):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the coupling bench cannot be checked"

    text = DECK.read_text() if deck is None else deck
    text = text.replace("{vdd}", f"{VDD:g}").replace("{iload}", f"{ILOAD:g}")
    title, body = text.split("\n", 1)
    (folder / "coupling.sp").write_text(f"{title}\n.include {CASES / stage}\n{body}")

    # A .spiceinit of our own, so that one in HOME cannot change the run.
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    return subprocess.run(
        [ngspice, "-b", "coupling.sp"], cwd=folder, env=environment, capture_output=True, text=True
    )


def figures(done):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", done.stdout)}


def clean(done):
    log = done.stdout + done.stderr
    return done.returncode == 0 and not re.search(r"(?mi)^\s*error", log)


def hand_gate_bias():
    return VDD - THRESHOLD - math.sqrt(ILOAD / GAIN)


@pytest.mark.parametrize(
    "stage, coupling, gate",
    [
        ("coupling_stage.spice", COUPLING_CAP, GATE_CAP),
        ("coupling_stage_swapped.spice", GATE_CAP, COUPLING_CAP),
    ],
    ids=["stage", "swapped"],
)
def test_efficiency_is_the_capacitive_divider(tmp_path, stage, coupling, gate):
    done = run_bench(tmp_path, stage)
    assert clean(done), done.stdout + done.stderr

    found = figures(done)
    assert found["gate_bias"] == pytest.approx(hand_gate_bias(), abs=1e-3)
    assert found["efficiency"] == pytest.approx(coupling / (coupling + gate), rel=0.01)


def test_leaky_stage_holds_gate_at_vin(tmp_path):
    done = run_bench(tmp_path, "coupling_stage_leaky.spice")
    assert clean(done), done.stdout + done.stderr

    found = figures(done)
    assert found["gate_bias"] == pytest.approx(VDD)
    assert found["efficiency"] == pytest.approx(COUPLING_CAP / (COUPLING_CAP + GATE_CAP), rel=0.01)


def test_weak_stage_fails_without_a_figure(tmp_path):
    done = run_bench(tmp_path, "coupling_stage_weak.spice")

    assert done.returncode != 0
    assert "efficiency" not in figures(done)


def test_transient_cut_short_fails_without_a_figure(tmp_path):
    deck, cut = re.subn(r"(?m)^tran (\S+) 8n ", r"tran \1 5n ", DECK.read_text())
    assert cut == 1, "the deck has no 8 ns transient to cut short"

    done = run_bench(tmp_path, "coupling_stage.spice", deck)

    assert done.returncode != 0
    assert "efficiency" not in figures(done)
