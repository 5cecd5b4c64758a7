import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_plot_missing_table(tmp_path):
    result = subprocess.run([sys.executable, "-m", "sadtrim.plot", str(tmp_path / "function.txt"), "1.8",
                             str(tmp_path / "function.png")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and "cannot read" in result.stdout
    assert not (tmp_path / "function.png").exists()
