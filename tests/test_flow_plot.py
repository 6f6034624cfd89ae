import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import plot_routed  # noqa: E402


def write_block(folder, cells=True):
    library = gdstk.Library(unit=1e-6)
    register = library.new_cell("sg13g2_dfrbpq_1")
    register.add(gdstk.rectangle((0, 0), (10, 3.78), layer=8))
    gate = library.new_cell("sg13g2_nand2_1")
    gate.add(gdstk.rectangle((0, 0), (1.92, 3.78), layer=8))
    via = library.new_cell("VIA_Via1_YY")
    via.add(gdstk.rectangle((-0.1, -0.1), (0.1, 0.1), layer=19))
    top = library.new_cell("block")
    if cells:
        top.add(gdstk.Reference(register, (5, 5)))
        top.add(gdstk.Reference(gate, (20, 5), rotation=3.141592653589793, x_reflection=True))
    top.add(gdstk.Reference(via, (12, 6)))
    top.add(gdstk.FlexPath([(0, 6), (30, 6)], 0.2, layer=10))
    top.add(gdstk.rectangle((0, 0), (40, 20), layer=189, datatype=4))
    path = folder / "block.gds"
    library.write_gds(path)
    return path


def test_cells_by_class(tmp_path):
    cell = plot_routed.plot.read_top(write_block(tmp_path))
    boxes = plot_routed.placed_cells(cell)
    assert len(boxes["registers"]) == 1 and len(boxes["logic"]) == 1
    assert sum(len(value) for value in boxes.values()) == 2
    (x0, y0), _, (x1, y1), _ = boxes["logic"][0]
    assert (min(x0, x1), max(x0, x1)) == pytest.approx((18.08, 20.0))
    assert (min(y0, y1), max(y0, y1)) == pytest.approx((5.0, 8.78))


def test_block_drawn(tmp_path):
    png = tmp_path / "block.png"
    width, height = plot_routed.draw(write_block(tmp_path), png, title="two cells")
    assert (width, height) == pytest.approx((40, 20))
    assert 0 < png.stat().st_size < 300_000


def test_block_without_cells_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_routed.main([str(write_block(tmp_path, cells=False)), str(tmp_path / "block.png")])
    assert not (tmp_path / "block.png").exists()


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_routed.main([str(tmp_path / "block.gds"), str(tmp_path / "block.png")])
