"""Known answers for the class E solutions: the ideal switch and the measured channel."""

import math

import numpy as np
import pytest

import output_stage


# ideal switch

def test_parallel_circuit_stage_has_the_published_constants():
    # "Class E with parallel circuit - a new challenge for high-efficiency RF and microwave
    # power amplifiers" gives R = 1.365 V^2 / P, omega L = 0.732 R, omega C = 0.685 / R and a
    # peak drain voltage of 3.647 V.
    found = output_stage.ideal_class_e()
    assert found["power"] == pytest.approx(1.365, abs=2e-3)
    assert found["feed"] == pytest.approx(0.732, abs=2e-3)
    assert found["shunt"] == pytest.approx(0.685, abs=2e-3)
    assert found["peak"] == pytest.approx(3.647, abs=2e-3)
    assert found["reactance"] == 0
    # every watt comes from the supply when the switch is ideal
    assert found["dc"] == pytest.approx(found["power"], rel=1e-5)
    assert found["switch_loss"] == pytest.approx(3.136, abs=2e-3)


def test_infinite_feed_gives_the_classic_class_e_stage():
    found = output_stage.ideal_class_e(feed=1e5)
    assert found["power"] == pytest.approx(8 / (math.pi ** 2 + 4), rel=1e-3)
    assert found["shunt"] == pytest.approx(0.1836, abs=5e-4)
    assert found["reactance"] == pytest.approx(1.1525, abs=2e-3)
    assert found["switch_loss"] == pytest.approx(1.365, abs=2e-3)
    assert found["peak"] == pytest.approx(3.562, abs=2e-3)


def test_ideal_stage_rejects_a_feed_that_is_not_positive():
    with pytest.raises(output_stage.StageError):
        output_stage.ideal_class_e(feed=-1.0)


# measured channel

def linear_channel(conductance, depth, mean, swing):
    """i = G (1 + m (vg - mean) / swing) vd on a grid, which bilinear interpolation holds exactly."""
    gates = np.linspace(mean - 1.2 * swing, mean + 1.2 * swing, 9)
    drains = np.linspace(-1.0, 1.5, 11)
    current = conductance * (1 + depth * (gates[:, None] - mean) / swing) * drains[None, :]
    return output_stage.Channel(gates, drains, current)


def test_channel_interpolates_between_grid_points():
    channel = linear_channel(0.05, 0.8, 0.7, 0.4)
    assert channel(0.8, 0.33) == pytest.approx(0.05 * (1 + 0.8 * 0.1 / 0.4) * 0.33)
    assert channel(np.array([0.7, 0.7]), np.array([0.0, 1.0])) == pytest.approx([0.0, 0.05])


def test_channel_conductance_is_the_drain_slope():
    channel = linear_channel(0.05, 0.8, 0.7, 0.4)
    assert channel.conductance(0.7, 0.36) == pytest.approx(0.05)
    assert channel.conductance(0.9, 0.36) == pytest.approx(0.05 * 1.4)


@pytest.mark.parametrize("gates, drains, current", [
    ([0.0, 1.0, 0.5], [0.0, 1.0], np.zeros((3, 2))),
    ([0.0, 1.0], [0.0], np.zeros((2, 1))),
    ([0.0, 1.0], [0.0, 1.0], np.zeros((2, 3))),
    ([0.0, 1.0], [0.0, 1.0], np.array([[0.0, 1.0], [np.nan, 1.0]])),
])
def test_channel_rejects_a_garbled_table(gates, drains, current):
    with pytest.raises(output_stage.StageError):
        output_stage.Channel(gates, drains, current)


def test_periodic_solution_of_a_time_varying_conductance():
    # g = G (1 + m cos theta) with the harmonics above the carrier shorted has the closed form
    # V1 = -G m V0 / (Y + G) and (Vs - V0) / Rf = G (V0 + m Re(V1) / 2).
    conductance, depth, supply, feed = 0.05, 0.8, 0.36, 2.0
    admittance = 0.05 - 0.03j
    channel = linear_channel(conductance, depth, 0.7, 0.4)
    shorted = [admittance] + [1e6] * 5
    found = output_stage.periodic_solution(channel, shorted, supply, feed, 0.7, 0.4)

    ratio = -conductance * depth / (admittance + conductance)
    dc = (supply / feed) / (1 / feed + conductance + conductance * depth / 2 * ratio.real)
    assert found["dc_v"] == pytest.approx(dc, rel=1e-6)
    assert found["harmonics_v"][0] == pytest.approx(ratio * dc, rel=1e-5)
    assert found["supply_a"] == pytest.approx((supply - dc) / feed, rel=1e-6)
    assert abs(found["harmonics_v"][1]) < 1e-6


def test_periodic_solution_rejects_bad_networks_and_a_swing_off_the_table():
    channel = linear_channel(0.05, 0.8, 0.7, 0.4)
    with pytest.raises(output_stage.StageError):
        output_stage.periodic_solution(channel, [0.05, np.nan], 0.36, 2.0, 0.7, 0.4)
    with pytest.raises(output_stage.StageError):
        output_stage.periodic_solution(channel, [0.05, 1e6], 0.36, 0.0, 0.7, 0.4)
    with pytest.raises(output_stage.StageError, match="leaves the switch's table"):
        output_stage.periodic_solution(channel, [0.05, 1e6], 0.36, 2.0, 0.7, 0.6)
