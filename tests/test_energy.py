import numpy as np
import pytest

from latrel.energy import picojoules_per_bit, supply_energy

TIME = np.linspace(0.0, 200e-9, 401)


def test_constant_draw():
    energy = supply_energy(TIME, np.full(TIME.size, -10e-3), 1.8, 50e-9, 150e-9)
    assert energy == pytest.approx(1.8e-9)
    assert picojoules_per_bit(energy, 250) == pytest.approx(7.2)


def test_double_current_doubles_energy():
    single = supply_energy(TIME, np.full(TIME.size, -10e-3), 1.8, 0.0, 100e-9)
    double = supply_energy(TIME, np.full(TIME.size, -20e-3), 1.8, 0.0, 100e-9)
    assert double == pytest.approx(2 * single)


def test_ramp_with_window_between_samples():
    current = -TIME * 1e5              # 0 to -20 mA
    voltage = np.full(TIME.size, 1.5)
    start, stop = 10.3e-9, 90.7e-9
    exact = 1.5 * 1e5 * (stop**2 - start**2) / 2
    assert supply_energy(TIME, current, voltage, start, stop) == pytest.approx(exact, rel=1e-9)


def test_absorbing_supply_raises():
    with pytest.raises(ValueError, match="sign"):
        supply_energy(TIME, np.full(TIME.size, 10e-3), 1.8, 0.0, 100e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 100e-9), (0.0, 201e-9), (50e-9, 50e-9), (60e-9, 50e-9),
                                         (np.nan, 1e-9)])
def test_bad_window_is_refused(start, stop):
    with pytest.raises(ValueError):
        supply_energy(TIME, np.full(TIME.size, -10e-3), 1.8, start, stop)


@pytest.mark.parametrize("current, voltage", [
    (np.full(10, -1e-3), 1.8),
    (np.full(TIME.size, -1e-3), np.full(10, 1.8)),
    (np.where(TIME > 1e-7, np.nan, -1e-3), 1.8),
    (None, 1.8),
    (np.full(TIME.size, -1e-3), "1.8 V"),
])
def test_bad_waveforms_are_refused(current, voltage):
    with pytest.raises(ValueError):
        supply_energy(TIME, current, voltage, 0.0, 100e-9)


@pytest.mark.parametrize("energy, bits", [(1e-9, 0), (1e-9, -5), (1e-9, 2.5), (0.0, 10), (np.nan, 10)])
def test_bad_per_bit_input_is_refused(energy, bits):
    with pytest.raises(ValueError):
        picojoules_per_bit(energy, bits)
