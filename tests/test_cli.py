import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_write_refuses_missing_spec():
    result = subprocess.run(
        [sys.executable, "-m", "samplechain.cli", "write", "nonexistent.toml", "--out", "build/skel/x"],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )
    assert result.returncode == 2
    assert result.stderr.strip()
    assert "Traceback" not in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
