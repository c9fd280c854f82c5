import math

import numpy as np
import pytest

from ringwell import characterise, model

# A LINEAR WELL, A STIFF DRAIN AND A SENSE STEP
# The well is a plain RC, the drain never leaves rest, and the sense device jumps to 1 mA at
# 0.2 V, so the flag falls where the analytic RC response crosses 0.2 V.
C_WELL = 40e-15
R_TIE = 100e3
THRESHOLD_V = 0.2
# The RC crossings all fall within the first nanosecond
SHORT = 3e-9


def linear_well(capacitance=C_WELL, resistance=R_TIE):
    excursion = np.linspace(0.0, 2.0, 101)
    return model.Well(excursion, excursion / resistance, np.full(excursion.size, capacitance))


def stiff_drain():
    excursion = np.array([-0.1, 0.0, 1.0, 2.0, 3.0])
    return model.Drain(excursion, excursion * 1.0, np.zeros(excursion.size), 1e-15, 1.8)


def step_sense(level=THRESHOLD_V):
    return model.Sense([0.0, level - 1e-4, level, 2.0], [0.0, 0.0, 1e-3, 1e-3])


def quick_tail():
    excursion = np.linspace(0.0, 1.0, 11)
    return model.Tail(1e-15, excursion, np.zeros(excursion.size), 1e-3, 0.0, 0.0)


def rc_head(**well):
    return model.Head(linear_well(**well), stiff_drain(), step_sense(), quick_tail())


def rc_response(t, charge, decay, rise=model.RISE, capacitance=C_WELL, resistance=R_TIE):
    tau = capacitance * resistance
    amplitude = charge / (decay - rise) / capacitance
    part = lambda a: (np.exp(-t / a) - np.exp(-t / tau)) / (1 / tau - 1 / a)
    return amplitude * (part(decay) - part(rise))


def rc_crossing(charge, decay, level=THRESHOLD_V, **well):
    t = np.linspace(0.0, 3e-9, 300001)
    v = rc_response(t, charge, decay, **well)
    index = np.flatnonzero(v >= level)
    return t[index[0]] if index.size else math.inf


# STRIKE CURRENT

def test_strike_current_carries_its_charge():
    t = np.linspace(0.0, 5e-9, 500001)
    current = model.strike_current(t, 20e-15, 100e-12)
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(t))
    assert charge == pytest.approx(20e-15, rel=1e-3)
    assert model.strike_current(np.array([-1e-12]), 20e-15, 100e-12)[0] == 0.0


def test_strike_current_needs_decay_longer_than_rise():
    with pytest.raises(ValueError):
        model.strike_current(np.zeros(3), 20e-15, 5e-12)


# WELL AND SENSE

@pytest.mark.parametrize("charge, decay", [(20e-15, 100e-12), (40e-15, 100e-12),
                                           (20e-15, 20e-12), (30e-15, 500e-12)])
def test_flag_follows_the_rc_response(charge, decay):
    expected = rc_crossing(charge, decay)
    delay = float(model.flag_delay(rc_head(), charge, decay, window=SHORT))
    assert delay == pytest.approx(expected, rel=0.03, abs=3e-12)


def test_double_charge_flags_sooner():
    single = float(model.flag_delay(rc_head(), 20e-15, 100e-12, window=SHORT))
    double = float(model.flag_delay(rc_head(), 40e-15, 100e-12, window=SHORT))
    assert double < 0.8 * single


def test_charge_below_the_step_never_flags():
    assert np.isinf(model.flag_delay(rc_head(), 4e-15, 100e-12, window=SHORT))


def test_threshold_charge_matches_the_rc_peak():
    t = np.linspace(0.0, 3e-9, 300001)
    peak_per_coulomb = np.max(rc_response(t, 1.0, 100e-12))
    expected = THRESHOLD_V / peak_per_coulomb
    found = float(model.threshold_charge(rc_head(), 100e-12, within=SHORT, tolerance=0.01e-15))
    assert found == pytest.approx(expected, rel=0.02)


def test_a_larger_well_raises_the_threshold():
    small = float(model.threshold_charge(rc_head(), 100e-12, within=SHORT))
    large = float(model.threshold_charge(rc_head(capacitance=2 * C_WELL), 100e-12,
                                         within=SHORT))
    assert large == pytest.approx(2 * small, rel=0.05)


def test_tie_time_constant_is_r_times_c():
    well = linear_well()
    assert well.tie_resistance == pytest.approx(R_TIE, rel=1e-9)
    assert well.time_constant == pytest.approx(R_TIE * C_WELL, rel=1e-9)


def test_forward_junction_takes_charge_from_the_well():
    # A drain whose driver is weak runs past the far rail, and its junction then clamps the well
    excursion = np.linspace(-0.1, 3.0, 311)
    weak = np.clip(excursion, 0, None) * 1e-6
    junction = np.where(excursion > 1.8, (excursion - 1.8) * 5e-3, 0.0)
    clamped = model.Head(linear_well(), model.Drain(excursion, weak, junction, 2e-15, 1.8),
                         step_sense(level=0.5), quick_tail())
    free = model.Head(linear_well(), stiff_drain(), step_sense(level=0.5), quick_tail())
    assert np.isinf(model.flag_delay(clamped, 30e-15, 100e-12, window=SHORT))
    assert np.isfinite(model.flag_delay(free, 30e-15, 100e-12, window=SHORT))


# TAIL

def constant_keeper_tail(keeper=0.2e-6, capacitance=30e-15, trip=0.4, regeneration=2e-10,
                         output=0.1e-9):
    excursion = np.linspace(0.0, 1.0, 51)
    return model.Tail(capacitance, excursion, np.full(excursion.size, keeper), trip,
                      regeneration, output)


def test_step_delay_with_a_constant_keeper():
    tail = constant_keeper_tail()
    current = np.array([0.5e-6, 2e-6, 20e-6])
    expected = (30e-15 * 0.4 / (current - 0.2e-6) + np.sqrt(2 * 30e-15 * 2e-10 / current)
                + 0.1e-9)
    assert tail.step_delay(current) == pytest.approx(expected, rel=1e-6)
    assert np.isinf(tail.step_delay(0.1e-6)[0])
    assert tail.flip_charge == pytest.approx(12e-15)
    assert tail.keeper_current == pytest.approx(0.2e-6)


def test_fit_tail_recovers_regeneration_and_output_delay():
    truth = constant_keeper_tail()
    currents = np.geomspace(0.4e-6, 100e-6, 7)
    fitted = model.fit_tail(30e-15, 0.4, truth.excursion, truth.keeper, currents,
                            truth.step_delay(currents))
    assert fitted.regeneration == pytest.approx(2e-10, rel=1e-3)
    assert fitted.output_delay == pytest.approx(0.1e-9, rel=1e-3)

    doubled = constant_keeper_tail(regeneration=4e-10)
    refit = model.fit_tail(30e-15, 0.4, truth.excursion, truth.keeper, currents,
                           doubled.step_delay(currents))
    assert refit.regeneration == pytest.approx(2 * fitted.regeneration, rel=1e-3)


def test_fit_tail_skips_steps_that_never_flag():
    truth = constant_keeper_tail()
    currents = np.array([0.1e-6, 0.15e-6, 1e-6, 5e-6, 50e-6])
    delays = truth.step_delay(currents)
    assert np.isinf(delays[:2]).all()
    fitted = model.fit_tail(30e-15, 0.4, truth.excursion, truth.keeper, currents, delays)
    assert fitted.output_delay == pytest.approx(0.1e-9, rel=1e-3)


def test_fit_tail_needs_two_flagging_steps():
    truth = constant_keeper_tail()
    with pytest.raises(ValueError):
        model.fit_tail(30e-15, 0.4, truth.excursion, truth.keeper, [0.1e-6, 1e-6],
                       [math.inf, 1e-9])


def test_keeper_floor_is_the_least_ahead():
    excursion = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    tail = model.Tail(30e-15, excursion, [0.0, 3e-7, 1e-7, 2e-7, 4e-7], 0.4, 0.0, 0.0)
    assert tail.keeper_floor(0.05) == pytest.approx(1e-7, rel=0.05)
    assert tail.keeper_floor(0.25) == pytest.approx(tail.keeper_at(0.25), rel=0.05)


# CURVES AND SPREAD

def test_curves_must_rise_and_match():
    with pytest.raises(ValueError):
        model.Well([0.0, 0.2, 0.1], [0.0, 1e-6, 2e-6], [1e-15] * 3)
    with pytest.raises(ValueError):
        model.Well([0.0, 0.1, 0.2], [0.0, 1e-6], [1e-15] * 3)
    with pytest.raises(ValueError):
        model.Well([0.0, 0.1, 0.2], [0.0, 1e-6, float("nan")], [1e-15] * 3)
    with pytest.raises(ValueError):
        model.Tail(30e-15, [0.0, 0.1, 0.2], [0.0, 0.0, 0.0], 0.5, 0.0, 0.0)


def test_mismatch_draw_is_fixed_by_its_seed():
    spread = model.Spread(sense_sigma=0.3, keeper_sigma=0.1)
    first = model.mismatch_draw(spread, 1000, 7)
    again = model.mismatch_draw(spread, 1000, 7)
    other = model.mismatch_draw(spread, 1000, 8)
    assert np.array_equal(first[0], again[0]) and np.array_equal(first[1], again[1])
    assert not np.array_equal(first[0], other[0])
    assert np.std(np.log(first[0])) == pytest.approx(0.3, rel=0.1)
    assert np.std(first[1]) == pytest.approx(0.1, rel=0.1)


# PIN TIMING

def parameters(tau_scale=1.0):
    excursion = np.linspace(0.0, 1.0, 51)
    well = {"excursion_v": excursion.tolist(), "current_a": (excursion / R_TIE).tolist(),
            "capacitance_f": [C_WELL * tau_scale] * excursion.size}
    return {
        "well": {"0": well, "1": well},
        "drain": {"excursion_v": [-0.1, 0.0, 1.0, 2.0, 3.0], "current_a": [-0.1, 0, 1, 2, 3],
                  "junction_a": [0.0] * 5, "capacitance_f": 1e-15, "supply_v": 1.8},
        "sense": {"excursion_v": [0.0, 0.1999, 0.2, 2.0], "current_a": [0.0, 0.0, 1e-3, 1e-3]},
        "tail": {"capacitance_f": 1e-15, "excursion_v": [0.0, 0.5, 1.0],
                 "keeper_a": [1e-6, 1e-6, 1e-6], "trip_v": 1e-3, "regeneration_vs": 0.0,
                 "output_delay_s": 0.0},
        "spread": {"sense_sigma": 0.0, "keeper_sigma": 0.0},
        "clear_s": 1e-9,
    }


def test_pin_timing_takes_the_slower_polarity():
    timing = characterise.pin_timing([parameters(1.0), parameters(2.0)])
    assert timing["tie_tau_ns"]["0"] == pytest.approx(2 * R_TIE * C_WELL * 1e9, rel=1e-6)
    reversed_timing = characterise.pin_timing([parameters(2.0), parameters(1.0)])
    assert reversed_timing == timing
    slow = float(model.flag_delay(characterise.head_for_range(parameters(2.0), 0), 50e-15,
                                  100e-12)) * 1e9
    assert timing["flag_delay_ns"]["0"] == pytest.approx(slow, rel=1e-9)
    assert timing["clear_ns"] == pytest.approx(1.0)
