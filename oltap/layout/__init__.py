import datetime
from pathlib import Path

import gdstk

from ..devices import DeviceError
from .common import Context, LayoutError
from .delay import draw_delay
from .flipflop import draw_flipflop
from .threshold import draw_threshold
from .ties import draw_fill, draw_tap

GENERATORS = {"threshold": draw_threshold, "flipflop": draw_flipflop, "delay": draw_delay, "tap": draw_tap, "fill": draw_fill}


def draw(cell, ctx=None):
    ctx = ctx or Context()
    if cell.family not in GENERATORS:
        raise LayoutError(f"{cell.where}: field family {cell.family} has no layout generator")
    try:
        return GENERATORS[cell.family](ctx, cell)
    except DeviceError as error:
        raise LayoutError(f"{cell.where}: {error}") from error


def write_gds(cell, folder, ctx=None):
    ctx = ctx or Context()
    shapes, width = draw(cell, ctx)
    library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    library.add(shapes.cell(cell.name, ctx.kit))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.gds"
    library.write_gds(path, timestamp=datetime.datetime(2000, 1, 1))
    return path, shapes, width
