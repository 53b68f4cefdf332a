"""Matching network tests"""

import numpy as np
import pytest

from benchlib import network, timebase


def test_lossless_match_delivers_all_power_at_the_carrier():
    # A 200 ohm match passes v/2 into 50 ohm, so |H| = sqrt(50 / 200)
    lossless = network.matched(q=np.inf)
    h = lossless.transfer(timebase.F_CARRIER)
    print(f"lossless |H(f0)| = {abs(h):.5f}")
    assert abs(h) == pytest.approx(0.5, abs=1e-6)


def test_inductor_loss_at_q_15():
    lossy = network.matched(q=15)
    loss_db = -20 * np.log10(abs(lossy.transfer(timebase.F_CARRIER)) / 0.5)
    print(f"network loss at Q 15: {loss_db:.2f} dB")
    assert 0.5 < loss_db < 2.0
    assert lossy.series_resistance(lossy.l1) == pytest.approx(2 * np.pi * 900e6 * lossy.l1 / 15)


def test_default_values():
    values = network.matched()
    assert values.ca == pytest.approx(1.0e-12)
    assert values.l1 == pytest.approx(31.27e-9, rel=1e-3)
    assert values.cp == pytest.approx(1.531e-12, rel=1e-3)
    assert values.l2 == pytest.approx(7.657e-9, rel=1e-3)


def test_transfer_is_real_in_time():
    values = network.matched()
    f = np.array([0.0, 450e6, -450e6, 1.35e9])
    h = values.transfer(f)
    assert h[0] == 0
    assert h[2] == np.conj(h[1])
    assert abs(h[1]) < abs(values.transfer(timebase.F_CARRIER))
    assert values.transfer(f.reshape(2, 2)).shape == (2, 2)


def test_series_capacitor_alone_matches_a_hand_answer():
    # Shorted inductors and no shunt leave Ca/2 in series with 50 ohm
    values = network.Network(ca=1e-12, l1=1e-15, cp=1e-21, l2=1e-15, q=np.inf)
    f = 1e9
    z_c = 1 / (2j * np.pi * f * 0.5e-12)
    assert values.transfer(f) == pytest.approx(50 / (50 + z_c), rel=1e-6)


@pytest.mark.parametrize("name", ["ca", "l1", "cp", "l2", "q"])
def test_rejects_bad_values(name):
    good = dict(ca=1e-12, l1=30e-9, cp=1.5e-12, l2=7.7e-9, q=15.0)
    with pytest.raises(ValueError, match=name):
        network.Network(**{**good, name: 0.0})
    with pytest.raises(ValueError, match=name):
        network.Network(**{**good, name: np.nan})
