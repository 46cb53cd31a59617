import math

import pytest

from ribar import match


def test_lossless_l_match_textbook_case():
    # 100 ohm to 2 kOhm at 900 MHz: Q = sqrt(19), series 436 ohm in all, shunt 459 ohm
    each, shunt = match.design(2000.0, 0.0, q=1e12)
    assert 2 * each * match.OMEGA == pytest.approx(100 * math.sqrt(19), rel=1e-6)
    assert 1 / (match.OMEGA * shunt) == pytest.approx(2000 / math.sqrt(19), rel=1e-6)


def test_rectifier_capacitance_comes_off_the_shunt():
    _, bare = match.design(2000.0, 0.0, q=1e12)
    _, loaded = match.design(2000.0, 100e-15, q=1e12)
    assert bare - loaded == pytest.approx(100e-15)


def test_inductor_loss_raises_the_source():
    lossless, _ = match.design(2000.0, 0.0, q=1e12)
    lossy, _ = match.design(2000.0, 0.0, q=30)
    assert lossy > lossless


def test_impossible_matches_fail():
    with pytest.raises(ValueError):
        match.design(50.0, 0.0)
    with pytest.raises(ValueError):
        match.design(2000.0, 1e-12)
