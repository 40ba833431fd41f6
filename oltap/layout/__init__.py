from pathlib import Path

import gdstk

from .common import Context, LayoutError
from .threshold import draw_threshold
from .ties import draw_fill, draw_tap

GENERATORS = {"threshold": draw_threshold, "tap": draw_tap, "fill": draw_fill}


def draw(cell, ctx=None):
    ctx = ctx or Context()
    if cell.family not in GENERATORS:
        raise LayoutError(f"{cell.name}: no layout generator for family {cell.family}")
    return GENERATORS[cell.family](ctx, cell)


def write_gds(cell, folder, ctx=None):
    ctx = ctx or Context()
    shapes, width = draw(cell, ctx)
    library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    library.add(shapes.cell(cell.name, ctx.kit))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.gds"
    library.write_gds(path, timestamp=__import__("datetime").datetime(2000, 1, 1))
    return path, shapes, width
