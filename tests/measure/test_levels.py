import pytest

from conftest import run_deck
from measure import levels

DECK = """levels case
v1 in 0 dc 0
r1 in 0 1k
.control
set wr_vecnames
set wr_singlescale
echo "f0_hz = 77e9"
echo "window_cycles = 40"
let level = 1
foreach volts 0.5 1 2
  alter v1 dc = $volts
  op
  echo "volts = $volts"
  let current = -i(v1)
  echo "current = $&current"
  wrdata out{$&level}.txt current
  let level = level + 1
end
.endc
.end
"""


def test_split_gives_a_deck_a_level():
    decks = levels.split(DECK)
    assert len(decks) == 3
    for number, (deck, value) in enumerate(zip(decks, ["0.5", "1", "2"]), start=1):
        assert f"foreach volts {value}\n" in deck and f"let level = {number}\n" in deck
        assert deck.count("foreach") == 1 and deck.count("let level = ") == 2


@pytest.mark.parametrize("text", [DECK.replace("let level = 1\n", ""),
                                  DECK.replace("foreach volts 0.5 1 2\n", "foreach volts 0.5 1 2\nforeach x 1\n"),
                                  "title\n.end\n"])
def test_split_needs_one_loop_and_one_counter(text):
    with pytest.raises(levels.LevelError):
        levels.split(text)


def test_once_names_are_those_before_the_loop():
    assert levels.once(DECK) == {"f0_hz", "window_cycles"}


@pytest.mark.parametrize("value, expected", [("3", 3), ("2.0", 2), ("0", 1)])
def test_jobs_from_the_environment(monkeypatch, value, expected):
    monkeypatch.setenv("SIGNOFF_JOBS", value)
    assert levels.jobs() == expected


def test_garbled_jobs_fail(monkeypatch):
    monkeypatch.setenv("SIGNOFF_JOBS", "many")
    with pytest.raises(levels.LevelError):
        levels.jobs()


def test_levels_run_apart_and_join_as_the_whole_deck(tmp_path):
    whole = tmp_path / "whole"
    whole.mkdir()
    (whole / "case.sp").write_text(DECK)
    run_deck(whole, "case.sp")

    apart = tmp_path / "apart"
    decks = levels.split(DECK)
    levels.run([(levels.level_folder(apart, number), "case", deck) for number, deck in enumerate(decks, start=1)], [],
               limit=2)
    levels.merge(apart, "case", DECK, len(decks))
    joined = (apart / "case.log").read_text()
    assert joined.count("f0_hz = 77e9") == 1 and joined.count("window_cycles = 40") == 1
    assert [line for line in joined.splitlines() if line.startswith(("volts", "current"))] == \
        [line for line in (whole / "run.log").read_text().splitlines() if line.startswith(("volts", "current"))]
    for number in (1, 2, 3):
        assert (apart / f"out{number}.txt").read_text() == (whole / f"out{number}.txt").read_text()


def test_a_failed_level_fails_the_run(tmp_path):
    decks = levels.split(DECK)
    decks[1] = decks[1].replace("alter v1 dc = $volts", "alter v9 dc = $volts\nfoo bar")
    with pytest.raises(levels.LevelError):
        levels.run([(levels.level_folder(tmp_path, number), "case", deck)
                    for number, deck in enumerate(decks, start=1)], [])


def test_levels_that_disagree_before_the_loop_fail(tmp_path):
    decks = levels.split(DECK)
    decks[2] = decks[2].replace('echo "window_cycles = 40"', 'echo "window_cycles = 41"')
    levels.run([(levels.level_folder(tmp_path, number), "case", deck) for number, deck in enumerate(decks, start=1)], [])
    with pytest.raises(levels.LevelError, match="differs"):
        levels.merge(tmp_path, "case", DECK, len(decks))
