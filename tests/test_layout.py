import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def layout():
    spec = importlib.util.spec_from_file_location("selector_main_layout", ROOT / "layout" / "selector_main.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("total, count", [(103.1, 8), (51.4, 4), (19.4, 2), (9.57, 2)])
def test_strips_add_up_to_the_resistor(layout, total, count):
    lengths = layout.segments(total, count)
    assert len(lengths) == count
    assert sum(lengths) == pytest.approx(total, abs=1e-9)
    assert max(lengths) - min(lengths) < 0.05


def test_every_device_variant_has_its_own_cell_name(layout):
    names = [layout.variant_name(pcell, params) for pcell, params in layout.variants()]
    assert len(names) == len(set(names))
    assert layout.variant_name("rppd", {"w": "0.5u", "l": "12.89u"}) == "rppd_w0p5_l12p89"


def test_mirrored_side_puts_a_device_on_the_far_side_of_its_edge(layout):
    right, left = layout.Side(10.0, 1), layout.Side(-10.0, -1)
    assert right.left(2.0, 3.0) == 12.0
    assert left.left(2.0, 3.0) == -15.0
    assert left.x(2.0) == -12.0
