import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import nodeset  # noqa: E402


def evaluate(expression, dv, dd):
    return eval(expression, {}, {"nodeset_dv": dv, "nodeset_dd": dd})


def test_the_surface_passes_through_every_grid_point():
    supplies, vddds = (-0.3, 0.0, 0.3), (-0.12, 0.0, 0.12)
    grid = [[1.1 + 0.4 * dv - 2.0 * dd + 0.7 * dv * dd + 0.2 * dv * dv - 3.0 * dd * dd * dv for dv in supplies]
            for dd in vddds]
    text = nodeset.surface(grid, 0.3, 0.12)
    for row, dd in zip(grid, vddds):
        for value, dv in zip(row, supplies):
            assert evaluate(text, dv, dd) == pytest.approx(value, abs=1e-5)


def test_the_surface_is_not_symmetric_in_its_two_steps():
    grid = [[0.0, 0.0, 0.0], [0.0, 1.0, 2.0], [0.0, 0.0, 0.0]]
    text = nodeset.surface(grid, 0.3, 0.12)
    assert evaluate(text, 0.3, 0.0) == pytest.approx(2.0, abs=1e-5)
    assert evaluate(text, 0.0, 0.12) == pytest.approx(0.0, abs=1e-5)
