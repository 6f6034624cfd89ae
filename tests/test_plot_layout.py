import sys
from pathlib import Path

import gdstk
import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from layout import plot  # noqa: E402


def write_block(folder, unit=1e-6):
    scale = 1e-6 / unit
    library = gdstk.Library(unit=unit)
    cell = library.new_cell("block")
    cell.add(gdstk.rectangle((0, 0), (6 * scale, 4 * scale), layer=8))
    cell.add(gdstk.rectangle((4 * scale, 1 * scale), (10 * scale, 3 * scale), layer=10))
    cell.add(gdstk.Label("out", (50 * scale, 50 * scale), layer=8))
    path = folder / "block.gds"
    library.write_gds(path)
    return path


@pytest.mark.parametrize("unit", [1e-6, 1e-9])
def test_block_extent(tmp_path, unit):
    box, width, height, area = plot.measure(write_block(tmp_path, unit))
    assert np.allclose(box, ((0, 0), (10, 4)))
    assert (width, height, area) == pytest.approx((10, 4, 40))


def test_block_drawn(tmp_path):
    png = tmp_path / "block.png"
    plot.main([str(write_block(tmp_path)), str(png), "--title", "two rectangles"])
    assert png.stat().st_size > 0


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SystemExit) as failure:
        plot.main([str(tmp_path / "block.gds"), str(tmp_path / "block.png")])
    assert failure.value.code not in (0, None)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "block.gds"
    path.write_bytes(np.random.default_rng(3).bytes(2000))
    with pytest.raises(SystemExit) as failure:
        plot.main([str(path), str(tmp_path / "block.png")])
    assert failure.value.code not in (0, None)
    assert not (tmp_path / "block.png").exists()
