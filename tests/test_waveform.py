import tomllib
from pathlib import Path

import pytest

from oltap.characterise import CharacteriseError, setup, waveform

ROOT = Path(__file__).resolve().parents[1]


def test_a_straight_edge_normalises_to_a_straight_line():
    times = [share * 10.0 + 3.0 for share in waveform.SHARES]
    points = waveform.normalised(times)
    assert points[0] == (0.0, 0.0)
    assert points[-1][1] == 1.0
    for t, share in points:
        assert t == pytest.approx(share / 0.6)


def test_the_20_to_80_percent_time_is_one_unit():
    times = [share ** 2 for share in waveform.SHARES]
    at = dict((share, t) for t, share in waveform.normalised(times))
    assert at[0.8] - at[0.2] == pytest.approx(1.0)


def test_an_edge_that_does_not_rise_fails():
    times = [1.0 - share for share in waveform.SHARES]
    with pytest.raises(CharacteriseError, match="does not rise"):
        waveform.normalised(times)


def test_the_committed_waveform_is_monotonic_and_spans_the_swing():
    points = tomllib.loads((ROOT / "signoff" / "oltap.toml").read_text())["models"]["waveform"]
    edge = setup.check_waveform(points, "signoff/oltap.toml")
    assert edge.time_at(0.8) - edge.time_at(0.2) == pytest.approx(1.0, abs=1e-3)
