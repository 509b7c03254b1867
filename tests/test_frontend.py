# ==============================================================================
# test_frontend.py     flip of the sampler decisions
# ==============================================================================

import numpy as np
import pytest

from luzrc.frontend import flip
from luzrc.ngspice import SpiceError

DELAYS = np.arange(10) * 20e-12 + 150e-9


def test_known_flip():
    decided = DELAYS >= DELAYS[6]
    assert flip(DELAYS, decided) == pytest.approx(150e-9 + 110e-12, abs=1e-15)


def test_flip_moves_with_the_decisions():
    early = flip(DELAYS, DELAYS >= DELAYS[2])
    late = flip(DELAYS, DELAYS >= DELAYS[8])
    assert late - early == pytest.approx(120e-12, abs=1e-15)


def test_order_of_samples_does_not_matter():
    decided = DELAYS >= DELAYS[4]
    order = np.array([7, 2, 9, 0, 5, 3, 8, 1, 6, 4])
    assert flip(DELAYS[order], decided[order]) == flip(DELAYS, decided)
    assert flip(DELAYS[::-1], decided[::-1]) == flip(DELAYS, decided)


def test_one_swapped_pair_at_the_flip_is_accepted():
    decided = np.array([0, 0, 0, 0, 1, 0, 1, 1, 1, 1], dtype=bool)
    assert 150e-9 + 70e-12 <= flip(DELAYS, decided) <= 150e-9 + 110e-12
    with pytest.raises(SpiceError):
        flip(DELAYS, decided, tolerance=0)


@pytest.mark.parametrize("decided", [
    np.arange(10) < 5,                      # inverted
    np.arange(10) % 2 == 1,                 # alternating
    np.zeros(10, dtype=bool),               # stuck at 0
    np.ones(10, dtype=bool),                # stuck at 1
    np.array([0, 0, 1, 0, 0, 0, 1, 1, 1, 1], dtype=bool),   # stray far from the flip
    np.array([0, 1, 0, 1, 0, 1, 1, 1, 1, 1], dtype=bool),   # several strays
])
def test_implausible_decisions_fail(decided):
    with pytest.raises(SpiceError):
        flip(DELAYS, decided)


def test_random_decisions_fail():
    rng = np.random.default_rng(7)
    failures = 0
    for _ in range(50):
        decided = rng.random(10) < 0.5
        try:
            flip(DELAYS, decided)
        except SpiceError:
            failures += 1
    assert failures >= 45


@pytest.mark.parametrize("delays, decided", [
    ([], []),
    (DELAYS, []),
    (DELAYS[:5], np.arange(4) > 1),
    (DELAYS[:1], [1]),
    (np.where(np.arange(10) == 3, np.nan, DELAYS), np.arange(10) > 4),
    (DELAYS, [0, 0, 0, 0, 0, 2, 1, 1, 1, 1]),
    (DELAYS, ["no"] * 10),
    (np.r_[DELAYS[:9], DELAYS[8]], np.arange(10) > 4),
])
def test_missing_or_garbled_input_fails(delays, decided):
    with pytest.raises(SpiceError):
        flip(delays, decided)
