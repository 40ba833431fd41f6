from pathlib import Path

import pytest

from oltap import spice
from oltap.spice import CORNERS, SpiceError

STUDIES = Path(__file__).resolve().parents[1] / "benches" / "studies"
DECK = "title\n.lib cornerMOSlv.lib mos_tt\n.include cells.spice\n.param vdd=1.2\n.temp 25\n.end\n"


@pytest.mark.parametrize("corner", list(CORNERS))
def test_corner_deck_takes_the_corner(corner):
    found = CORNERS[corner]
    text = spice.corner_deck(DECK, found)
    assert f".lib cornerMOSlv.lib {found.models}" in text
    assert f".param vdd={found.vdd:g}" in text and f".temp {found.temp:g}" in text
    assert ".include cells.spice" in text
    assert text.count("\n") == DECK.count("\n")


@pytest.mark.parametrize("deck", ["ring_start.sp", "ring_powerup.sp"])
def test_study_decks_run_at_both_corners(deck):
    text = (STUDIES / deck).read_text()
    slow = spice.corner_deck(text, CORNERS["slow_1p08V_125C"], deck)
    assert "mos_ss" in slow and ".param vdd=1.08" in slow and ".temp 125" in slow and "mos_tt" not in slow


@pytest.mark.parametrize("line", [".lib cornerMOSlv.lib mos_tt", ".param vdd=1.2", ".temp 25"])
def test_corner_deck_without_a_typical_line_fails(line):
    with pytest.raises(SpiceError, match=rf"mydeck: 0 lines read '{line}'"):
        spice.corner_deck(DECK.replace(line + "\n", ""), CORNERS["slow_1p08V_125C"], "mydeck")


def test_corner_deck_with_a_repeated_line_fails():
    with pytest.raises(SpiceError, match="2 lines read '.temp 25'"):
        spice.corner_deck(DECK + ".temp 25\n", CORNERS["slow_1p08V_125C"])


def test_version_of_the_installed_ngspice():
    assert spice.version().startswith("ngspice-")


def test_version_without_ngspice_fails(tmp_path):
    with pytest.raises(SpiceError, match="gave no version"):
        spice.version(str(tmp_path / "nothing"))


def test_version_that_prints_no_version_fails(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho hello\n")
    fake.chmod(0o755)
    with pytest.raises(SpiceError, match="gave no version"):
        spice.version(str(fake))


def test_run_corners_runs_each_corner_in_its_folder(tmp_path, monkeypatch):
    stale = tmp_path / "slow_1p08V_125C" / "out.txt"
    stale.parent.mkdir()
    stale.write_text("earlier run")
    seen = {}

    def run(deck, folder, timeout):
        assert not stale.exists()
        seen[Path(folder).name] = (deck, timeout)

    monkeypatch.setattr(spice, "run", run)
    finished = spice.run_corners(DECK, tmp_path, "mydeck", "out.txt", timeout=123)
    assert [corner.name for corner, _ in finished] == list(CORNERS)
    assert all(wall >= 0 for _, wall in finished)
    assert set(seen) == set(CORNERS)
    assert "mos_ss" in seen["slow_1p08V_125C"][0] and "mos_tt" in seen["typ_1p20V_25C"][0]
    assert {timeout for _, timeout in seen.values()} == {123}


def test_run_corners_with_a_failed_run_fails(tmp_path, monkeypatch):
    def run(deck, folder, timeout):
        if "mos_ss" in deck:
            raise SpiceError("ngspice exited with 1")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(SpiceError, match="exited with 1"):
        spice.run_corners(DECK, tmp_path, "mydeck", "out.txt")


def test_run_corners_with_a_deck_for_one_corner_runs_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: pytest.fail("a run started"))
    with pytest.raises(SpiceError, match="mydeck: 0 lines"):
        spice.run_corners(DECK.replace(".temp 25\n", ""), tmp_path, "mydeck", "out.txt")
