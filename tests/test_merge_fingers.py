import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from merge_fingers import merge  # noqa: E402

CASE = (Path(__file__).parent / "cases" / "fingers.spice").read_text()


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "sg13_hv_nmos" in words:
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def test_fingers_in_parallel_become_one_device():
    text, count, fingers = merge(CASE)
    assert (count, fingers) == (2, 4)
    merged = devices(text)
    nets, sizes = merged["X0"]
    assert nets == ["d", "g", "s", "b"]
    assert float(sizes["w"]) == pytest.approx(6e-6)
    assert sizes["ng"] == "3" and sizes["l"] == "0.5u"
    # X1 is drawn with source and drain swapped, so its as adds to the drain side
    assert float(sizes["ad"]) == pytest.approx(3e-12)
    assert float(sizes["as"]) == pytest.approx(7e-12)


def test_other_lengths_and_elements_pass_through():
    text, _, _ = merge(CASE)
    merged = devices(text)
    assert merged["X3"][1]["ng"] == "1" and merged["X3"][1]["l"] == "1u"
    assert "X4 d s cap_cmim l=5u w=5u" in text
    assert "C0 d s 1.5e-15" in text


def test_garbled_size_fails():
    with pytest.raises(ValueError, match="cannot read the size"):
        merge(CASE.replace("w=2u l=1u", "w=2x l=1u"))


def test_shorted_dummy_capacitors_are_left_out():
    text, _, _ = merge(CASE)
    assert "X5" not in text
    assert "X4 d s cap_cmim" in text
