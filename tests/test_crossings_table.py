import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "review" / "crossings_table.py"
TABLE = ROOT / "tests" / "cases" / "signoff_table_ac.md"

CONFIG = """\
include = "signoff/apf.toml"
[[corner]]
name = "hot"
process = "ff"
vdd = 1.71
temp = 85
[[corner]]
name = "cold"
process = "ss"
vdd = 1.71
temp = -40
"""


def run(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    out = tmp_path / "crossings.rst"
    result = subprocess.run([sys.executable, str(SCRIPT), str(config), str(tmp_path / "runs"),
                             str(out)], capture_output=True, text=True)
    return result, out


def place(tmp_path, corner, text=None):
    folder = tmp_path / "runs" / corner / "spec"
    folder.mkdir(parents=True)
    if text is None:
        shutil.copy(TABLE, folder / "table.md")
    else:
        (folder / "table.md").write_text(text)


def test_each_corner_gets_its_values(tmp_path):
    place(tmp_path, "hot")
    place(tmp_path, "cold")
    result, out = run(tmp_path)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.index("     - hot\n") < text.index("     - cold\n")
    assert text.count("102.56 (missed)") == 2
    assert text.count("0.94977 (met)") == 2


def test_missing_corner_is_written_and_fails(tmp_path):
    place(tmp_path, "hot")
    result, out = run(tmp_path)
    assert result.returncode == 1
    assert "cold: " in result.stderr
    assert "The run at cold left no table" in out.read_text()


def test_garbled_table_fails(tmp_path):
    place(tmp_path, "hot")
    place(tmp_path, "cold", TABLE.read_text().replace(" | MHz | ", " MHz ", 1))
    result, out = run(tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
