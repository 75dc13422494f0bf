import numpy as np
import pytest

from hebe.measure import MeasurementError
from hebe.pump import charge_delay

PERIOD = 10e-9
OFFSETS = [0e-12] * 6 + [-150e-12] * 3 + [-100e-12] * 3 + [-50e-12] * 3 + [0e-12] * 3 + [100e-12] * 3 + [150e-12] * 3
GAIN = 26e-6


def pump_run(delay, lag=0.0, sign=1.0):
    """Pump current for OFFSETS: each pulse's charge arrives delay after the pulse, through a first-order lag."""
    step = 2e-12
    time = np.arange(0.0, (len(OFFSETS) + 1) * PERIOD, step)
    pulses = np.zeros(time.shape)
    ref = PERIOD * (1 + np.arange(len(OFFSETS)))
    div = ref + np.array(OFFSETS)
    for edge, offset in zip(ref, OFFSETS):
        start, stop = edge + min(offset, 0.0) + delay, edge + max(offset, 0.0) + delay
        pulses += np.sign(offset) * GAIN * ((time >= start) & (time < stop))
    if lag:
        decay = np.exp(-step / lag)
        lagged = np.zeros(time.shape)
        for k in range(1, time.size):
            lagged[k] = decay * lagged[k - 1] + (1 - decay) * pulses[k - 1]
        pulses = lagged
    return time, 3e-9 + sign * pulses, ref, div


@pytest.mark.parametrize("delay", [0.0, 2e-9, 4.4e-9])
def test_charge_delay_of_a_pure_delay(delay):
    assert charge_delay(*pump_run(delay)) == pytest.approx(delay, abs=5e-12)


def test_charge_delay_doubles_and_ignores_the_sign_of_the_current():
    single = charge_delay(*pump_run(2e-9))
    assert charge_delay(*pump_run(4e-9)) == pytest.approx(2 * single, rel=1e-3)
    assert charge_delay(*pump_run(2e-9, sign=-1.0)) == pytest.approx(single, rel=1e-6)


def test_charge_delay_of_a_first_order_lag_is_its_time_constant():
    assert charge_delay(*pump_run(0.0, lag=1.5e-9)) == pytest.approx(1.5e-9, rel=0.03)


def test_charge_delay_refuses_garbled_input():
    time, current, ref, div = pump_run(2e-9)
    with pytest.raises(MeasurementError):
        charge_delay(time, current[:-1], ref, div)
    with pytest.raises(MeasurementError):
        charge_delay(time, np.where(time > 50e-9, np.nan, current), ref, div)
    with pytest.raises(MeasurementError, match="offset steps"):
        charge_delay(time, current, ref, ref)
    with pytest.raises(MeasurementError):
        charge_delay(time, current, ref[:2], div[:2])
