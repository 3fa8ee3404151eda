# Discharge reading tests

import numpy as np
import pytest

from balpix import MeasurementError
from balpix.pixel import read_discharge

DARK_V = np.linspace(0.2, 3.2, 31)


def test_discharge_of_a_known_node():
    # 64 fF discharged by 30 nA plus a flat 0.1 nA of dark current
    t = np.linspace(0, 40e-6, 40001)
    pd = np.maximum(2.4 - 30.1e-9 / 64e-15 * t, 0.3)
    v_pd0, tripped, dark, c_d = read_discharge(t, pd, 1e-6, 0.8, 30e-9, DARK_V,
                                               np.full_like(DARK_V, 0.1e-9))
    print(f"known node: C_D {c_d * 1e15:.3f} fF, crossing {tripped * 1e6:.4f} us")
    assert v_pd0 == pytest.approx(2.4 - 30.1e-9 / 64e-15 * 1e-6, abs=1e-9)
    assert tripped == pytest.approx(1.6 * 64e-15 / 30.1e-9, rel=1e-6)
    assert dark == pytest.approx(0.1e-9, rel=1e-9)
    assert c_d == pytest.approx(64e-15, rel=1e-6)


def test_discharge_without_a_crossing_fails():
    t = np.linspace(0, 10e-6, 1001)
    pd = 2.4 - 1e4 * t
    with pytest.raises(MeasurementError):
        read_discharge(t, pd, 1e-6, 0.8, 30e-9, DARK_V, np.zeros_like(DARK_V))
