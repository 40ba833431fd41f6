import json
import shutil

import pytest

from oltap.kit import KIT_NAME, LAYER_FILE, RULE_FILE, Kit, KitError, kit_root

LAYERS = """<?xml version='1.0' encoding='UTF-8'?>
<layer-properties>
  <properties><name>Activ.drawing</name><source>1/0@1</source></properties>
  <properties><name>Metal1.pin</name><source>8/2@1</source></properties>
</layer-properties>
"""

RULES = {"drc_rules": {"grid": 0.005, "Cnt_a": 0.16, "Cnt_x": 0.163, "Cnt_y": "wide"}}


def fake_kit(base, layers=LAYERS, rules=json.dumps(RULES)):
    root = base / KIT_NAME
    for relative, text in ((LAYER_FILE, layers), (RULE_FILE, rules)):
        path = root / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        if text is not None:
            path.write_text(text)
    return root


def open_kit(base):
    return Kit(environ={"PDK_ROOT": str(base)})


def test_fake_kit_reads(tmp_path):
    kit = open_kit(fake_kit(tmp_path).parent)
    assert kit.layer("Activ") == (1, 0)
    assert kit.layer("Metal1.pin") == (8, 2)
    assert kit.rule("Cnt.a") == 0.16
    assert kit.nm("Cnt.a") == 160


def test_real_kit_reads():
    kit = Kit()
    assert kit.root.name == KIT_NAME
    assert kit.grid == 0.005
    assert kit.layer("Metal1") != kit.layer("Metal1.pin")


def test_pdk_root_unset():
    with pytest.raises(KitError, match="PDK_ROOT") as error:
        Kit(environ={})
    assert KIT_NAME in str(error.value)


def test_pdk_root_from_monkeypatch(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_root()
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path).parent))
    assert kit_root() == tmp_path / KIT_NAME


def test_kit_folder_missing(tmp_path):
    fake_kit(tmp_path)
    with pytest.raises(KitError, match="nokit") as error:
        Kit("nokit", environ={"PDK_ROOT": str(tmp_path)})
    assert str(tmp_path / "nokit") in str(error.value)


def test_layer_file_missing(tmp_path):
    root = fake_kit(tmp_path, layers=None)
    with pytest.raises(KitError, match="layer file missing") as error:
        open_kit(tmp_path)
    assert str(root / LAYER_FILE) in str(error.value)


def test_layer_file_garbled(tmp_path):
    root = fake_kit(tmp_path, layers=LAYERS[:200])
    with pytest.raises(KitError, match="cannot be read") as error:
        open_kit(tmp_path)
    assert str(root / LAYER_FILE) in str(error.value)


def test_layer_source_garbled(tmp_path):
    root = fake_kit(tmp_path, layers=LAYERS.replace("8/2@1", "8-2@1"))
    with pytest.raises(KitError, match="Metal1.pin") as error:
        open_kit(tmp_path)
    assert str(root / LAYER_FILE) in str(error.value)


def test_layer_file_without_layers(tmp_path):
    root = fake_kit(tmp_path, layers="<layer-properties></layer-properties>")
    with pytest.raises(KitError, match="names no layers") as error:
        open_kit(tmp_path)
    assert str(root / LAYER_FILE) in str(error.value)


def test_rule_file_missing(tmp_path):
    root = fake_kit(tmp_path, rules=None)
    with pytest.raises(KitError, match="rule file missing") as error:
        open_kit(tmp_path)
    assert str(root / RULE_FILE) in str(error.value)


def test_rule_file_bad_json(tmp_path):
    root = fake_kit(tmp_path, rules=json.dumps(RULES)[:-3])
    with pytest.raises(KitError, match="cannot be read") as error:
        open_kit(tmp_path)
    assert str(root / RULE_FILE) in str(error.value)


@pytest.mark.parametrize("data", [{"rules": RULES["drc_rules"]}, {"drc_rules": [0.005]}, [RULES]])
def test_rule_file_without_drc_rules(tmp_path, data):
    root = fake_kit(tmp_path, rules=json.dumps(data))
    with pytest.raises(KitError, match="drc_rules") as error:
        open_kit(tmp_path)
    assert str(root / RULE_FILE) in str(error.value)


def test_rule_file_without_grid(tmp_path):
    root = fake_kit(tmp_path, rules=json.dumps({"drc_rules": {"Cnt_a": 0.16}}))
    with pytest.raises(KitError, match="grid") as error:
        open_kit(tmp_path)
    assert str(root / RULE_FILE) in str(error.value)


def test_layer_name_missing(tmp_path):
    kit = open_kit(fake_kit(tmp_path).parent)
    with pytest.raises(KitError, match=r"GatPoly\.drawing") as error:
        kit.layer("GatPoly")
    assert str(kit.layer_file) in str(error.value)


def test_rule_name_missing(tmp_path):
    kit = open_kit(fake_kit(tmp_path).parent)
    with pytest.raises(KitError, match=r"Cnt\.b") as error:
        kit.rule("Cnt.b")
    assert str(kit.rule_file) in str(error.value)


def test_rule_not_a_number(tmp_path):
    kit = open_kit(fake_kit(tmp_path).parent)
    with pytest.raises(KitError, match=r"Cnt\.y") as error:
        kit.rule("Cnt.y")
    assert str(kit.rule_file) in str(error.value)


def test_rule_off_grid(tmp_path):
    kit = open_kit(fake_kit(tmp_path).parent)
    assert kit.rule("Cnt.x") == 0.163
    with pytest.raises(KitError, match=r"Cnt\.x .*off the 0.005 um grid") as error:
        kit.nm("Cnt.x")
    assert str(kit.rule_file) in str(error.value)


def test_copied_kit_files_read(tmp_path):
    real = Kit()
    root = tmp_path / KIT_NAME
    for relative in (LAYER_FILE, RULE_FILE):
        (root / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(real.root / relative, root / relative)
    copy = open_kit(tmp_path)
    assert copy.layers == real.layers
    assert copy.rules == real.rules


def write_deck(root, text):
    from oltap.kit import DECK_FILE
    path = root / DECK_FILE
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_deck_rule_reads_the_printed_value(tmp_path):
    root = fake_kit(tmp_path)
    write_deck(root, 'end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 (note) = 0.05")\n')
    assert open_kit(tmp_path).deck_rule("M2.c1") == 0.05


def test_deck_rule_of_the_real_kit():
    assert Kit().deck_rule("M2.c1") == 0.05


def test_deck_missing(tmp_path):
    fake_kit(tmp_path)
    with pytest.raises(KitError, match="DRC deck missing"):
        open_kit(tmp_path).deck_rule("M2.c1")


@pytest.mark.parametrize("text", [
    'output("M3.c1", "Min. Metal3 endcap = 0.05")\n',
    'output("M2.c1", "Min. Metal2 endcap = wide")\n',
    'output("M2.c1", "a = 0.05")\noutput("M2.c1", "a = 0.06")\n',
])
def test_deck_rule_absent_garbled_or_repeated(tmp_path, text):
    root = fake_kit(tmp_path)
    write_deck(root, text)
    with pytest.raises(KitError, match="M2.c1"):
        open_kit(tmp_path).deck_rule("M2.c1")
