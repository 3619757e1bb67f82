import math

import numpy as np
import pytest

from jelra.measure.spur import current_moment, fundamental, moment_crossing, vctrl_moment

FREF = 160e6
PERIOD = 1 / FREF
OMEGA = 2 * np.pi * FREF
FIRST_EDGE = 1.3e-9
T_INV = 40e-12
T_PFD = 300e-12
IUP = 100e-6
EDGE = 2e-12
CYCLES = 12


def femto(moment):
    """A moment in fC ps, so that pytest.approx's absolute floor of 1e-12 stays far below it."""
    return moment * 1e27


def trapezoid(tau, start, stop, edge=EDGE):
    return np.minimum(np.clip((tau - start) / edge + 0.5, 0, 1), np.clip((stop - tau) / edge + 0.5, 0, 1))


def pulse_pair(lag, t_inv=T_INV, cycles=CYCLES, first_edge=FIRST_EDGE):
    """Pump current of the ratioed pump with zero net charge: UP from t_inv to t_inv + lag + t_PFD and DN from lag
    to lag + t_PFD after each reference edge, with 2 ps linear edges. Returns time, current, the reference edges and
    Q0 = Idn t_PFD."""
    idn = IUP * (lag + T_PFD) / T_PFD
    corners = np.array([t_inv, t_inv + lag + T_PFD, lag, lag + T_PFD])
    edges = first_edge + PERIOD * np.arange(cycles)
    knots = (edges[:, None, None] + corners[None, :, None] + np.array([-EDGE / 2, EDGE / 2])).ravel()
    time = np.union1d(np.arange(0, cycles * PERIOD + first_edge, 20e-12), knots)
    tau = (time - first_edge + PERIOD / 2) % PERIOD - PERIOD / 2
    current = (IUP * trapezoid(tau, corners[0], corners[1]) - idn * trapezoid(tau, corners[2], corners[3]))
    return time, current, edges, idn * T_PFD


def sine_moment(lag, t_inv=T_INV):
    """(1/w) times the integral of i sin(w tau) over a cycle for the rectangular pulse pair."""
    idn = IUP * (lag + T_PFD) / T_PFD

    def block(current, start, stop):
        return current * (math.cos(OMEGA * start) - math.cos(OMEGA * stop)) / OMEGA ** 2

    return block(IUP, t_inv, t_inv + lag + T_PFD) - block(idn, lag, lag + T_PFD)


# moment from the current

@pytest.mark.parametrize("lag, sign", [(20e-12, 1), (140e-12, -1)])
def test_pulse_pair_gives_its_moment_and_sign(lag, sign):
    time, current, edges, q0 = pulse_pair(lag)
    moment = femto(current_moment(time, current, FREF, edges[-8:], 8))
    assert np.sign(moment) == sign
    assert moment == pytest.approx(femto(sine_moment(lag)), rel=2e-3)
    # within (w tau)^2 / 6 of the first moment Q0 (t_inv - lag / 2)
    assert moment == pytest.approx(femto(q0 * (T_INV - lag / 2)), rel=0.03)


def test_first_moment_of_a_hand_computed_pair():
    # Idn = 100 uA * 320 / 300, Q0 = 32 fC, Q0 (40 - 10) ps = 960 fC ps
    time, current, edges, q0 = pulse_pair(20e-12)
    assert q0 * 1e15 == pytest.approx(32)
    assert femto(current_moment(time, current, FREF, edges, 8)) == pytest.approx(960, rel=0.03)


def test_balanced_pair_has_almost_no_moment():
    # the third-order term of the fundamental leaves -20 fC ps, about a ninth of a trim step
    time, current, edges, q0 = pulse_pair(2 * T_INV)
    assert abs(current_moment(time, current, FREF, edges, 8)) < 0.02 * q0 * T_INV


def test_moment_falls_as_the_lag_grows():
    found = []
    for lag in (0.0, 40e-12, 120e-12):
        time, current, edges, _ = pulse_pair(lag)
        found.append(current_moment(time, current, FREF, edges, 8))
    assert found[0] > found[1] > 0 > found[2]


def test_moment_is_taken_about_the_reference_edges():
    # the same current read against edges a reference period later gives the same moment; edges 100 ps early do not
    time, current, edges, q0 = pulse_pair(20e-12)
    moment = femto(current_moment(time, current, FREF, edges, 8))
    assert femto(current_moment(time, current, FREF, edges + PERIOD, 8)) == pytest.approx(moment, rel=1e-9)
    assert femto(current_moment(time, current, FREF, edges - 100e-12, 8)) != pytest.approx(moment, rel=0.01)


def test_constant_current_adds_no_moment():
    time, current, edges, _ = pulse_pair(20e-12)
    moment = femto(current_moment(time, current, FREF, edges, 8))
    assert femto(current_moment(time, current + 50e-9, FREF, edges, 8)) == pytest.approx(moment, rel=1e-4)


def test_only_the_last_cycles_count():
    time, current, edges, _ = pulse_pair(20e-12)
    moment = femto(current_moment(time, current, FREF, edges, 8))
    early = time < FIRST_EDGE + 3 * PERIOD
    disturbed = np.where(early, 3 * current, current)
    assert femto(current_moment(time, disturbed, FREF, edges, 8)) == pytest.approx(moment, rel=1e-6)
    assert femto(current_moment(time, disturbed, FREF, edges, 12)) != pytest.approx(moment, rel=0.05)


# moment from vctrl

def integrated(time, current, capacitance, start=0.93):
    steps = 0.5 * (current[1:] + current[:-1]) * np.diff(time)
    return start + np.concatenate(([0.0], np.cumsum(steps))) / capacitance


@pytest.mark.parametrize("lag", [20e-12, 140e-12])
def test_pulse_pair_into_a_capacitor(lag):
    time, current, edges, _ = pulse_pair(lag)
    capacitance = 2.4e-12
    vctrl = integrated(time, current, capacitance)
    expected = femto(current_moment(time, current, FREF, edges, 8))
    seen = femto(vctrl_moment(time, vctrl, FREF, edges, 8, 1j * OMEGA * capacitance))
    assert seen == pytest.approx(expected, rel=2e-3)
    halved = femto(vctrl_moment(time, vctrl, FREF, edges, 8, 0.5j * OMEGA * capacitance))
    assert halved == pytest.approx(expected / 2, rel=2e-3)


def test_known_fundamental_through_a_lossy_node():
    # the filter's R1 branch in parallel with 2.4 pF: the in-phase part of the current must not leak into the moment
    admittance = 5.26e-5 + 1j * OMEGA * 2.4e-12
    moment = -700e-27
    current = 0.4e-6 - 1j * OMEGA * FREF * moment
    phasor = current / admittance
    time = np.arange(0, 14 * PERIOD, PERIOD / 300)
    edges = 0.8e-9 + PERIOD * np.arange(14)
    tau = time - edges[0]
    vctrl = (0.93 + 2 * np.real(phasor * np.exp(1j * OMEGA * tau))
             + 1e-3 * np.cos(2 * OMEGA * tau + 0.3) + 4e-4 * np.sin(3 * OMEGA * tau))
    assert femto(vctrl_moment(time, vctrl, FREF, edges, 10, admittance)) == pytest.approx(femto(moment), rel=1e-3)
    assert fundamental(time, vctrl, FREF, edges, 10) == pytest.approx(phasor, rel=1e-3)

    # the same ripple read against edges half a cycle off reverses the moment
    shifted = femto(vctrl_moment(time, vctrl, FREF, edges + PERIOD / 2, 10, admittance))
    assert shifted == pytest.approx(-femto(moment), rel=1e-3)


def test_uneven_simulator_steps():
    time, current, edges, _ = pulse_pair(20e-12)
    # every step kept through the pulses, and a random third of them elsewhere
    pulses = (time - FIRST_EDGE) % PERIOD < 0.5e-9
    thinned = np.random.default_rng(4).random(time.size) < 1 / 3
    keep = np.flatnonzero(pulses | thinned)
    keep = np.union1d(keep, [0, time.size - 1])
    assert np.max(np.diff(time[keep])) > 80e-12
    capacitance = 2.4e-12
    vctrl = integrated(time, current, capacitance)
    expected = femto(current_moment(time, current, FREF, edges, 8))
    seen = femto(vctrl_moment(time[keep], vctrl[keep], FREF, edges, 8, 1j * OMEGA * capacitance))
    assert seen == pytest.approx(expected, rel=5e-3)


# garbled input

def test_garbled_records_fail():
    time, current, edges, _ = pulse_pair(20e-12)
    broken = current.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError):
        current_moment(time, broken, FREF, edges, 8)
    with pytest.raises(ValueError):
        current_moment(time, current[:-1], FREF, edges, 8)
    with pytest.raises(ValueError):
        current_moment(time[::-1], current, FREF, edges, 8)
    with pytest.raises(ValueError):
        current_moment([], [], FREF, edges, 8)


def test_short_or_coarse_records_fail():
    time, current, edges, _ = pulse_pair(20e-12, cycles=6)
    with pytest.raises(ValueError, match="cycles"):
        current_moment(time, current, FREF, edges, 8)
    time = np.arange(0, 10 * PERIOD, PERIOD / 20)
    with pytest.raises(ValueError, match="samples"):
        current_moment(time, np.sin(OMEGA * time), FREF, edges, 8)


def test_reference_edges_missing_or_not_periodic_fail():
    time, current, edges, _ = pulse_pair(20e-12)
    with pytest.raises(ValueError):
        current_moment(time, current, FREF, [], 8)
    with pytest.raises(ValueError):
        current_moment(time, current, FREF, [np.nan], 8)
    mixed = np.sort(np.concatenate([edges, edges + PERIOD / 2]))
    with pytest.raises(ValueError, match="period"):
        current_moment(time, current, FREF, mixed, 8)


@pytest.mark.parametrize("admittance", [0.0, complex(np.nan, 1e-3), complex(1e-5, np.inf)])
def test_bad_admittance_fails(admittance):
    time, current, edges, _ = pulse_pair(20e-12)
    vctrl = integrated(time, current, 2.4e-12)
    with pytest.raises(ValueError):
        vctrl_moment(time, vctrl, FREF, edges, 8, admittance)


# sign change over the codes

def moments(values, first=0):
    return {first + index: value for index, value in enumerate(values)}


def test_crossing_nearer_the_lower_code():
    crossing = moment_crossing(moments([900, 700, 50, -150, -350, -550, -750, -950]))
    assert crossing.position == pytest.approx(2.25)
    assert crossing.code == 2
    assert not crossing.extrapolated and crossing.falling
    assert crossing.ends == (2, 3)


def test_crossing_nearer_the_higher_code():
    crossing = moment_crossing(moments([900, 700, 150, -50, -350, -550, -750, -950]))
    assert crossing.position == pytest.approx(2.75)
    assert crossing.code == 3


def test_crossing_in_either_order_of_the_table():
    values = moments([900, 700, 500, 300, 120, -80, -280, -480])
    backwards = dict(reversed(list(values.items())))
    assert moment_crossing(values).position == pytest.approx(4.6)
    assert moment_crossing(backwards).position == pytest.approx(4.6)
    assert moment_crossing(backwards).code == 5


def test_rising_crossing_is_reported():
    crossing = moment_crossing(moments([-300, -100, 100, 300]))
    assert crossing.position == pytest.approx(1.5)
    assert crossing.code == 2
    assert not crossing.falling


def test_zero_moment_at_a_code_is_its_crossing():
    crossing = moment_crossing(moments([300, 0.0, -300]))
    assert crossing.position == 1.0 and crossing.code == 1 and crossing.falling


def test_moment_of_one_sign_is_extrapolated_outside():
    above = moment_crossing(moments([1500, 1300, 1100, 900, 700, 500, 350, 200]))
    assert above.extrapolated
    assert above.position == pytest.approx(7 + 200 / 150)
    assert above.code == 7
    assert above.ends == (6, 7)

    below = moment_crossing(moments([-100, -300, -500, -700, -900, -1100, -1300, -1500]))
    assert below.extrapolated
    assert below.position == pytest.approx(-0.5)
    assert below.code == 0
    assert below.ends == (0, 1)


def test_one_sign_whose_ends_point_inside_fails():
    with pytest.raises(ValueError, match="inside"):
        moment_crossing(moments([900, 700, 500, 300, 200, 150, 100, 150]))
    with pytest.raises(ValueError):
        moment_crossing(moments([900, 700, 500, 300, 200, 150, 100, 100]))


def test_two_sign_changes_fail():
    with pytest.raises(ValueError, match="2 times"):
        moment_crossing(moments([500, 300, -100, -200, 100, 300, 400, 500]))
    with pytest.raises(ValueError):
        moment_crossing(moments([500, 0.0, 0.0, -200]))


def test_crossing_between_adjacent_codes_of_a_partial_table():
    # the codes the bench runs at tt: nominal, ends and the bracket
    crossing = moment_crossing({4: -21.0, 0: 767.0, 7: -682.0, 3: 170.5})
    assert crossing.position == pytest.approx(3 + 170.5 / 191.5)
    assert crossing.code == 4 and crossing.ends == (3, 4) and crossing.falling
    rising = moment_crossing({0: -900.0, 5: -60.0, 6: 140.0, 7: 400.0})
    assert rising.position == pytest.approx(5.3)
    assert rising.code == 5 and not rising.falling


def test_zero_moment_of_a_partial_table_falls_by_its_known_neighbours():
    crossing = moment_crossing({0: 700.0, 3: 0.0, 7: -500.0})
    assert crossing.position == 3.0 and crossing.code == 3 and crossing.falling
    assert not moment_crossing({0: -700.0, 3: 0.0, 7: 500.0}).falling


def test_sign_change_across_a_missing_code_fails():
    with pytest.raises(ValueError, match="missing"):
        moment_crossing({0: 767.0, 4: -21.0, 7: -682.0})
    with pytest.raises(ValueError, match="missing"):
        moment_crossing({0: 767.0, 2: 400.0, 4: -21.0, 7: -682.0})


def test_one_sign_needs_the_neighbour_of_the_smaller_end():
    with pytest.raises(ValueError, match="missing"):
        moment_crossing({0: 1500.0, 4: 700.0, 7: 200.0})
    # the larger end's neighbour may be missing
    crossing = moment_crossing({0: 1500.0, 4: 700.0, 6: 350.0, 7: 200.0})
    assert crossing.extrapolated and crossing.position == pytest.approx(7 + 200 / 150)
    assert crossing.ends == (6, 7)


def test_missing_or_garbled_moments_fail():
    with pytest.raises(ValueError):
        moment_crossing({})
    with pytest.raises(ValueError):
        moment_crossing({4: 100.0})
    with pytest.raises(ValueError, match="codes"):
        moment_crossing({0: 500, 1: 300, 3: -100, 4: -300})
    with pytest.raises(ValueError):
        moment_crossing({0: 500, 1: np.nan, 2: -100})
    with pytest.raises(ValueError):
        moment_crossing({0: 500, 1: "three hundred", 2: -100})
    with pytest.raises(ValueError, match="integer"):
        moment_crossing({0.0: 500, 1.5: 300, 2.0: -100})
