import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from medring.merge_fingers import merge, parse_instance  # noqa: E402

CASES = ROOT / "tests" / "cases"


def merged_lines():
    return merge((CASES / "fingers.spice").read_text().splitlines(keepends=True))


def test_fingers_become_one_instance_with_their_areas():
    devices = [line.split() for line in merged_lines() if "pfet" in line]
    assert len(devices) == 1
    words = devices[0]
    assert words[1:5] == ["D", "G", "S", "B"]
    params = dict(word.split("=") for word in words[6:])
    assert params["m"] == "3"
    # D gathers 1.55 + 0.825 (turned finger) + 0.825, S gathers 0.825 + 0.825 + 1.55
    assert float(params["ad"]) * 3 == pytest.approx(3.2, rel=1e-5)
    assert float(params["as"]) * 3 == pytest.approx(3.2, rel=1e-5)
    assert float(params["pd"]) * 3 == pytest.approx(21.28, rel=1e-5)


def test_other_elements_pass_unchanged():
    lines = merged_lines()
    assert "X3 D S sky130_fd_pr__cap_mim_m3_1 l=9 w=9\n" in lines
    assert "Cw0 D S 1.5e-15\n" in lines
    assert lines[-1].startswith(".ends")


def test_refuses_a_finger_without_its_areas():
    with pytest.raises(ValueError):
        parse_instance("X0 D G S B sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1\n")
    with pytest.raises(ValueError):
        parse_instance("X0 D G S B sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1 as=1 pd=1 ps=1 garbled\n")
