import numpy as np
import pytest

from cornersigma import kcl
from cornersigma.nldm import LookupError_, lookup

SLEWS = np.array([0.01, 0.05, 0.2, 1.5])
LOADS = np.array([0.0005, 0.004, 0.03, 1.0])


def bilinear(x, y):
    return 0.02 + 0.7 * x + 3.1 * y + 5.3 * x * y


def test_nldm_lookup_off_grid():
    values = bilinear(SLEWS[:, None], LOADS[None, :])
    assert len({values[0, 0], values[0, -1], values[-1, 0], values[-1, -1]}) == 4
    for x, y in [(0.03, 0.002), (0.7, 0.5), (0.1, 0.9), (1.2, 0.001), (0.2, 0.03)]:
        assert lookup(SLEWS, LOADS, values, x, y) == pytest.approx(bilinear(x, y), rel=1e-12)


def test_nldm_lookup_axes_not_swapped():
    values = bilinear(SLEWS[:, None], LOADS[None, :])
    swapped = lookup(LOADS, SLEWS, values.T, 0.5, 0.7)
    assert lookup(SLEWS, LOADS, values, 0.7, 0.5) == pytest.approx(swapped)
    assert lookup(SLEWS, LOADS, values, 0.7, 0.5) != pytest.approx(lookup(SLEWS, LOADS, values, 0.5, 0.7))


def test_nldm_lookup_refuses_outside_and_bad_shape():
    values = bilinear(SLEWS[:, None], LOADS[None, :])
    with pytest.raises(LookupError_, match="outside"):
        lookup(SLEWS, LOADS, values, 1.6, 0.01)
    with pytest.raises(LookupError_, match="outside"):
        lookup(SLEWS, LOADS, values, 0.1, 0.0001)
    with pytest.raises(LookupError_, match="shape"):
        lookup(SLEWS, LOADS, values[:, :-1], 0.1, 0.01)


def cubic(vi, vo):
    return 1e-3 * (0.3 + 0.2 * vi - 0.5 * vo + 0.11 * vi ** 3 - 0.07 * vo ** 3 + 0.05 * vi ** 2 * vo)


def test_csm_tables_bicubic_off_grid():
    vi = np.concatenate([[-1.35, -0.9], np.linspace(0, 1.8, 13), [2.4, 3.15]])
    vo = np.concatenate([[-0.45], np.linspace(0, 1.8, 9), [2.25]])
    table = cubic(vi[:, None], vo[None, :])
    model = kcl.CsmModel(vi, vo, table, 2 * table, 3 * table)
    points = [(0.07, 0.33), (1.71, 1.9), (2.9, 2.1), (-1.2, -0.3), (0.95, 1.79)]
    for x, y in points:
        assert model.current.ev(x, y) == pytest.approx(cubic(x, y), rel=1e-9, abs=1e-15)
        assert model.cocm.ev(x, y) == pytest.approx(2 * cubic(x, y), rel=1e-9, abs=1e-15)
        assert model.cm.ev(x, y) == pytest.approx(3 * cubic(x, y), rel=1e-9, abs=1e-15)
    slope = model.current.ev(0.4, 0.6, dy=1)
    assert slope == pytest.approx(1e-3 * (-0.21 * 0.36 - 0.5 + 0.05 * 0.16), rel=1e-8)


def test_csm_inside_bounds():
    vi = np.linspace(-1, 2, 7)
    vo = np.linspace(-0.5, 2.3, 8)
    table = cubic(vi[:, None], vo[None, :])
    model = kcl.CsmModel(vi, vo, table, table, table)
    assert list(model.inside(np.array([0.0, 2.1, 0.0]), np.array([0.0, 0.0, 2.4]))) == [True, False, False]
