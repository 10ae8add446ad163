"""Feedback network equation tests"""

import math

import pytest

from pirto import rfb


def test_unit_resistance_by_hand():
    # 2000 Ohm/sq x 9.9408 um / 5.674 um, plus two heads of 188.2 / 7.084 Ohm
    hand = 2000 * 9.9408 / 5.674 + 2 * 188.2 / 7.084
    value = rfb.unit_resistance_ohm(10.0, 5.73)
    print(f"unit of 10 um: {value:.1f} Ohm, hand {hand:.1f} Ohm")
    assert value == pytest.approx(hand, rel=1e-6)


def test_gain_spread_by_hand():
    # 4.64 % um / sqrt(57.3 um^2) = 0.613 % of the body, the heads add little
    sigma = rfb.gain_sigma_fraction(10.0, 5.73, 100)
    print(f"gain sigma {100 * sigma:.3f} %, {rfb.gain_sigma_db(10.0, 5.73, 100):.4f} dB")
    assert sigma == pytest.approx(0.00608, rel=0.01)
    assert 3 * rfb.gain_sigma_db(10.0, 5.73, 100) < 0.2


def test_longer_unit_spreads_less():
    short = rfb.gain_sigma_fraction(6.0, 5.73, 100)
    long = rfb.gain_sigma_fraction(12.0, 5.73, 100)
    assert long < short
    assert short / long == pytest.approx(math.sqrt(2.0), rel=0.05)


def test_r1_noise_by_hand():
    # sqrt(2 x 4 x 1.38e-23 x 300.15 x 3557) = 10.86 nV/rtHz
    assert rfb.r1_noise_v_rthz(10.0, 5.73) == pytest.approx(10.86e-9, rel=0.005)
