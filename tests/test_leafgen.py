import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_committed_leaves_equal_the_generator_output(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools" / "leafgen.py"), str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in (ROOT / "xschem").iterdir() if path.suffix in (".sch", ".sym"))
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name
