import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "selectivity_table.py"
sys.path.insert(0, str(ROOT / "doc"))
from selectivity_table import CORNERS, FIGURES  # noqa: E402


def write_runs(folder, dropped=None):
    for _, bench, name, _ in FIGURES:
        for index, corner in enumerate(CORNERS):
            log = folder / bench / corner / "post.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            if (bench, name) != dropped:
                with log.open("a") as handle:
                    handle.write(f"{name} = {index + 0.25}\n")


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_known_table(tmp_path):
    write_runs(tmp_path)
    result = run(tmp_path)

    assert result.returncode == 0, result.stderr
    ripple = [line for line in result.stdout.splitlines() if line.startswith("S21 ripple")][0]
    assert ripple.split()[-5:] == ["0.25", "1.25", "2.25", "3.25", "4.25"]


def test_a_missing_figure_fails(tmp_path):
    write_runs(tmp_path, dropped=("highband", "ripple_db"))
    result = run(tmp_path)

    assert result.returncode != 0
    assert "prints no ripple_db" in result.stderr


def test_a_missing_run_fails(tmp_path):
    assert run(tmp_path).returncode != 0
