import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_controller_self_check_in_icarus():
    result = subprocess.run(["sh", "tests/run_ctrl_tb.sh"], cwd=ROOT, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "failures = 0" in result.stdout
    assert "reset_unknowns = 0" in result.stdout
