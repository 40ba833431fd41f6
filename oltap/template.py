import copy
import math
import re
from pathlib import Path

from .files import read_toml_text
from .kit import KitError, default_kit

TEMPLATE_FILE = Path(__file__).with_name("template.toml")

REQUIRED = {
    "row": ["site", "site_width", "height"],
    "rails": ["layer", "width"],
    "pins": ["layer", "track_layer", "track_offset"],
    "tracks": ["Metal2", "Metal3"],
    "nwell": ["bottom", "top_overhang", "side_overhang"],
    "psd": ["bottom", "top", "side_overhang"],
    "bands": ["nmos_bottom", "nmos_top", "pmos_bottom", "pmos_top"],
    "ties": ["vss_bottom", "vss_top", "vss_psd_overhang", "vdd_bottom", "vdd_top"],
    "tap": ["min_sites", "max_distance"],
    "slices": ["bit_pitch", "filter"],
}

# the values that name a site or a layer; every other value is a length or a count
WORDS = {("row", "site"), ("rails", "layer"), ("pins", "layer"), ("pins", "track_layer")}


class TemplateError(Exception):
    pass


def read_template(path=TEMPLATE_FILE):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"template file missing: {path}")
    data = read_toml_text(path, "template file", TemplateError)
    for table, keys in REQUIRED.items():
        if not isinstance(data.get(table), dict):
            raise TemplateError(f"template file {path} has no table [{table}]")
        for key in keys:
            if key not in data[table]:
                raise TemplateError(f"template file {path}: [{table}] has no {key}")
        for key, value in data[table].items():
            if (table, key) == ("slices", "filter"):
                if (not isinstance(value, list) or not value
                        or any(not isinstance(part, list) or not part or any(not isinstance(name, str) for name in part)
                               for part in value)):
                    raise TemplateError(f"template file {path}: [slices] filter must be a list of lists of cell names")
            elif (table, key) in WORDS:
                if not isinstance(value, str):
                    raise TemplateError(f"template file {path}: [{table}] {key} must be a name, not {value!r}")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TemplateError(f"template file {path}: [{table}] {key} must be a number, not {value!r}")
    return Template(data, path)


def read_lef_site(kit, name):
    lef = kit.root / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    if not lef.is_file():
        raise KitError(f"cell LEF missing: {lef}")
    words = lef.read_text().split()
    for i, word in enumerate(words):
        if word == "SITE" and words[i + 1] == name and "SIZE" in words[i:i + 40]:
            at = words.index("SIZE", i)
            return float(words[at + 1]), float(words[at + 3])
    raise KitError(f"cell LEF {lef} defines no SITE {name}")


TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def read_lef_layer(kit, layer, keys, words=False):
    """Numbers of one LAYER block of the technology LEF, by key (a key may be two words); with words,
    the first word after each key as it stands (TYPE, DIRECTION)."""
    lef = kit.root / TECH_LEF
    if not lef.is_file():
        raise KitError(f"technology LEF missing: {lef}")
    block = re.search(rf"^\s*LAYER\s+{re.escape(layer)}\s*$(.*?)^\s*END\s+{re.escape(layer)}\s*$", lef.read_text(),
                      re.MULTILINE | re.DOTALL)
    if not block:
        raise KitError(f"technology LEF {lef} has no LAYER {layer}")
    found = {}
    for key in keys:
        pattern = r"\s+".join(re.escape(word) for word in key.split())
        value = r"(\S+)" if words else r"([-+0-9.eE]+)"
        match = re.search(rf"^\s*{pattern}\s+{value}\s*;", block.group(1), re.MULTILINE)
        if not match:
            raise KitError(f"technology LEF {lef} gives no {key} for layer {layer}")
        found[key] = match.group(1) if words else float(match.group(1))
    return found


def read_lef_pitch(kit, layer):
    return read_lef_layer(kit, layer, ["PITCH"])["PITCH"]


class Template:
    def __init__(self, data, path=TEMPLATE_FILE):
        self.data = data
        self.path = path

    def __getitem__(self, table):
        return self.data[table]

    def replaced(self, table, key, value):
        data = copy.deepcopy(self.data)
        data[table][key] = value
        return Template(data, self.path)

    def nm(self, table, key):
        return round(self.data[table][key] * 1000)

    @property
    def height(self):
        return self.nm("row", "height")

    @property
    def site(self):
        return self.nm("row", "site_width")

    def problems(self, kit=None):
        kit = kit or default_kit()
        t = self.data
        out = []

        def need(condition, text):
            if not condition:
                out.append(text)

        grid = round(kit.grid * 1000)
        for table, keys in REQUIRED.items():
            for key in keys:
                value = t[table][key]
                if table == "slices":
                    continue
                if isinstance(value, float) and round(value * 1000) % grid:
                    out.append(f"[{table}] {key} = {value} is off the {kit.grid} um grid")

        site_width, height = read_lef_site(kit, t["row"]["site"])
        need(abs(site_width - t["row"]["site_width"]) < 1e-9, f"site width {t['row']['site_width']} is not the kit's {site_width}")
        need(abs(height - t["row"]["height"]) < 1e-9, f"row height {t['row']['height']} is not the kit's {height}")
        for layer, pitch in t["tracks"].items():
            lef_pitch = read_lef_pitch(kit, layer)
            need(abs(lef_pitch - pitch) < 1e-9, f"{layer} track pitch {pitch} is not the technology LEF's {lef_pitch}")
        need(abs(t["tracks"][t["pins"]["track_layer"]] - t["row"]["site_width"]) < 1e-9,
             "the pin track pitch must equal the site width, so every placement sees the same tracks")

        rule = kit.rule
        eps = 1e-9
        rails, nwell, psd, bands, ties = t["rails"], t["nwell"], t["psd"], t["bands"], t["ties"]
        need(rails["width"] >= rule("M1.a") - eps, f"rail width {rails['width']} < M1.a {rule('M1.a')}")
        rail_half = rails["width"] / 2
        need(bands["nmos_bottom"] - bands["nmos_top"] <= -rule("Act.a") + eps, "NMOS band narrower than Act.a")
        need(bands["pmos_top"] - bands["pmos_bottom"] >= rule("Act.a") - eps, "PMOS band narrower than Act.a")
        need(nwell["bottom"] + rule("NW.c") <= bands["pmos_bottom"] + eps,
             f"NWell edge {nwell['bottom']} + NW.c {rule('NW.c')} > PMOS band {bands['pmos_bottom']}")
        need(bands["nmos_top"] + rule("NW.d") <= nwell["bottom"] + eps,
             f"NMOS band {bands['nmos_top']} + NW.d {rule('NW.d')} > NWell edge {nwell['bottom']}")
        need(psd["bottom"] + rule("pSD.i") <= bands["pmos_bottom"] + eps,
             f"pSD edge {psd['bottom']} + pSD.i {rule('pSD.i')} > PMOS band {bands['pmos_bottom']}")
        need(psd["bottom"] - rule("pSD.j") >= bands["nmos_top"] - eps,
             f"pSD edge {psd['bottom']} - pSD.j {rule('pSD.j')} < NMOS band {bands['nmos_top']}")
        need(bands["pmos_top"] + rule("pSD.c") <= psd["top"] + eps,
             f"PMOS band {bands['pmos_top']} + pSD.c {rule('pSD.c')} > pSD top {psd['top']}")
        need(psd["top"] - psd["bottom"] >= rule("pSD.a") - eps, "pSD band narrower than pSD.a")
        need(nwell["side_overhang"] >= rule("NW.e") - eps,
             f"NWell side overhang {nwell['side_overhang']} < NW.e {rule('NW.e')} for a tie at the cell edge")
        nwell_top = t["row"]["height"] + nwell["top_overhang"]
        need(nwell_top - nwell["bottom"] >= rule("NW.a") - eps, "NWell narrower than NW.a")

        tie_min = rule("Cnt.a") + 2 * rule("Cnt.c")
        need(ties["vdd_bottom"] >= psd["top"] + rule("pSD.d1") - eps,
             f"VDD tie {ties['vdd_bottom']} < pSD top {psd['top']} + pSD.d1 {rule('pSD.d1')}")
        need(ties["vdd_top"] + rule("NW.e") <= nwell_top + eps,
             f"VDD tie top {ties['vdd_top']} + NW.e {rule('NW.e')} > NWell top {nwell_top}")
        need(ties["vdd_top"] - ties["vdd_bottom"] >= tie_min - eps, f"VDD tie narrower ({ties['vdd_top'] - ties['vdd_bottom']:.3f}) than Cnt.a + 2 Cnt.c ({tie_min:.3f})")
        need(ties["vss_top"] - ties["vss_bottom"] >= tie_min - eps, f"VSS tie narrower ({ties['vss_top'] - ties['vss_bottom']:.3f}) than Cnt.a + 2 Cnt.c ({tie_min:.3f})")
        need(ties["vss_top"] + rule("Act.b") <= bands["nmos_bottom"] + eps,
             f"VSS tie {ties['vss_top']} + Act.b {rule('Act.b')} > NMOS band {bands['nmos_bottom']}")
        need(ties["vdd_bottom"] - rule("Act.b") >= bands["pmos_top"] - eps,
             f"VDD tie {ties['vdd_bottom']} - Act.b {rule('Act.b')} < PMOS band {bands['pmos_top']}")
        need(ties["vss_psd_overhang"] >= rule("pSD.c1") - eps,
             f"pSD overhang of the VSS tie {ties['vss_psd_overhang']} < pSD.c1 {rule('pSD.c1')}")
        need(ties["vss_top"] + ties["vss_psd_overhang"] + rule("pSD.d") <= bands["nmos_bottom"] + eps,
             f"VSS tie pSD + pSD.d {rule('pSD.d')} reaches the NMOS band")
        need(ties["vss_top"] + ties["vss_psd_overhang"] + rule("pSD.j") <= bands["nmos_bottom"] + eps,
             f"pSD under VSS + pSD.j {rule('pSD.j')} reaches the NMOS band {bands['nmos_bottom']}")
        need(bands["nmos_bottom"] - rule("Gat.c") - rule("Gat.d") >= ties["vss_top"] - eps,
             f"an NMOS gate's end cap comes within Gat.d {rule('Gat.d')} of the VSS tie")
        need(bands["pmos_top"] + rule("Gat.c") + rule("Gat.d") <= ties["vdd_bottom"] + eps,
             f"a PMOS gate's end cap comes within Gat.d {rule('Gat.d')} of the VDD tie")
        need(ties["vss_bottom"] >= -rail_half - eps and ties["vss_top"] <= rail_half + eps, "VSS tie is not under the VSS rail")
        height_um = t["row"]["height"]
        need(ties["vdd_bottom"] >= height_um - rail_half - eps and ties["vdd_top"] <= height_um + rail_half + eps,
             "VDD tie is not under the VDD rail")
        need(psd["side_overhang"] >= rule("pSD.c1") - eps, "pSD band overhang < pSD.c1")

        tap_width = t["tap"]["min_sites"] * t["row"]["site_width"]
        tie_psd = (tap_width + 2 * psd["side_overhang"]) * (ties["vss_top"] - ties["vss_bottom"] + 2 * ties["vss_psd_overhang"])
        need(tie_psd >= rule("pSD.k") - eps, f"tap pSD area {tie_psd:.4f} < pSD.k {rule('pSD.k')}")
        need(tap_width * (ties["vss_top"] - ties["vss_bottom"]) >= rule("Act.d") - eps, "tap tie area < Act.d")
        need(t["tap"]["max_distance"] <= min(rule("LU.a"), rule("LU.b")) + eps,
             f"tap distance {t['tap']['max_distance']} > LU.a {rule('LU.a')}")
        return out

    def pitch_problem(self, widths):
        """Why the bit pitch is not the widest filter slice in whole sites, or None; widths are nm by cell."""
        pitch = self.data["slices"]["bit_pitch"]
        if isinstance(pitch, bool) or not isinstance(pitch, int) or pitch <= 0:
            return f"template file {self.path}: [slices] bit_pitch must be a whole number of sites, not {pitch!r}"
        sizes = []
        for part in self.data["slices"]["filter"]:
            missing = [name for name in part if name not in widths]
            if missing:
                return (f"template file {self.path}: [slices] filter names {', '.join(missing)}, which is not a "
                        f"drawn row of the cell table")
            nm = sum(widths[name] for name in part)
            sizes.append((-(-nm // self.site), " + ".join(part)))
        widest, names = max(sizes)
        if widest != pitch:
            return (f"template file {self.path}: [slices] bit_pitch = {pitch} sites, but the widest slice of the "
                    f"five-tap filter ({names}) is {widest} sites")
        return None

    def check(self, kit=None):
        found = self.problems(kit)
        if found:
            raise TemplateError(f"template {self.path} breaks the kit's rules:\n  " + "\n  ".join(found))
        return self


_default = None


def default_template():
    global _default
    if _default is None:
        _default = read_template().check()
    return _default
