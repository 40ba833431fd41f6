import dataclasses
import math

import numpy as np
import pytest

from oltap.characterise.setup import read_corners
from oltap.sizing import SizingError, fits
from oltap.spice import CORNERS, SpiceError, map_runs

WN = 0.30
WP = 0.60
SENSE_WN = 0.50
TYPICAL = "typ_1p20V_25C"

# The extrapolated VT leaves out the weak- and moderate-inversion current, which at that gate voltage is
# already above 100 nA per square, so the constant-current VT lies below it, and by less than 150 mV.
OFFSET = (0.0, 0.150)
FACTOR_TOLERANCE = 0.10


@pytest.fixture(scope="module")
def corners():
    return list(read_corners().values())


# At the gates' widths wp / wn is near un/up, where the NMOS and PMOS columns of the sweep exchanged give
# factors per square and a bias of the second method that are wrong by amounts that nearly cancel (within
# 6 % at typ_1p20V_25C), so every comparison also runs with the widths the other way round.
@pytest.fixture(scope="module", params=[(WN, WP), (WP, WN)], ids=["gate_widths", "widths_exchanged"])
def measured(corners, tmp_path_factory, request):
    wn, wp = request.param
    folder = tmp_path_factory.mktemp("fits")
    fitted = fits.at_corners(fits.fit_devices, corners, folder / "fit", wn, wp)
    thresholds = fits.at_corners(fits.constant_current_vt, corners, folder / "constant_current", wn, wp)
    currents = map_runs(lambda c: fits.overdrive_currents(c, fitted[c.name], folder / "overdrive" / c.name), corners)
    return fitted, thresholds, dict(zip((c.name for c in corners), currents))


def disagreements(fit, thresholds, currents):
    """The fitted figures that differ from their second method by more than the bounds allow."""
    found = set()
    for name, vt, constant in (("vtn", fit.vtn, thresholds[0]), ("vtp", fit.vtp, thresholds[1])):
        if not OFFSET[0] < vt - constant < OFFSET[1]:
            found.add(name)
    scale = (fits.OVERDRIVE - fits.VDS / 2) * fits.VDS
    for name, factor, current in (("kn", fit.kn, currents[0]), ("kp", fit.kp, currents[1])):
        if abs(factor / (current / scale) - 1) > FACTOR_TOLERANCE:
            found.add(name)
    if abs(fit.mobility_ratio / (currents[0] / currents[1]) - 1) > FACTOR_TOLERANCE:
        found.add("ratio")
    return found


# fits against the second methods

@pytest.mark.parametrize("corner", list(CORNERS))
def test_fits_agree_with_the_second_methods(measured, corner):
    fitted, thresholds, currents = measured
    assert disagreements(fitted[corner], thresholds[corner], currents[corner]) == set()


def halve(value):
    return value / 2


def double(value):
    return value * 2


@pytest.mark.parametrize("field, change, caught", [
    ("vtn", double, {"vtn"}), ("vtn", halve, {"vtn"}), ("vtp", double, {"vtp"}), ("vtp", halve, {"vtp"}),
    ("kn", double, {"kn", "ratio"}), ("kp", halve, {"kp", "ratio"}),
])
@pytest.mark.parametrize("corner", list(CORNERS))
def test_bounds_catch_a_factor_of_two(measured, corner, field, change, caught):
    fitted, thresholds, currents = measured
    fit = fitted[corner]
    wrong = dataclasses.replace(fit, **{field: change(getattr(fit, field))})
    assert disagreements(wrong, thresholds[corner], currents[corner]) == caught


@pytest.mark.parametrize("corner", list(CORNERS))
def test_bounds_catch_swapped_devices(measured, corner):
    fitted, thresholds, currents = measured
    fit = fitted[corner]
    swapped = dataclasses.replace(fit, vtn=fit.vtp, vtp=fit.vtn, kn=fit.kp, kp=fit.kn)

    # the two constant-current thresholds lie within a few millivolts, so the factors catch the swap
    assert {"kn", "kp", "ratio"} <= disagreements(swapped, thresholds[corner], currents[corner])


@pytest.fixture(scope="module")
def typical_fit(tmp_path_factory):
    return fits.fit_devices(CORNERS[TYPICAL], WN, WP, tmp_path_factory.mktemp("typical_fit"))


def test_equal_drive_is_on_the_grid(typical_fit):
    wp = fits.equal_drive(typical_fit, SENSE_WN)
    assert abs(wp - SENSE_WN * typical_fit.mobility_ratio) <= fits.GRID / 2
    assert round(wp * 1000) % 5 == 0


def test_equal_drive_inverter_trips_between_its_limits(typical_fit, corners, tmp_path_factory):
    wp = fits.equal_drive(typical_fit, SENSE_WN)
    levels = fits.at_corners(fits.sense_levels, corners, tmp_path_factory.mktemp("sense"), SENSE_WN, wp)
    for sense in levels.values():
        assert sense.vil < sense.vtrip < sense.vih


# the maximum-gm pick

GATE = np.arange(0, 1.2 + 1e-9, 0.005)


def current_of(slopes):
    """ID(VGS), zero up to 0.2 V, rising by slopes over 0.2 to 0.4, 0.4 to 0.6 and 0.6 to 0.8 V, then by 1."""
    points = [0.0, 0.2, 0.4, 0.6, 0.8, 1.2]
    rises = [0.0, 0.0, *(slope * 0.2 for slope in slopes), 0.4]
    return np.interp(GATE, points, np.cumsum(rises))


@pytest.mark.parametrize("slopes, vt", [
    # tangent of slope 3 from 0.6 V through 0.5 A meets zero at 0.4333 V
    ((2.0, 0.5, 3.0), 0.6 - 0.5 / 3 - 0.025),
    # tangent of slope 3 from 0.2 V through 0 A meets zero at 0.2 V
    ((3.0, 0.5, 2.0), 0.2 - 0.025),
])
def test_maximum_transconductance_is_the_higher_peak(slopes, vt):
    found, beta = fits.extrapolate(GATE, current_of(slopes), 0.05)
    assert found == pytest.approx(vt, abs=1e-9)
    assert beta == pytest.approx(3.0 / 0.05)


def test_flat_current_fails():
    with pytest.raises(SizingError, match="nowhere positive"):
        fits.extrapolate(GATE, np.zeros_like(GATE), 0.05, "flat")


# VIL and VIH of a hand-made curve

INPUT = np.arange(0, 1.2 + 1e-9, 0.001)


def tanh_curve(gain, middle=0.6):
    return 0.6 * (1 - np.tanh(gain * (INPUT - middle)))


def test_tanh_curve_limits_by_hand():
    # slope -6 sech^2(10 (x - 0.6)) = -1 where cosh = sqrt(6), x = 0.6 -+ acosh(sqrt(6)) / 10
    vil, vih, vtrip = fits.transfer_levels(INPUT, tanh_curve(10.0))
    half = math.acosh(math.sqrt(6)) / 10
    assert vil == pytest.approx(0.6 - half, abs=1e-5)
    assert vih == pytest.approx(0.6 + half, abs=1e-5)
    assert vtrip == pytest.approx(0.6, abs=1e-6)


def test_tanh_curve_off_centre_by_hand():
    # the limits move with the centre, and the trip point solves 0.6 (1 - tanh(10 (x - 0.5))) = x
    vil, vih, vtrip = fits.transfer_levels(INPUT, tanh_curve(10.0, 0.5))
    low, high = 0.0, 1.2
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if 0.6 * (1 - math.tanh(10 * (middle - 0.5))) > middle else (low, middle)
    half = math.acosh(math.sqrt(6)) / 10
    assert (vil, vih) == pytest.approx((0.5 - half, 0.5 + half), abs=1e-5)
    assert vtrip == pytest.approx(low, abs=1e-6)


def test_curve_without_slope_of_minus_one_fails():
    with pytest.raises(SizingError, match="reaches -1 at 0 points"):
        fits.transfer_levels(INPUT, tanh_curve(1.0), "shallow")


def test_curve_with_four_points_of_slope_minus_one_fails():
    steps = 0.3 * (1 - np.tanh(20 * (INPUT - 0.3))) + 0.3 * (1 - np.tanh(20 * (INPUT - 0.9)))
    with pytest.raises(SizingError, match="reaches -1 at 4 points"):
        fits.transfer_levels(INPUT, steps, "two steps")


# bad ngspice output

def table(header, rows):
    return "\n".join([header, *(" ".join(f"{v:.8e}" for v in row) for row in rows)]) + "\n"


def sweep_rows(vdd, step, columns):
    return [[v] + [1e-6 * v] * columns for v in np.arange(0, vdd + step / 2, step)]


def fake_run(text):
    def run(deck, folder, timeout=None):
        folder.mkdir(parents=True, exist_ok=True)
        if text is not None:
            (folder / fits.TABLE).write_text(text)
        return ""
    return run


def test_good_table_is_read(tmp_path):
    path = tmp_path / fits.TABLE
    path.write_text(table("v-sweep i(VDN) i(VDP)", sweep_rows(1.2, 0.005, 2)))
    sweep, first, second = fits.read_table(path, ["i(VDN)", "i(VDP)"], 1.2, 0.005)
    assert len(sweep) == 241 and sweep[-1] == pytest.approx(1.2)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:5] + ["5.00000000e-03 -1.2e-12 garbled"] + lines[6:], "line 6 is garbled"),
    (lambda lines: lines[:5] + ["5.00000000e-03 nan 1.0e-12"] + lines[6:], "line 6 is garbled"),
    (lambda lines: lines[:5] + ["5.00000000e-03 1.0e-12"] + lines[6:], "line 6 is garbled"),
    (lambda lines: lines[:-1], "holds 240 sweep points where 241"),
    (lambda lines: ["v-sweep i(VDP) i(VDN)"] + lines[1:], "does not name"),
    (lambda lines: [], "does not name"),
])
def test_bad_table_fails_naming_the_run(tmp_path, change, message):
    lines = table("v-sweep i(VDN) i(VDP)", sweep_rows(1.2, 0.005, 2)).splitlines()
    run = tmp_path / "run_a"
    run.mkdir()
    (run / fits.TABLE).write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(SizingError, match=f"run {run}.*{message}"):
        fits.read_table(run / fits.TABLE, ["i(VDN)", "i(VDP)"], 1.2, 0.005)


def test_sweep_short_of_vdd_fails(tmp_path):
    path = tmp_path / fits.TABLE
    path.write_text(table("v-sweep v(OUT)", [[v, 0.0] for v in np.linspace(0, 1.07, 217)]))
    with pytest.raises(SizingError, match="does not sweep from 0 to 1.08"):
        fits.read_table(path, ["v(OUT)"], 1.08, 0.005)


def test_missing_output_fails_the_fit(tmp_path, monkeypatch):
    monkeypatch.setattr(fits, "run", fake_run(None))
    with pytest.raises(SizingError, match=f"run {tmp_path / 'fit'}: ngspice wrote no {fits.TABLE}"):
        fits.fit_devices(CORNERS[TYPICAL], WN, WP, tmp_path / "fit")


def test_output_of_an_earlier_run_is_not_read(tmp_path, monkeypatch):
    folder = tmp_path / "fit"
    folder.mkdir()
    (folder / fits.TABLE).write_text(table("v-sweep i(VDN) i(VDP)", sweep_rows(1.2, 0.005, 2)))
    monkeypatch.setattr(fits, "run", fake_run(None))
    with pytest.raises(SizingError, match="ngspice wrote no"):
        fits.fit_devices(CORNERS[TYPICAL], WN, WP, folder)


def test_garbled_output_fails_the_sense_levels(tmp_path, monkeypatch):
    rows = table("v-sweep v(OUT)", sweep_rows(1.2, 0.001, 1)).replace("1.00000000e-03", "1.0000e-03x", 1)
    monkeypatch.setattr(fits, "run", fake_run(rows))
    with pytest.raises(SizingError, match="line 3 is garbled"):
        fits.sense_levels(CORNERS[TYPICAL], SENSE_WN, 1.3, tmp_path / "sense")


def test_failed_ngspice_run_fails_naming_the_run(tmp_path, monkeypatch):
    def run(deck, folder, timeout=None):
        raise SpiceError("ngspice exited with 1")
    monkeypatch.setattr(fits, "run", run)
    with pytest.raises(SizingError, match=f"run {tmp_path / 'odd'}: ngspice exited with 1"):
        fits.sense_levels(CORNERS[TYPICAL], SENSE_WN, 1.3, tmp_path / "odd")


@pytest.mark.parametrize("printed, message", [
    ("current_n = -1.0e-6\ncurrent_p = 4.0e-7x\n", "not a number"),
    ("current_n = -1.0e-6\n", "no value for current_p"),
])
def test_garbled_overdrive_output_fails(tmp_path, monkeypatch, printed, message):
    monkeypatch.setattr(fits, "run", lambda deck, folder, timeout=None: printed)
    fit = fits.Fit(TYPICAL, WN, WP, 0.5, 0.45, 3e-4, 1e-4)
    with pytest.raises(SizingError, match=f"run {tmp_path}: .*{message}"):
        fits.overdrive_currents(CORNERS[TYPICAL], fit, tmp_path)
