from pathlib import Path

import pytest

from oltap.cells import read_cells
from oltap.characterise import CharacteriseError, energy, liberty, setup

ROOT = Path(__file__).resolve().parents[1]
GATE = "olt_tg3of5_1"
SIGNOFF_FACTOR = 1.35


def figures(w, gw, cw, gp, cy):
    return {"w": w, "gw": gw, "cw": cw, "gp": gp, "cy": cy}


def test_hand_energy_against_a_hand_calculation():
    low = figures(0.9, 500e-6, 6e-15, -400e-6, 2e-15)
    high = figures(0.3, 400e-6, 8e-15, -100e-6, 4e-15)
    found = energy.hand_energy(low, high, 1.2)

    # W swings 0.6 V on 7 fF; the supply gives 80 % of W's charge as it rises and takes back 25 % as it falls
    assert found["energy_w"] == pytest.approx(1.2 * 7e-15 * 0.6 * (0.8 - 0.25))
    assert found["energy_y"] == pytest.approx(1.44 * 3e-15)
    assert found["energy"] == pytest.approx(2.772e-15 + 4.32e-15)


def test_hand_energy_refuses_swapped_states():
    low = figures(0.9, 500e-6, 6e-15, -400e-6, 2e-15)
    high = figures(0.3, 400e-6, 8e-15, -100e-6, 4e-15)
    with pytest.raises(CharacteriseError, match="W is lower"):
        energy.hand_energy(high, low, 1.2)


@pytest.mark.parametrize("key", ["gw", "cw", "cy"])
def test_hand_energy_refuses_a_figure_that_is_not_positive(key):
    low = figures(0.9, 500e-6, 6e-15, -400e-6, 2e-15)
    high = {**figures(0.3, 400e-6, 8e-15, -100e-6, 4e-15), key: 0.0}
    with pytest.raises(CharacteriseError, match="not positive"):
        energy.hand_energy(low, high, 1.2)


def test_liberty_energy_against_the_hand_calculation(tmp_path):
    cell = read_cells()[GATE]
    corner = setup.read_corners()["typ_1p20V_25C"]
    netlist = ROOT / "build" / "extracted" / f"{GATE}.spice"
    path = ROOT / "lib" / "oltap_typ_1p20V_25C.lib"
    model = liberty.read_model(path.read_text(), path)
    state = {"B": 0, "C": 0, "D": 1, "E": 1}
    low, high = energy.node_figures(cell, netlist, corner, [{**state, "A": 0}, {**state, "A": 1}], tmp_path)
    hand = energy.hand_energy(low, high, corner.vdd)

    # the smallest slew and load of the grid, where the load's share is least
    table = sum(model["tables"][(GATE, "Y", "A", kind)].values[0][0] for kind in ("rise_power", "fall_power")) * 1e-12
    assert 1 / SIGNOFF_FACTOR < hand["energy"] / table < SIGNOFF_FACTOR, (hand, table)
