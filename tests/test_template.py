import pytest

from oltap.kit import Kit, KitError
from oltap.template import TEMPLATE_FILE, Template, TemplateError, read_template

STEP = 0.005


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def template():
    return read_template()


def lowest(limit):
    """A lower limit and the value one grid step under it."""
    return lambda t, r: (round(limit(t, r), 3), round(limit(t, r) - STEP, 3))


def highest(limit):
    """An upper limit and the value one grid step over it."""
    return lambda t, r: (round(limit(t, r), 3), round(limit(t, r) + STEP, 3))


def tie_min(r):
    return r("Cnt.a") + 2 * r("Cnt.c")


def tap_sites(t, r):
    """The fewest sites whose tap pSD meets pSD.k."""
    ties, side = t["ties"], t["psd"]["side_overhang"]
    tall = ties["vss_top"] - ties["vss_bottom"] + 2 * ties["vss_psd_overhang"]
    sites = 1
    while (sites * t["row"]["site_width"] + 2 * side) * tall < r("pSD.k") - 1e-9:
        sites += 1
    return sites


# (table, key, values at and just past the limit, words of the problem)
CASES = {
    "psd_bottom_pSD.i": ("psd", "bottom", highest(lambda t, r: t["bands"]["pmos_bottom"] - r("pSD.i")), ["pSD edge", "pSD.i"]),
    "psd_bottom_pSD.j": ("psd", "bottom", lowest(lambda t, r: t["bands"]["nmos_top"] + r("pSD.j")), ["pSD edge", "pSD.j"]),
    "psd_top_pSD.c": ("psd", "top", lowest(lambda t, r: t["bands"]["pmos_top"] + r("pSD.c")), ["pSD.c"]),
    "psd_top_pSD.a": ("psd", "top", lowest(lambda t, r: t["psd"]["bottom"] + r("pSD.a")), ["pSD.a"]),
    "psd_side_pSD.c1": ("psd", "side_overhang", lowest(lambda t, r: r("pSD.c1")), ["pSD band overhang", "pSD.c1"]),
    "nwell_bottom_NW.c": ("nwell", "bottom", highest(lambda t, r: t["bands"]["pmos_bottom"] - r("NW.c")), ["NWell edge", "NW.c"]),
    "nwell_bottom_NW.a": ("nwell", "bottom",
                          highest(lambda t, r: t["row"]["height"] + t["nwell"]["top_overhang"] - r("NW.a")), ["NW.a"]),
    "nwell_side_NW.e": ("nwell", "side_overhang", lowest(lambda t, r: r("NW.e")), ["NWell side overhang", "NW.e"]),
    "nwell_top_NW.e": ("nwell", "top_overhang",
                       lowest(lambda t, r: t["ties"]["vdd_top"] + r("NW.e") - t["row"]["height"]), ["VDD tie top", "NW.e"]),
    "nmos_top_NW.d": ("bands", "nmos_top", highest(lambda t, r: t["nwell"]["bottom"] - r("NW.d")), ["NMOS band", "NW.d"]),
    "nmos_top_pSD.j": ("bands", "nmos_top", highest(lambda t, r: t["psd"]["bottom"] - r("pSD.j")), ["pSD edge", "pSD.j"]),
    "nmos_top_Act.a": ("bands", "nmos_top", lowest(lambda t, r: t["bands"]["nmos_bottom"] + r("Act.a")), ["NMOS band", "Act.a"]),
    "pmos_top_Act.a": ("bands", "pmos_top", lowest(lambda t, r: t["bands"]["pmos_bottom"] + r("Act.a")), ["PMOS band", "Act.a"]),
    "pmos_top_Act.b": ("bands", "pmos_top", highest(lambda t, r: t["ties"]["vdd_bottom"] - r("Act.b")), ["VDD tie", "Act.b"]),
    "pmos_top_Gat.d": ("bands", "pmos_top", highest(lambda t, r: t["ties"]["vdd_bottom"] - r("Gat.c") - r("Gat.d")),
                       ["PMOS gate", "Gat.d"]),
    "nmos_bottom_pSD.j": ("bands", "nmos_bottom",
                          lowest(lambda t, r: t["ties"]["vss_top"] + t["ties"]["vss_psd_overhang"] + r("pSD.j")),
                          ["pSD under VSS", "pSD.j"]),
    "nmos_bottom_pSD.d": ("bands", "nmos_bottom",
                          lowest(lambda t, r: t["ties"]["vss_top"] + t["ties"]["vss_psd_overhang"] + r("pSD.d")),
                          ["VSS tie pSD", "pSD.d"]),
    "nmos_bottom_Act.b": ("bands", "nmos_bottom", lowest(lambda t, r: t["ties"]["vss_top"] + r("Act.b")), ["VSS tie", "Act.b"]),
    "nmos_bottom_Gat.d": ("bands", "nmos_bottom", lowest(lambda t, r: t["ties"]["vss_top"] + r("Gat.c") + r("Gat.d")),
                          ["NMOS gate", "Gat.d"]),
    "vdd_top_Cnt.c": ("ties", "vdd_top", lowest(lambda t, r: t["ties"]["vdd_bottom"] + tie_min(r)), ["VDD tie narrower", "Cnt.c"]),
    "vdd_bottom_Cnt.c": ("ties", "vdd_bottom", highest(lambda t, r: t["ties"]["vdd_top"] - tie_min(r)), ["VDD tie narrower", "Cnt.c"]),
    "vss_top_Cnt.c": ("ties", "vss_top", lowest(lambda t, r: t["ties"]["vss_bottom"] + tie_min(r)), ["VSS tie narrower", "Cnt.c"]),
    "vss_bottom_Cnt.c": ("ties", "vss_bottom", highest(lambda t, r: t["ties"]["vss_top"] - tie_min(r)), ["VSS tie narrower", "Cnt.c"]),
    "vdd_bottom_pSD.d1": ("ties", "vdd_bottom", lowest(lambda t, r: t["psd"]["top"] + r("pSD.d1")), ["VDD tie", "pSD.d1"]),
    "vss_overhang_pSD.c1": ("ties", "vss_psd_overhang", lowest(lambda t, r: r("pSD.c1")), ["VSS tie", "pSD.c1"]),
    "vss_bottom_rail": ("ties", "vss_bottom", lowest(lambda t, r: -t["rails"]["width"] / 2), ["VSS tie is not under the VSS rail"]),
    "vdd_top_rail": ("ties", "vdd_top", highest(lambda t, r: t["row"]["height"] + t["rails"]["width"] / 2),
                     ["VDD tie is not under the VDD rail"]),
    "rail_width_M1.a": ("rails", "width", lowest(lambda t, r: r("M1.a")), ["rail width", "M1.a"]),
    "tap_sites_pSD.k": ("tap", "min_sites", lambda t, r: (tap_sites(t, r), tap_sites(t, r) - 1), ["tap pSD area", "pSD.k"]),
    "tap_distance_LU.a": ("tap", "max_distance", highest(lambda t, r: min(r("LU.a"), r("LU.b"))), ["tap distance", "LU.a"]),
    "Metal2_pitch": ("tracks", "Metal2", lambda t, r: (0.48, 0.485), ["Metal2 track pitch", "technology LEF"]),
    "Metal3_pitch": ("tracks", "Metal3", lambda t, r: (0.42, 0.425), ["Metal3 track pitch", "technology LEF"]),
    "site_width": ("row", "site_width", lambda t, r: (0.48, 0.485), ["site width", "kit's 0.48"]),
    "row_height": ("row", "height", lambda t, r: (3.78, 3.785), ["row height", "kit's 3.78"]),
}


def matching(problems, words):
    return [p for p in problems if all(word in p for word in words)]


def test_template_has_no_problem(template, kit):
    assert template.problems(kit) == []
    assert template.check(kit) is template


@pytest.mark.parametrize("name", CASES)
def test_value_at_limit_and_just_past(template, kit, name):
    table, key, values, words = CASES[name]
    at, past = values(template, kit.rule)
    assert matching(template.replaced(table, key, at).problems(kit), words) == []
    assert matching(template.replaced(table, key, past).problems(kit), words), template.replaced(table, key, past).problems(kit)


def test_check_raises_with_every_problem(template, kit):
    broken = template.replaced("psd", "bottom", 1.765).replaced("nwell", "side_overhang", 0.235)
    with pytest.raises(TemplateError) as error:
        broken.check(kit)
    assert "pSD.i" in str(error.value) and "NW.e" in str(error.value)


def test_value_off_grid(template, kit):
    problems = template.replaced("nwell", "bottom", 1.752).problems(kit)
    assert matching(problems, ["[nwell] bottom", "off the 0.005 um grid"])


def test_pin_tracks_on_site_pitch(template, kit):
    problems = template.replaced("pins", "track_layer", "Metal3").problems(kit)
    assert matching(problems, ["pin track pitch must equal the site width"])


def test_site_unknown_to_kit(template, kit):
    with pytest.raises(KitError, match="NoSite") as error:
        template.replaced("row", "site", "NoSite").problems(kit)
    assert "sg13g2_stdcell.lef" in str(error.value)


def test_template_file_missing(tmp_path):
    path = tmp_path / "template.toml"
    with pytest.raises(TemplateError, match="template file missing") as error:
        read_template(path)
    assert str(path) in str(error.value)


def test_template_file_garbled(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text(TEMPLATE_FILE.read_text().replace("[bands]", "[bands"))
    with pytest.raises(TemplateError, match="cannot be read") as error:
        read_template(path)
    assert str(path) in str(error.value)


def test_template_key_missing(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text(TEMPLATE_FILE.read_text().replace("vdd_top = 3.93\n", ""))
    with pytest.raises(TemplateError, match=r"\[ties\] has no vdd_top") as error:
        read_template(path)
    assert str(path) in str(error.value)


def test_template_table_missing(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text(TEMPLATE_FILE.read_text().replace("[tap]", "[taps]"))
    with pytest.raises(TemplateError, match=r"no table \[tap\]") as error:
        read_template(path)
    assert str(path) in str(error.value)


def test_copy_reads_as_the_template(tmp_path, template):
    path = tmp_path / "template.toml"
    path.write_text(TEMPLATE_FILE.read_text())
    copy = read_template(path)
    assert isinstance(copy, Template)
    assert copy.data == template.data


@pytest.mark.parametrize("old, new, message", [
    ("site_width = 0.48", 'site_width = "0.48"', r"\[row\] site_width must be a number, not '0.48'"),
    ("width = 0.44", "width = true", r"\[rails\] width must be a number, not True"),
    ("Metal2 = 0.48", "Metal2 = [0.48]", r"\[tracks\] Metal2 must be a number"),
    ("min_sites = 2", "min_sites = nan", r"\[tap\] min_sites must be a number, not nan"),
    ('site = "CoreSite"', "site = 1", r"\[row\] site must be a name, not 1"),
    ('track_layer = "Metal2"', "track_layer = 2", r"\[pins\] track_layer must be a name, not 2"),
])
def test_template_value_of_the_wrong_type(tmp_path, old, new, message):
    path = tmp_path / "template.toml"
    text = TEMPLATE_FILE.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(TemplateError, match=message) as error:
        read_template(path)
    assert str(path) in str(error.value)


def test_template_table_not_a_table(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text("tap = 1\n" + TEMPLATE_FILE.read_text().replace("[tap]\n", "[tap_old]\n"))
    with pytest.raises(TemplateError, match=r"no table \[tap\]"):
        read_template(path)


def test_template_not_utf8(tmp_path):
    path = tmp_path / "template.toml"
    path.write_bytes(b"\xff" + TEMPLATE_FILE.read_bytes())
    with pytest.raises(TemplateError, match=r"template file .* line 1: the byte 0xff is not UTF-8"):
        read_template(path)
