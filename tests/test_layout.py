from pathlib import Path

import pytest

from oltap.cells import check_row, read_cells
from oltap.layout import Context, draw, write_gds

GATE = "olt_tg3of5_1"


@pytest.fixture(scope="module")
def ctx():
    return Context()


@pytest.fixture(scope="module")
def gate():
    return read_cells()[GATE]


def inside(rect, x0, y0, x1, y1):
    return x0 <= rect[0] and y0 <= rect[1] and rect[2] <= x1 and rect[3] <= y1


def actives(ctx, shapes):
    """Activ rectangles split by the NWell they lie in."""
    (well,) = shapes.rects["NWell"]
    pmos = [r for r in shapes.rects["Activ"] if inside(r, *well)]
    nmos = [r for r in shapes.rects["Activ"] if r[1] < well[1]]
    return nmos, pmos


def heights(rects):
    return sorted(r[3] - r[1] for r in rects)


def test_active_inside_bands(ctx, gate):
    shapes, width = draw(gate, ctx)
    nmos, pmos = actives(ctx, shapes)
    assert len(nmos) + len(pmos) == len(shapes.rects["Activ"])
    assert len(nmos) == len(pmos) == gate.n + 1
    t = ctx.t
    for rect in nmos:
        assert inside(rect, 0, t("bands", "nmos_bottom"), width, t("bands", "nmos_top")), rect
    for rect in pmos:
        assert inside(rect, 0, t("bands", "pmos_bottom"), width, t("bands", "pmos_top")), rect


def test_pmos_inside_psd_band(ctx, gate):
    shapes, width = draw(gate, ctx)
    nmos, pmos = actives(ctx, shapes)
    band = [r for r in shapes.rects["pSD"] if r[1] == ctx.t("psd", "bottom")]
    assert len(band) == 1
    assert all(inside(rect, *band[0]) for rect in pmos)
    assert not any(rect[3] > band[0][1] for rect in nmos)


@pytest.mark.parametrize("name", ["olt_tg3of5_1", "olt_tap", "olt_fill"])
def test_width_whole_sites(ctx, name, tmp_path):
    cell = read_cells()[name]
    path, shapes, width = write_gds(cell, tmp_path, ctx)
    assert path.is_file() and path.parent == tmp_path
    assert width > 0 and width % ctx.template.site == 0
    assert shapes.rects["prBoundary.boundary"] == [(0, 0, width, ctx.template.height)]
    if cell.family != "threshold":
        assert width == cell.sites * ctx.template.site


def test_rails_from_template(ctx, gate):
    shapes, width = draw(gate, ctx)
    half = ctx.t("rails", "width") // 2
    metal = shapes.rects["Metal1"]
    assert (0, -half, width, half) in metal
    assert (0, ctx.template.height - half, width, ctx.template.height + half) in metal


@pytest.mark.parametrize("key, kind", [("wn", "nmos"), ("wp", "pmos")])
def test_widths_from_cell_table(ctx, gate, key, kind):
    before, _ = draw(gate, ctx)
    changed = check_row(GATE, {**gate.row, key: gate.row[key] + 0.10})
    after, _ = draw(changed, ctx)
    index = 0 if kind == "nmos" else 1
    old, new = actives(ctx, before)[index], actives(ctx, after)[index]
    sense = gate.um_to_nm("sense_" + key)
    assert heights(old) == sorted([gate.um_to_nm(key)] * gate.n + [sense])
    assert heights(new) == sorted([gate.um_to_nm(key) + 100] * gate.n + [sense])
    assert heights(actives(ctx, before)[1 - index]) == heights(actives(ctx, after)[1 - index])


def test_sense_width_from_cell_table(ctx, gate):
    changed = check_row(GATE, {**gate.row, "sense_wn": gate.row["sense_wn"] + 0.05})
    shapes, _ = draw(changed, ctx)
    nmos, pmos = actives(ctx, shapes)
    assert max(heights(nmos)) == gate.um_to_nm("sense_wn") + 50


def test_gate_end_caps(ctx, gate):
    shapes, width = draw(gate, ctx)
    nmos, pmos = actives(ctx, shapes)
    cap = ctx.kit.nm("Gat.c")
    gates = [r for r in shapes.rects["GatPoly"] if r[3] - r[1] > ctx.rules.poly_pad]
    assert len(gates) == gate.n + 1
    assert {min(r[1] for r in nmos) - g[1] for g in gates} == {cap}
    assert {g[3] - max(r[3] for r in pmos) for g in gates} == {cap}


def test_layout_imports_no_schematic():
    import oltap.layout

    folder = Path(oltap.layout.__file__).parent
    for path in folder.glob("*.py"):
        imports = [line for line in path.read_text().splitlines() if line.lstrip().startswith(("import ", "from "))]
        assert not any("schematic" in line for line in imports), path


@pytest.mark.parametrize("name", [name for name, cell in read_cells().items() if cell.family not in ("tap", "fill")])
def test_activ_keeps_the_implant_enclosure_from_the_sides(name):
    # a cell at a row's end has no neighbour whose pSD band continues its own, which ends its side overhang
    # past the side, so a P+ Activ in the NWell must lie pSD.c less that overhang inside
    ctx = Context()
    shapes, width = draw(read_cells()[name], ctx)
    least = ctx.kit.nm("pSD.c") - ctx.t("psd", "side_overhang")
    left = min(x0 for x0, y0, x1, y1 in shapes.rects["Activ"])
    right = width - max(x1 for x0, y0, x1, y1 in shapes.rects["Activ"])
    assert left >= least and right >= least, (left, right)
