"""The controller's smoke test: its Icarus self-check and the d_cosim library in ngspice.

Runs tb/ctrl_smoke/run.sh (needs `make cosim` first) in a temporary folder.
"""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_controller_smoke(tmp_path):
    run = subprocess.run(["bash", str(ROOT / "tb/ctrl_smoke/run.sh"), str(tmp_path)],
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "ctrl_smoke: 3 passed, 0 failed" in run.stdout
