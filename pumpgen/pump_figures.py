import re

import numpy as np

from pumpgen import power
from pumpgen.clock_figures import crossings

NAMES = ("vout", "vdd", "ivdd", "ck1")  # wrdata order of the load bench
PERIODS = 10  # whole CK1 periods at the end of the run
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PumpError(power.PowerError):
    """A load-bench waveform that can't give a figure."""


def read(path, names=NAMES):
    return power.read_printed(path, names)


def spice_number(text):
    """A SPICE number such as 20u, 1.5meg or 2e-5, with an optional unit after the suffix."""
    found = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*\s*", str(text).lower())
    if not found:
        raise PumpError(f"can't read {text!r} as a number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def window(time, ck1, vdd, periods=PERIODS):
    """The last whole CK1 periods, from one rising 50 % crossing to another."""
    rises = crossings(time, ck1, 0.5 * vdd, True)
    if rises.size < periods + 1:
        raise PumpError(f"CK1 gives {max(rises.size - 1, 0)} whole periods, {periods} are needed")
    return rises[-periods - 1], rises[-1]


def measure(waves, vdd, iload, periods=PERIODS):
    if not np.isfinite(vdd) or vdd <= 0:
        raise PumpError(f"VDD must be a positive number of volts, not {vdd}")
    if not np.isfinite(iload) or iload < 0:
        raise PumpError(f"the load must be a current of zero or more, not {iload}")
    missing = [name for name in ("time", *NAMES) if name not in waves]
    if missing:
        raise PumpError(f"no vector {', '.join(missing)} in the waveforms")
    time = np.asarray(waves["time"], dtype=float)
    vout, supply, ivdd, ck1 = (np.asarray(waves[name], dtype=float) for name in NAMES)
    power._vectors(time, vout, supply, ivdd, ck1)
    start, stop = window(time, ck1, vdd, periods)

    # ngspice gives a supply that delivers power a negative current
    drawn = -ivdd
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, vout)
    levels = np.concatenate([vout[inside], edges])
    pin = power.average(time, supply * drawn, start, stop)
    vout_mean = power.average(time, vout, start, stop)
    pout = vout_mean * iload
    if pin <= 0:
        raise PumpError(f"VDD delivers {pin * 1e6:.6g} uW over the window, so no efficiency can be given")
    return {
        "vout_v": vout_mean,
        "ripple_mv": (levels.max() - levels.min()) * 1e3,
        "pin_uw": pin * 1e6,
        "pin_dc_uw": vdd * power.average(time, drawn, start, stop) * 1e6,
        "pout_uw": pout * 1e6,
        "efficiency_pct": 100 * pout / pin,
        "freq_mhz": periods / (stop - start) * 1e-6,
    }


def first_crossing(time, values, level, after=-np.inf):
    """The first time after 'after' that values rise through level, interpolated."""
    found = crossings(time, values, level, True)
    found = found[found > after]
    return found[0] if found.size else None


def startup(waves, vdd, target=2.5):
    """EN rising through VDD/2 to VOUT first reaching the target, in us."""
    for name in ("time", "en", "vout"):
        if name not in waves:
            raise PumpError(f"no vector {name} in the waveforms")
    time, en, vout = (np.asarray(waves[name], dtype=float) for name in ("time", "en", "vout"))
    power._vectors(time, en, vout)
    enable = first_crossing(time, en, 0.5 * vdd)
    if enable is None:
        raise PumpError("EN never rises through VDD/2")
    reached = first_crossing(time, vout, target, enable)
    if reached is None:
        raise PumpError(f"VOUT never reaches {target:g} V after EN, highest {vout.max():.4g} V")
    return {"t_on_us": (reached - enable) * 1e6}
