"""Behavioural model of one head and its tail: flag delay, threshold charge and their spread.

A strike of charge Q with rise and decay times tr and tf drives the struck well:

    i(t)  = Q / (tf - tr) * (exp(-t / tf) - exp(-t / tr))
    C(v) dv/dt = i(t) - Iw(v) - Ij(v + e - VDD)  well excursion v against its tie and junctions
    Cd de/dt   = i(t) - Ir(e) - Ij(v + e - VDD)  struck drain's excursion e against its driver
    dI(t) = F(v(t))                              extra sense current of the struck head on HEAD
    Ch du/dt = dI(t) - Ik(u),   u >= 0           HEAD excursion u against the keeper
    Ch du/dt = dI(t)                 u > u_trip  the keeper has lost
    integral(u - u_trip) dt = R                  the latch turns on HEAD's overdrive
    t_flag = t(R) + t_out                        then the output stage

The struck drain's junction to the well takes back what the strike collects once it is forward
(Ij), which limits the excursion where the drain's driver is weak. C(v), Iw(v), Cd, Ir(e),
Ij(x), F(v), Ik(u), Ch and u_trip come from the block runs (ringwell.characterise). R
and t_out come from fitting t = Ch * integral(du / (I - Ik(u)), 0, u_trip)
+ sqrt(2 Ch R / I) + t_out to the tail's delay under current steps on HEAD. Ch * u_trip is
the charge that flips the tail.
The threshold charge is the least Q that flags within the window. Mismatch scales F by a
log-normal factor (the sense device's threshold) and Ik by a normal one (the keeper's mirror).
"""

from dataclasses import dataclass, field

import numpy as np

WINDOW = 20e-9
RISE = 10e-12
NEWTON_STEPS = 4
SETTLED_DECAYS = 10


@dataclass
class Well:
    excursion: np.ndarray            # V away from the rail
    current: np.ndarray              # A back to the rail through tie and junctions
    capacitance: np.ndarray          # F, small signal

    def __post_init__(self):
        self.excursion = np.asarray(self.excursion, float)
        self.current = np.asarray(self.current, float)
        self.capacitance = np.asarray(self.capacitance, float)
        _check_curve(self.excursion, self.current, "well current")
        _check_curve(self.excursion, self.capacitance, "well capacitance")
        if np.any(self.capacitance <= 0):
            raise ValueError("well capacitance must be positive")

    @property
    def rest_capacitance(self):
        return float(self.capacitance[0])

    @property
    def tie_resistance(self):
        """Small-signal resistance at rest, from the first step of the current curve."""
        slope = (self.current[1] - self.current[0]) / (self.excursion[1] - self.excursion[0])
        if slope <= 0:
            raise ValueError("well current does not rise with the excursion")
        return 1.0 / slope

    @property
    def time_constant(self):
        return self.tie_resistance * self.rest_capacitance

    def current_at(self, v):
        return _extrapolated(v, self.excursion, self.current)

    def conductance_at(self, v):
        return _segment_slope(v, self.excursion, self.current)

    def capacitance_at(self, v):
        return np.interp(v, self.excursion, self.capacitance)


@dataclass
class Drain:
    excursion: np.ndarray            # V of the struck drain away from its rest rail
    current: np.ndarray              # A back toward rest through its driver and loads
    junction: np.ndarray             # A from its well at rest, through its junction
    capacitance: float               # F, small signal at rest
    supply: float                    # V; past this excursion the junction to the well is forward

    def __post_init__(self):
        self.excursion = np.asarray(self.excursion, float)
        self.current = np.asarray(self.current, float)
        self.junction = np.asarray(self.junction, float)
        _check_curve(self.excursion, self.current, "drain current")
        _check_curve(self.excursion, self.junction, "drain junction current")
        if not (self.excursion[0] <= 0 and self.excursion[-1] > self.supply):
            raise ValueError("the drain curve must span rest to past the far rail")
        if self.capacitance <= 0:
            raise ValueError("drain capacitance must be positive")

    def restoring_at(self, e):
        return _extrapolated(e, self.excursion, self.current)

    def restoring_slope(self, e):
        return _segment_slope(e, self.excursion, self.current)

    def junction_at(self, bias):
        """Junction current from the well at the given forward bias (well and drain excursions
        less the supply), taken from the sweep with the well at rest."""
        return _extrapolated(self.supply + bias, self.excursion, self.junction)

    def junction_slope(self, bias):
        return _segment_slope(self.supply + bias, self.excursion, self.junction)


@dataclass
class Sense:
    excursion: np.ndarray            # V of the struck well away from its rail
    current: np.ndarray              # A of extra current into HEAD

    def __post_init__(self):
        self.excursion = np.asarray(self.excursion, float)
        self.current = np.clip(np.asarray(self.current, float), 0.0, None)
        _check_curve(self.excursion, self.current, "sense current")
        # Interpolate the logarithm, since the current is exponential in the excursion
        self._log = np.log(np.maximum(self.current, 1e-15))

    def current_at(self, v):
        return np.exp(np.interp(v, self.excursion, self._log))

    def slope(self, current):
        """Excursion per decade (V) where the sense current passes the given current."""
        if not self.current.min() < current < self.current.max():
            raise ValueError(f"{current:g} A is outside the sense curve")
        above = np.flatnonzero(self.current >= current)[0]
        low, high = max(above - 1, 0), min(above + 1, self.excursion.size - 1)
        decades = np.log10(self.current[high] / max(self.current[low], 1e-15))
        return float((self.excursion[high] - self.excursion[low]) / decades)


@dataclass
class Tail:
    capacitance: float               # F of HEAD at rest
    excursion: np.ndarray            # V of HEAD away from its rest level
    keeper: np.ndarray               # A that the keeper returns at each excursion, heads idle
    trip: float                      # V of excursion at which the tail's first stage turns
    regeneration: float              # V s of overdrive past the trip that turns the latch
    output_delay: float              # s from the latch's turn to FLAG at half the supply

    def __post_init__(self):
        self.excursion = np.asarray(self.excursion, float)
        self.keeper = np.asarray(self.keeper, float)
        _check_curve(self.excursion, self.keeper, "keeper current")
        if not self.excursion[0] <= 0 < self.trip <= self.excursion[-1]:
            raise ValueError("the trip excursion lies outside the keeper curve")
        if self.capacitance <= 0 or self.regeneration < 0 or self.output_delay < 0:
            raise ValueError("tail capacitance must be positive, its regeneration and delay "
                             "not negative")
        # The flag loop asks for the floor at every step once the strike is over
        self._floor_grid = np.linspace(0.0, self.trip, 200)
        self._floor = np.minimum.accumulate(self.keeper_at(self._floor_grid)[::-1])[::-1]

    @property
    def flip_charge(self):
        """Charge beyond the keeper's that HEAD gives up before its first stage turns."""
        return self.capacitance * self.trip

    @property
    def keeper_current(self):
        """Largest keeper current short of the trip: a steady pull must exceed it to flip."""
        return float(np.max(self.keeper_at(np.linspace(0.0, self.trip, 200))))

    def keeper_at(self, u):
        return np.interp(u, self.excursion, self.keeper)

    def keeper_floor(self, u):
        """Least keeper current from excursion u up to the trip."""
        return np.interp(u, self._floor_grid, self._floor)

    def step_delay(self, current):
        """Delay of FLAG after a current step on HEAD; inf where the step can't flip the tail."""
        current = np.atleast_1d(np.asarray(current, float))
        return np.array([self.capacitance * _time_to_trip(self, value)
                         + np.sqrt(2 * self.capacitance * self.regeneration / value)
                         + self.output_delay for value in current])


def _time_to_trip(tail, current, points=400):
    """Integral of du / (I - Ik(u)) from rest to the trip."""
    u = np.linspace(0.0, tail.trip, points)
    excess = current - tail.keeper_at(u)
    if np.any(excess <= 0):
        return np.inf
    inverse = 1.0 / excess
    return float(np.sum(0.5 * (inverse[1:] + inverse[:-1]) * np.diff(u)))


@dataclass
class Spread:
    sense_sigma: float = 0.0         # of the natural logarithm of the sense current
    keeper_sigma: float = 0.0        # relative, of the keeper current


@dataclass
class Head:
    """One polarity at one corner and range: the struck well and drain, sense device and tail."""
    well: Well
    drain: Drain
    sense: Sense
    tail: Tail
    spread: Spread = field(default_factory=Spread)


def fit_tail(capacitance, trip, excursion, keeper, currents, delays):
    """Tail from its measured capacitance, trip and keeper curve, and the delays of current
    steps on HEAD (inf or nan where no flag).

    Past the trip a step I ramps HEAD at I / Ch and the latch turns once the overdrive's
    integral reaches the regeneration R, after sqrt(2 Ch R / I). The delay less the time to
    the trip is therefore linear in 1 / sqrt(I), and R and t_out follow by least squares in the
    relative error.
    """
    currents = np.asarray(currents, float)
    delays = np.asarray(delays, float)
    base = Tail(capacitance, excursion, keeper, trip, 0.0, 0.0)
    to_trip = np.array([capacitance * _time_to_trip(base, value) for value in currents])
    usable = np.isfinite(delays) & np.isfinite(to_trip) & (delays > to_trip)
    if np.count_nonzero(usable) < 2:
        raise ValueError("a tail fit needs at least two current steps that flag after the trip")
    i, t, rest = currents[usable], delays[usable], delays[usable] - to_trip[usable]
    x = 1.0 / np.sqrt(i)
    design = np.column_stack([x, np.ones_like(x)]) / t[:, None]
    (gain, offset), *_ = np.linalg.lstsq(design, rest / t, rcond=None)
    if gain < 0:
        gain, offset = 0.0, float(np.sum(rest / t**2) / np.sum(1.0 / t**2))
    elif offset < 0:
        gain, offset = float(np.sum(rest * x / t**2) / np.sum((x / t) ** 2)), 0.0
    regeneration = gain**2 / (2 * capacitance)
    return Tail(float(capacitance), excursion, keeper, float(trip), float(regeneration),
                float(offset))


def strike_current(t, charge, decay, rise=RISE):
    """Double-exponential strike current of the given charge, starting at t = 0."""
    t = np.asarray(t, float)
    if not decay > rise > 0:
        raise ValueError("the decay time must exceed the rise time, both positive")
    shape = np.where(t > 0, np.exp(-t / decay) - np.exp(-np.clip(t, 0, None) / rise), 0.0)
    return np.multiply.outer(np.asarray(charge, float), shape / (decay - rise))


def time_grid(decay, window=WINDOW):
    """Fine steps through the strike and its early decay, coarser after it."""
    fine_end = min(max(12 * decay, 0.4e-9), window)
    fine = np.arange(0.0, fine_end, min(decay / 40, 1e-12 * 2.5))
    coarse = np.arange(fine_end, window + 2e-12, 4e-12)
    return np.concatenate([fine, coarse])


def flag_delay(head, charge, decay, sense_scale=1.0, keeper_scale=1.0, window=WINDOW):
    """Flag delay (s) after each charge, inf where the model does not flag within the window.

    charge, sense_scale and keeper_scale broadcast against each other.
    """
    charge, sense_scale, keeper_scale = np.broadcast_arrays(
        np.asarray(charge, float), np.asarray(sense_scale, float),
        np.asarray(keeper_scale, float))
    shape = charge.shape
    charge, sense_scale, keeper_scale = (a.ravel() for a in (charge, sense_scale, keeper_scale))
    t = time_grid(decay, window)
    drive = strike_current(t, charge, decay)
    tail = head.tail

    supply = head.drain.supply
    c_drain = head.drain.capacitance
    v, e, u, w = (np.zeros_like(charge) for _ in range(4))
    flipped = np.full(charge.shape, np.inf)
    dead = np.zeros(charge.shape, bool)

    # Backward Euler with Newton steps on the well and the struck drain, since the drain's
    # junction to the well, once forward, is far stiffer than any step
    for k in range(t.size - 1):
        step = t[k + 1] - t[k]
        drive_next = drive[:, k + 1]
        c_well = head.well.capacitance_at(v)
        v_next, e_next = v.copy(), e.copy()
        for _ in range(NEWTON_STEPS):
            bias = v_next + e_next - supply
            junction = head.drain.junction_at(bias)
            g_junction = head.drain.junction_slope(bias)
            r_well = c_well * (v_next - v) - step * (drive_next - head.well.current_at(v_next)
                                                      - junction)
            r_drain = c_drain * (e_next - e) - step * (drive_next - head.drain.restoring_at(e_next)
                                                        - junction)
            a = c_well + step * (head.well.conductance_at(v_next) + g_junction)
            b = step * g_junction
            d = c_drain + step * (head.drain.restoring_slope(e_next) + g_junction)
            determinant = a * d - b * b
            v_next = v_next - (d * r_well - b * r_drain) / determinant
            e_next = e_next - (a * r_drain - b * r_well) / determinant
        sense = 0.5 * (head.sense.current_at(v) + head.sense.current_at(v_next)) * sense_scale
        # Past the trip the keeper has lost, and the latch turns on HEAD's overdrive
        tripped = u >= tail.trip
        pull = sense - np.where(tripped, 0.0, tail.keeper_at(u) * keeper_scale)
        u_next = np.maximum(u + step * pull / tail.capacitance, 0.0)
        w_next = w + step * 0.5 * (np.maximum(u - tail.trip, 0.0)
                                   + np.maximum(u_next - tail.trip, 0.0))
        crossing = (w_next >= tail.regeneration) & (u_next >= tail.trip) & ~np.isfinite(flipped)
        if np.any(crossing):
            span = np.maximum(w_next[crossing] - w[crossing], 1e-30)
            share = np.clip((tail.regeneration - w[crossing]) / span, 0.0, 1.0)
            flipped[crossing] = t[k] + share * step
        v, e, u, w = v_next, e_next, u_next, w_next

        # Once the strike is over the well only falls, so a sample whose sense current is under
        # the least keeper current between its HEAD excursion and the trip can no longer flip
        if t[k + 1] > SETTLED_DECAYS * decay:
            dead |= (sense < tail.keeper_floor(u) * keeper_scale) & (u < tail.trip)
        if np.all(np.isfinite(flipped) | dead):
            break

    delay = flipped + tail.output_delay
    delay[delay > window] = np.inf
    return delay.reshape(shape)


def threshold_charge(head, decay, within=WINDOW, sense_scale=1.0, keeper_scale=1.0,
                     low=1e-16, high=200e-15, tolerance=0.05e-15):
    """Least charge that flags within the given time, by bisection; inf above the search range."""
    sense_scale, keeper_scale = np.broadcast_arrays(np.asarray(sense_scale, float),
                                                    np.asarray(keeper_scale, float))
    shape = sense_scale.shape
    sense_scale, keeper_scale = sense_scale.ravel(), keeper_scale.ravel()
    lower = np.full(sense_scale.shape, low)
    upper = np.full(sense_scale.shape, high)
    window = min(within, WINDOW)
    top = flag_delay(head, upper, decay, sense_scale, keeper_scale, window) <= within
    while np.any(upper - lower > tolerance):
        middle = 0.5 * (lower + upper)
        flags = flag_delay(head, middle, decay, sense_scale, keeper_scale, window) <= within
        upper = np.where(flags, middle, upper)
        lower = np.where(flags, lower, middle)
    return np.where(top, upper, np.inf).reshape(shape)


def mismatch_draw(spread, samples, seed):
    """Sense and keeper scale factors of a fixed-seed mismatch draw."""
    generator = np.random.default_rng(seed)
    sense = np.exp(generator.normal(0.0, spread.sense_sigma, samples))
    keeper = np.clip(1.0 + generator.normal(0.0, spread.keeper_sigma, samples), 0.05, None)
    return sense, keeper


# CURVE CHECKS

def _check_curve(x, y, what):
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise ValueError(f"{what}: needs matching one-dimensional points, at least three")
    if not np.all(np.diff(x) > 0):
        raise ValueError(f"{what}: excursion must rise strictly")
    if not np.all(np.isfinite(y)):
        raise ValueError(f"{what}: holds a value that is not finite")


def _segment_slope(v, x, y):
    """Slope of the linear interpolation at v, the end slopes past the ends."""
    slopes = np.diff(y) / np.diff(x)
    index = np.clip(np.searchsorted(x, v) - 1, 0, slopes.size - 1)
    return slopes[index]


def _extrapolated(v, x, y):
    """Linear interpolation that continues the end slopes past the ends."""
    v = np.asarray(v, float)
    inside = np.interp(v, x, y)
    low_slope = (y[1] - y[0]) / (x[1] - x[0])
    high_slope = (y[-1] - y[-2]) / (x[-1] - x[-2])
    return np.where(v < x[0], y[0] + (v - x[0]) * low_slope,
                    np.where(v > x[-1], y[-1] + (v - x[-1]) * high_slope, inside))
