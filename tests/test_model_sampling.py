"""Threshold model sampling tests"""

import math
from dataclasses import fields

import numpy as np
import pytest

from yelgate import model

# draws and tolerances
# At 400,000 draws a sigma is known to about 0.11% and the correlation to about 0.0005,
# so the 1% and 0.004 tolerances sit well outside the draw randomness.
DRAWS = 400_000
SEED = 3
SIGMA_TOLERANCE = 0.01
CORRELATION_TOLERANCE = 0.004

# block figures of the test part
# The sigmas are chosen so that doubling any one of them, dropping the offset correlation
# or drawing VREF afresh for Vlow moves std(Vhigh - Vlow) by at least 9% and the
# correlation by at least 0.028. The noise is far above the real estimate for the same reason.
VALUES = {
    "corner": "tt",
    "vref": 0.400,
    "vref_low": 0.400,
    "taph": 0.25,
    "tapl": 1 / 3,
    "offset_sleep_mv": 0.5,
    "offset_burst_mv": -0.4,
    "delay_ns": 40.0,
    "noise_uv": 1000.0,
    "vref_sigma_mv": 4.0,
    "taph_sigma": 0.002,
    "tapl_sigma": 0.004,
    "offset_sleep_sigma_mv": 3.0,
    "offset_burst_sigma_mv": 1.5,
    "offset_correlation": 0.9,
}


def parameters(**changes):
    """Parameters from VALUES, with vref_low dropped on a model that has a single VREF."""
    values = {**VALUES, **changes}
    if "vref_low" not in {field.name for field in fields(model.Parameters)}:
        values.pop("vref_low")
    return model.Parameters(**values)


def expected(p):
    """First-order sigmas of Vhigh, Vlow and the hysteresis, and the Vhigh-Vlow correlation, in volts."""
    vref = p.vref_sigma_mv * 1e-3
    sleep = p.offset_sleep_sigma_mv * 1e-3
    burst = p.offset_burst_sigma_mv * 1e-3
    noise = p.noise_uv * 1e-6
    high = (vref ** 2 + sleep ** 2 + noise ** 2) / p.taph ** 2 + (model.vhigh(p) * p.taph_sigma) ** 2
    low = (vref ** 2 + burst ** 2) / p.tapl ** 2 + (model.vlow(p) * p.tapl_sigma) ** 2
    shared = (vref ** 2 + p.offset_correlation * sleep * burst) / (p.taph * p.tapl)
    return (math.sqrt(high), math.sqrt(low), math.sqrt(high + low - 2 * shared),
            shared / math.sqrt(high * low))


@pytest.fixture(scope="module")
def drawn():
    p = parameters()
    vhigh, vlow = model.sample(p, DRAWS, SEED)
    return p, np.asarray(vhigh), np.asarray(vlow)


def test_hysteresis_sigma_follows_the_shared_vref_and_the_offset_correlation(drawn):
    p, vhigh, vlow = drawn
    _, _, hysteresis, _ = expected(p)
    found = float(np.std(vhigh - vlow))
    print(f"sampling: std(Vhigh - Vlow) {found * 1e3:.3f} mV, first order {hysteresis * 1e3:.3f} mV")
    assert found == pytest.approx(hysteresis, rel=SIGMA_TOLERANCE)


def test_vhigh_and_vlow_correlate_as_the_shared_vref_and_offsets_give(drawn):
    p, vhigh, vlow = drawn
    _, _, _, correlation = expected(p)
    found = float(np.corrcoef(vhigh, vlow)[0, 1])
    print(f"sampling: corr(Vhigh, Vlow) {found:.4f}, first order {correlation:.4f}")
    assert found == pytest.approx(correlation, abs=CORRELATION_TOLERANCE)


def test_each_threshold_has_its_first_order_sigma(drawn):
    p, vhigh, vlow = drawn
    high, low, _, _ = expected(p)
    print(f"sampling: std(Vhigh) {np.std(vhigh) * 1e3:.3f} mV against {high * 1e3:.3f}, "
          f"std(Vlow) {np.std(vlow) * 1e3:.3f} mV against {low * 1e3:.3f}")
    assert float(np.std(vhigh)) == pytest.approx(high, rel=SIGMA_TOLERANCE)
    assert float(np.std(vlow)) == pytest.approx(low, rel=SIGMA_TOLERANCE)


def test_centres_are_the_thresholds_of_the_nominal_part(drawn):
    p, vhigh, vlow = drawn
    print(f"sampling: mean Vhigh {np.mean(vhigh):.5f} V, mean Vlow {np.mean(vlow):.5f} V")
    assert float(np.mean(vhigh)) == pytest.approx(model.vhigh(p), abs=0.2e-3)
    assert float(np.mean(vlow)) == pytest.approx(model.vlow(p), abs=0.2e-3)
