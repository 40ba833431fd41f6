from ..devices import Shapes, tie
from .common import LayoutError, frame, vss_strip


def draw_tap(ctx, cell):
    """An N+ tie under VDD in the NWell and a P+ tie under VSS, each the full cell width."""
    least = ctx.template["tap"]["min_sites"]
    if cell.sites < least:
        raise LayoutError(f"{cell.where}: field sites = {cell.sites} is under the row template's {least} sites of a tap")
    width = cell.sites * ctx.template.site
    shapes = Shapes()
    frame(ctx, shapes, width)
    pitch = ctx.template.site
    implant = vss_strip(ctx, width)
    tie(ctx.rules, shapes, "p", 0, width, ctx.t("ties", "vss_bottom"), ctx.t("ties", "vss_top"), pitch, implant)
    tie(ctx.rules, shapes, "n", 0, width, ctx.t("ties", "vdd_bottom"), ctx.t("ties", "vdd_top"), pitch)
    return shapes, width


def draw_fill(ctx, cell):
    width = cell.sites * ctx.template.site
    shapes = Shapes()
    frame(ctx, shapes, width)
    return shapes, width
