"""Sign-off figures from ngspice transient results of the strike, rearm, toggle and system benches."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from ringwell.rawfile import RawFileError, read_raw

NANO = 1e9

# A flag still high this long after the reset starts has fired again or never cleared.
RELEASE_TIME = 5e-9

# Accept a record that ends this fraction short of the needed end, so that rounding in a sum
# such as t0 + window does not reject a run stopped exactly there.
END_TOLERANCE = 1e-6


# WAVEFORM PRIMITIVES

def crossings(t, v, level, edge):
    """Times at which v crosses level on the given edge, by linear interpolation.

    A sample exactly at the level counts as above it, so a touch gives one rise and one fall.
    """
    t, v = _trace(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def delay(t, v, start, level, edge="rise", window=None):
    """Time from start to the first crossing at or after it.

    With no crossing, or none within the window, the figure is the window itself;
    a window of None means the rest of the record.
    """
    t, v = _trace(t, v)
    _check_sorted(t)
    if not t[0] <= start <= t[-1]:
        raise ValueError(f"start {start:g} s is outside the time axis {t[0]:g} to {t[-1]:g} s")
    if window is None:
        window = t[-1] - start
    elif not window > 0:
        raise ValueError(f"window must be positive, not {window!r}")

    times = crossings(t, v, level, edge)
    times = times[times >= start]
    if times.size == 0:
        return float(window)
    return float(min(times[0] - start, window))


def worst(values, sense="max"):
    """The worst of several figures: the largest for sense max, the smallest for min."""
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
    numbers = [float(value) for value in values]
    if not numbers:
        raise ValueError("no figures to pick the worst of")
    if any(math.isnan(number) for number in numbers):
        raise ValueError("a figure is NaN")
    return max(numbers) if sense == "max" else min(numbers)


def level_at(t, v, when):
    """Value of v at time when, by linear interpolation; a time outside the record fails."""
    t, v = _trace(t, v)
    _check_sorted(t)
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"time {when:g} s is outside the time axis {t[0]:g} to {t[-1]:g} s")
    return float(np.interp(when, t, v))


# BENCH FIGURES

def strike_figures(data, info):
    """Flag, latch and head delays, detection and well excursion of one strike."""
    t = _vector(data, "time")
    flag = _vector(data, "flag")
    det = _vector(data, "det")
    head = _vector(data, "sn")
    well = _vector(data, "well")
    t0 = _number(info, "t0")
    window = _positive(info, "window")
    level = _positive(info, "vdd") / 2
    pol = _polarity(info)
    _check_sorted(t)
    _check_covers(t, t0, t0 + window, "strike window")

    flag_delay = delay(t, flag, t0, level, "rise", window)
    flag_times = crossings(t, flag, level, "rise")
    flagged = int(np.any((flag_times >= t0) & (flag_times <= t0 + window)))
    det_delay = delay(t, det, t0, level, "rise", window)
    head_delay = delay(t, head, t0, level, "rise", window)

    # A flag already up at the strike is a false flag: it counts as raised, and the strike
    # itself as missed, so every row that reads this run fails.
    missed = 1 - flagged
    if float(np.interp(t0, t, flag)) >= level:
        flag_delay, flagged, missed = window, 1, 1

    # well excursion
    inside = (t > t0) & (t <= t0 + window)
    well_start = float(np.interp(t0, t, well))
    if pol == 0:
        well_peak = max(float(np.max(well[inside], initial=well_start)) - well_start, 0.0)
    else:
        well_peak = max(well_start - float(np.min(well[inside], initial=well_start)), 0.0)

    return {
        "delay_ns": flag_delay * NANO,
        "flagged": flagged,
        "missed": missed,
        "sn_ns": head_delay * NANO,
        "det_ns": det_delay * NANO,
        "well_peak_v": well_peak,
    }


def rearm_figures(data, info):
    """Flag clear time after a reset, and flag delay of a second strike after it."""
    t = _vector(data, "time")
    flag = _vector(data, "flag")
    t_reset = _number(info, "t_reset")
    t_second = _number(info, "t_second")
    window = _positive(info, "window")
    level = _positive(info, "vdd") / 2
    _check_sorted(t)
    if not t_second > t_reset:
        raise ValueError(f"t_second {t_second:g} s is not after t_reset {t_reset:g} s")
    _check_covers(t, t_reset, t_second + window, "reset and second strike")

    # A clear that is not shown prints the whole window, never the reset-to-strike gap, which
    # can sit at the limit itself and pass.
    full_clear = window * NANO
    full_rearm = window * NANO

    # Check the interpolated end points as well as the samples, since t_second rarely falls on a sample.
    hold_start = min(t_reset + RELEASE_TIME, t_second)
    held = (t >= hold_start) & (t <= t_second)
    hold_levels = np.concatenate([flag[held], np.interp([hold_start, t_second], t, flag)])
    if np.any(hold_levels >= level):
        return {"clear_ns": full_clear, "rearm_delay_ns": full_rearm}

    # clear of a latched first strike
    before = t < t_reset
    was_high = bool(np.any(flag[before] >= level)) or float(np.interp(t_reset, t, flag)) >= level
    falls = crossings(t, flag, level, "fall")
    falls = falls[(falls >= t_reset) & (falls <= t_second)]
    if was_high and falls.size:
        clear = (falls[-1] - t_reset) * NANO
    else:
        clear = full_clear

    rearm = delay(t, flag, t_second, level, "rise", window) * NANO
    return {"clear_ns": clear, "rearm_delay_ns": rearm}


def false_flags(data, info):
    """Rising flag crossings after the sensor is armed, counting a flag already high then as one."""
    t = _vector(data, "time")
    flag = _vector(data, "flag")
    t_arm = _number(info, "t_arm")
    level = _positive(info, "vdd") / 2
    _check_sorted(t)
    _check_covers(t, t_arm, t_arm, "arm time")

    rises = crossings(t, flag, level, "rise")
    count = int(np.count_nonzero(rises > t_arm))
    if float(np.interp(t_arm, t, flag)) >= level:
        count += 1
    return count


def checkpoint_errors(data, info):
    """Checkpoints at which FLAG, against vdd/2, is not at its expected level.

    The info holds `checks = N` and, for each k from 1 to N, `checkk_t` in seconds and
    `checkk_level` as 0 or 1. The checkpoints need not be in time order.
    """
    t = _vector(data, "time")
    flag = _vector(data, "flag")
    level = _positive(info, "vdd") / 2
    count = _number(info, "checks")
    _check_sorted(t)
    if count < 1 or count != int(count):
        raise ValueError(f"info 'checks' must be a positive whole number, not {count:g}")
    count = int(count)
    for name in info:
        match = _CHECK_KEY.match(name)
        if match and not 1 <= int(match.group(1)) <= count:
            raise ValueError(f"info {name!r} lies outside checks 1 to {count}")

    errors = 0
    for index in range(1, count + 1):
        when = _number(info, f"check{index}_t")
        expected = _number(info, f"check{index}_level")
        if expected not in (0, 1):
            raise ValueError(f"info 'check{index}_level' must be 0 or 1, not {expected:g}")
        _check_covers(t, when, when, f"checkpoint {index}")
        high = float(np.interp(when, t, flag)) >= level
        errors += int(high != bool(expected))
    return errors


# CHECKS

_CHECK_KEY = re.compile(r"^check(\d+)_(t|level)$")


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if t.size == 0 or v.size == 0:
        raise ValueError("empty time or value array")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points but value has {v.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("NaN or infinite time or value")
    return t, v


def _check_sorted(t):
    if np.any(np.diff(t) < 0):
        raise ValueError("time axis is not sorted")


def _check_covers(t, first, last, what):
    span = max(last - first, abs(last), 1e-15)
    if first < t[0] or last > t[-1] + END_TOLERANCE * span:
        raise ValueError(f"record {t[0]:g} to {t[-1]:g} s does not cover the {what}, "
                         f"{first:g} to {last:g} s")


def _vector(data, name):
    if name not in data:
        raise ValueError(f"results hold no vector {name!r}; found {', '.join(sorted(data)) or 'none'}")
    return np.asarray(data[name], dtype=float)


def _number(info, key):
    if key not in info:
        raise ValueError(f"info has no {key!r}")
    value = float(info[key])
    if not math.isfinite(value):
        raise ValueError(f"info {key!r} is not a finite number: {info[key]!r}")
    return value


def _positive(info, key):
    value = _number(info, key)
    if not value > 0:
        raise ValueError(f"info {key!r} must be positive, not {value:g}")
    return value


def _polarity(info):
    pol = _number(info, "pol")
    if pol not in (0, 1):
        raise ValueError(f"info 'pol' must be 0 or 1, not {pol:g}")
    return int(pol)


# COMMAND LINE

def toggle_figures(data, info):
    return {"false_flags": false_flags(data, info)}


def system_figures(data, info):
    return {"errors": checkpoint_errors(data, info)}


KINDS = {"strike": strike_figures, "rearm": rearm_figures, "toggle": toggle_figures,
         "system": system_figures}


def read_info(path):
    """Numbers from a file of `name = value` lines; blank lines and # comments are skipped."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such info file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read: {error}") from None

    info = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        name, equals, value = stripped.partition("=")
        name = name.strip()
        if not equals or not name.isidentifier():
            raise ValueError(f"{path}:{number}: not a `name = value` line: {line!r}")
        try:
            info[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: {value.strip()!r} is not a number") from None
        if not math.isfinite(info[name]):
            raise ValueError(f"{path}:{number}: {name} is not finite")
    return info


def dc_operating_point(text):
    """Raises unless an ngspice log shows an operating point that the DC solver itself found.

    When gmin and source stepping fail, ngspice ramps the circuit in a transient instead and goes
    on, which leaves a bench that needs the settled state with whatever the ramp reached.
    """
    if "Transient op started" in text:
        raise ValueError("the operating point came from a transient ramp after the DC solver failed")
    if "Initial Transient Solution" not in text:
        raise ValueError("the log shows no operating point")


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    settled = argv[2:] == ["--dc-op"]
    if len(argv) not in (2, 3) or argv[0] not in KINDS or len(argv) == 3 and not settled:
        print(f"usage: python3 -m ringwell.measure {{{','.join(KINDS)}}} DIR [--dc-op]", file=sys.stderr)
        return 2
    kind, folder = argv[0], Path(argv[1])

    try:
        if settled:
            try:
                dc_operating_point((folder / "run.log").read_text(errors="replace"))
            except OSError as error:
                raise ValueError(f"cannot read the deck's log: {error}") from None
        data = read_raw(folder / f"{kind}.raw")
        info = read_info(folder / f"{kind}.txt")
        figures = KINDS[kind](data, info)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"figure {name} came out as {value}")
    except (RawFileError, ValueError) as error:
        print(f"measure {kind}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
