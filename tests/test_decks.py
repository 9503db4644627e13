import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted(list((ROOT / "bench").rglob("*.sp")) + list((ROOT / "model" / "blocks").glob("*.sp")))


def kit_lines(text):
    return [line for line in text.splitlines() if re.match(r"\s*\.(lib|include|inc)\s", line, re.I)]


def test_decks_found():
    assert len(DECKS) >= 10


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: str(path.relative_to(ROOT)))
def test_no_fixed_path(deck):
    # the kit comes from signoff's header or PDK_ROOT, and project files by relative path
    for line in kit_lines(deck.read_text()):
        path = line.split(None, 1)[1].strip().strip('"')
        assert not path.startswith("/"), f"{deck.name} loads a fixed path: {line.strip()}"


def test_fixed_path_caught(tmp_path):
    deck = tmp_path / "fixed.sp"
    deck.write_text("title\n.lib /somewhere/nokit/models/cornerMOShv.lib mos_tt\n.end\n")
    lines = kit_lines(deck.read_text())
    assert lines and lines[0].split(None, 1)[1].startswith("/")


@pytest.mark.parametrize("deck, where", [("a1_loop.sp", "output pin"), ("a2_loop.sp", "inverting input gate")])
def test_loop_titles_name_the_break(deck, where):
    assert where in (ROOT / "bench" / deck).read_text().splitlines()[0]
