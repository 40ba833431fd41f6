from ..devices import Rules, Shapes
from ..template import default_template


class LayoutError(Exception):
    pass


class Context:
    def __init__(self, kit=None, template=None):
        self.template = template or default_template()
        self.rules = Rules(kit)
        self.kit = self.rules.kit

    def t(self, table, key):
        return self.template.nm(table, key)


def device_edges(ctx):
    """The NMOS row's bottom and the PMOS row's top edge: inside the template's device bands, and far enough
    from the rails that a contact's Metal1 keeps M1.b from them."""
    r, t = ctx.rules, ctx.t
    rail_half = t("rails", "width") // 2
    reach = r.m1_space + r.m1_endcap_contact - r.active_over_contact
    return max(t("bands", "nmos_bottom"), rail_half + reach), min(t("bands", "pmos_top"), ctx.template.height - rail_half - reach)


class Drawing:
    """Shapes of one cell, with the Metal1 and poly helpers that the layout generators share."""

    def __init__(self, ctx):
        self.ctx = ctx
        self.r = ctx.rules
        self.shapes = Shapes()

    def metal(self, x0, y0, x1, y1, pin=False):
        self.shapes.add("Metal1", x0, y0, x1, y1)
        if pin:
            self.shapes.add("Metal1.pin", x0, y0, x1, y1)

    def vline(self, x, y0, y1, pin=False):
        half = self.r.m1_width // 2
        self.metal(x - half, min(y0, y1), x + half, max(y0, y1), pin)

    def poly_column(self, x, y0, y1):
        half = self.r.gate_length // 2
        self.shapes.add("GatPoly", x - half, min(y0, y1), x + half, max(y0, y1))


def check_widths(ctx, cell):
    """Every width field of a row (a key ending in _wn or _wp) against Act.a, the contacted width and the grid."""
    r = ctx.rules
    for key, value in cell.row.items():
        if not key.endswith(("_wn", "_wp")):
            continue
        width = value * 1000
        given = f"field {key} = {value:g} um"
        if width < r.active_width:
            raise LayoutError(f"{cell.where}: {given} is under Act.a {r.active_width / 1000:g} um")
        if width < r.contacted_width:
            raise LayoutError(f"{cell.where}: {given} is under the contacted width Cnt.a + 2 Cnt.c "
                              f"{r.contacted_width / 1000:g} um")
        if abs(width - round(width / r.grid) * r.grid) > 1e-6:
            raise LayoutError(f"{cell.where}: {given} is off the {r.grid} nm grid")


def frame(ctx, shapes, width, wells=True):
    """Rails, pin shapes and labels of the supplies, the wells, the implant band and the boundary."""
    height = ctx.template.height
    half = ctx.t("rails", "width") // 2
    for net, y in (("VSS", 0), ("VDD", height)):
        shapes.add("Metal1", 0, y - half, width, y + half)
        shapes.add("Metal1.pin", 0, y - half, width, y + half)
        shapes.label("Metal1.text", net, width // 2, y)
    if wells:
        side = ctx.t("nwell", "side_overhang")
        shapes.add("NWell", -side, ctx.t("nwell", "bottom"), width + side, height + ctx.t("nwell", "top_overhang"))
        side = ctx.t("psd", "side_overhang")
        shapes.add("pSD", -side, ctx.t("psd", "bottom"), width + side, ctx.t("psd", "top"))
        shapes.add("pSD", *vss_strip(ctx, width))
    shapes.add("prBoundary.boundary", 0, 0, width, height)


def tracks(ctx, x0, x1):
    """Pin-track x positions between x0 and x1."""
    pitch = ctx.template.nm("tracks", ctx.template["pins"]["track_layer"])
    offset = ctx.t("pins", "track_offset")
    first = -(-(x0 - offset) // pitch)
    return [offset + k * pitch for k in range(first, (x1 - offset) // pitch + 1)]


def via_window(ctx):
    """Half the Metal1 width that a Via1 on a track needs, with the side enclosure."""
    r = ctx.rules
    return r.via1 // 2 + r.m1_over_via1


def round_up(value, step):
    return -(-value // step) * step


def vss_strip(ctx, width):
    """The pSD strip under VSS that every cell carries, over the tap's P+ tie and merging with neighbours'."""
    side = ctx.t("psd", "side_overhang")
    overhang = ctx.t("ties", "vss_psd_overhang")
    return (-side, ctx.t("ties", "vss_bottom") - overhang, width + side, ctx.t("ties", "vss_top") + overhang)
