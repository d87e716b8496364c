import numpy as np
import pytest


@pytest.fixture
def jittered_time():
    """Build a time grid whose steps vary at random by ±50 % around step."""

    def build(stop, step, seed=7):
        rng = np.random.default_rng(seed)
        count = int(stop / step * 1.6) + 10
        time = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.5, 1.5, count))))
        return time[time <= stop]

    return build
