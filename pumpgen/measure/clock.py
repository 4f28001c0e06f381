import math
import re
from pathlib import Path

import numpy as np

from pumpgen.measure import power

NAMES = ("ck1", "ck2", "g1", "g2", "en")  # wrdata order of the clock bench
LOW, MIDDLE, HIGH = 0.1, 0.5, 0.9  # fractions of VDD
SKIP = 3  # CK1 periods left out after the first full-swing plate edge
MIN_PERIODS = 5


class ClockError(power.PowerError):
    """A clock waveform that can't give a figure."""


def read(path):
    return power.read_printed(path, NAMES)


def read_supply(path):
    return power.read_printed(path, ("ivdd",))


# CROSSINGS
def crossings(time, values, level, rising):
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


class Trace:
    def __init__(self, name, time, values, vdd):
        self.name = name.upper()
        self.rising = {level: crossings(time, values, level * vdd, True) for level in (LOW, MIDDLE, HIGH)}
        self.falling = {level: crossings(time, values, level * vdd, False) for level in (LOW, MIDDLE, HIGH)}

    def edge(self, middle, rising):
        """Times at which the edge through 50 % at middle starts (10 % or 90 %) and ends."""
        same, other = (self.rising, self.falling) if rising else (self.falling, self.rising)
        first, last = (LOW, HIGH) if rising else (HIGH, LOW)

        # The search stops at the 50 % crossings either side, so a runt edge can't borrow a level
        bounds = other[MIDDLE]
        below = np.searchsorted(bounds, middle, "left")
        above = np.searchsorted(bounds, middle, "right")
        lower = bounds[below - 1] if below > 0 else -np.inf
        upper = bounds[above] if above < bounds.size else np.inf
        starts, ends = same[first], same[last]
        begin = np.searchsorted(starts, middle, "right") - 1
        end = np.searchsorted(ends, middle, "left")
        if begin < 0 or starts[begin] <= lower or end >= ends.size or ends[end] >= upper:
            direction = "rising" if rising else "falling"
            raise ClockError(f"{self.name} {direction} edge at {middle * 1e9:.3f} ns doesn't swing "
                             f"from {first * 100:.0f} % to {last * 100:.0f} % of VDD")
        return starts[begin], ends[end]

    def pulses(self):
        """Plate pulses as (rising 50 %, rising 90 %, falling 90 %), leaving out runts."""
        found = []
        falls = self.falling[MIDDLE]
        for rise in self.rising[MIDDLE]:
            after = np.searchsorted(falls, rise, "right")
            if after == falls.size:
                break
            try:
                found.append((rise, self.edge(rise, True)[1], self.edge(falls[after], False)[0]))
            except ClockError:
                continue
        return np.array(found).reshape(-1, 3)


# FIGURES
def measure(waves, vdd, skip=SKIP, supply=None, plate_load=None):
    """Clock figures; with the VDD current (supply, time and ivdd) and the plates' load capacitance in farads,
    also the VDD power over the same whole periods and the clock cells' own part of it."""
    waves = _check(waves, vdd)
    ck1, ck2, g1, g2, en = (Trace(name, waves["time"], waves[name], vdd) for name in NAMES)

    # Start-up
    if not en.rising[MIDDLE].size:
        raise ClockError("EN never rises through 50 % of VDD")
    enable = en.rising[MIDDLE][0]
    full = np.concatenate([ck1.rising[HIGH], ck2.rising[HIGH]])
    full = full[full > enable]
    if not full.size:
        raise ClockError("no plate rises through 90 % of VDD after EN")
    first = full.min()

    # Window of whole CK1 periods
    rises = ck1.rising[MIDDLE]
    rises = rises[rises > first][skip:]

    # A run that ends inside a CK1 rising edge leaves that edge out of the window
    while rises.size and not _completes(ck1, rises[-1]):
        rises = rises[:-1]
    periods = rises.size - 1
    if periods < MIN_PERIODS:
        raise ClockError(f"CK1 gives {max(periods, 0)} whole periods after the {skip} skipped, "
                         f"at least {MIN_PERIODS} are needed")
    start, stop = rises[0], rises[-1]
    period = (stop - start) / periods

    def anchors(trace, rising):
        middles = (trace.rising if rising else trace.falling)[MIDDLE]
        inside = middles[(middles >= start) & (middles < stop)]
        if inside.size != periods:
            direction = "rising" if rising else "falling"
            raise ClockError(f"{trace.name} has {inside.size} {direction} edges in the {periods} periods "
                             f"from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
        return inside

    # Plate edges
    edges = {(plate, rising): [plate.edge(middle, rising) for middle in anchors(plate, rising)]
             for plate in (ck1, ck2) for rising in (True, False)}
    edge_max = max(end - begin for pairs in edges.values() for begin, end in pairs)

    # Dead times
    dead = []
    for falling, rising in ((ck1, ck2), (ck2, ck1)):
        for middle in anchors(falling, False):
            nearest = rising.rising[MIDDLE][np.argmin(np.abs(rising.rising[MIDDLE] - middle))]
            dead.append(rising.edge(nearest, True)[0] - falling.edge(middle, False)[1])

    # Nesting
    on, off, missing = [], [], 0
    for gate, plate in ((g1, ck1), (g2, ck2)):
        margins, lost = _nesting(gate, plate, anchors(plate, True), stop)
        on += [margin[0] for margin in margins]
        off += [margin[1] for margin in margins]
        missing += lost

    figures = {
        "freq_mhz": 1e-6 / period,
        "period_ns": period * 1e9,
        "dead_min_ns": min(dead) * 1e9,
        "dead_max_pct": max(dead) / period * 100,
    }

    # Nest figures only with a gate pulse
    if on:
        figures["nest_min_ns"] = min(on + off) * 1e9
        figures["nest_on_min_ns"] = min(on) * 1e9
        figures["nest_off_min_ns"] = min(off) * 1e9
    figures["gate_missing"] = missing
    figures["edge_max_ns"] = edge_max * 1e9
    figures["t_start_ns"] = (first - enable) * 1e9
    if supply is not None or plate_load is not None:
        pvdd = supply_power(supply, vdd, start, stop)
        figures["pvdd_window_uw"] = pvdd * 1e6
        figures["own_uw"] = own_power(pvdd, plate_load, vdd, periods / (stop - start)) * 1e6
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise ClockError(f"figures {', '.join(bad)} are not finite")
    return figures


def supply_power(supply, vdd, start, stop):
    """Mean power that VDD delivers from start to stop; ngspice's i(vdd) is negative when it does."""
    if supply is None or "time" not in supply or "ivdd" not in supply:
        raise ClockError("no VDD current to integrate")
    try:
        return -vdd * power.average(supply["time"], supply["ivdd"], start, stop)
    except power.PowerError as error:
        raise ClockError(f"VDD current: {error}") from None


def own_power(pvdd, plate_load, vdd, freq):
    """VDD power less the energy that the plate loads take, plate_load * vdd^2 for each pulse of each plate."""
    if plate_load is None or not np.isfinite(plate_load) or plate_load <= 0:
        raise ClockError(f"the plate load must be a positive capacitance, not {plate_load}")
    return pvdd - plate_load * vdd ** 2 * freq


def plate_load(path):
    """Sum of both plates' load capacitance in farads, from the 'plate_load_pf = ' line that the bench prints."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ClockError(f"{path}: can't read the bench's log ({error})") from None
    found = [line for line in lines if line.startswith("plate_load_pf")]
    if len(found) != 1:
        raise ClockError(f"{path}: {len(found)} plate_load_pf lines, one is needed")
    match = re.fullmatch(r"plate_load_pf = (\S+)", found[0].strip())
    try:
        value = float(match.group(1)) if match else math.nan
    except ValueError:
        value = math.nan
    if not np.isfinite(value) or value <= 0:
        raise ClockError(f"{path}: not a plate load: {found[0].strip()!r}")
    return value * 1e-12


def _completes(trace, middle):
    try:
        trace.edge(middle, True)
    except ClockError:
        return False
    return True


def _nesting(gate, plate, window, stop):
    """Margins of the gate pulses that belong to the window's plate pulses, and how many of those plate pulses
    hold no gate pulse that reaches 90 % of VDD with both 10 % crossings inside the plate's span above 90 %."""
    rises, falls, highs = gate.rising[LOW], gate.falling[LOW], gate.rising[HIGH]
    pulses = plate.pulses()
    if not pulses.size:
        raise ClockError(f"{plate.name} has no full-swing pulse")

    # A gate pulse belongs to the plate pulse it overlaps most, or else to the nearest one, so
    # a gate that leads or trails its plate gives a negative margin rather than a whole period.
    margins = {middle: [] for middle in window}
    carried = set()
    for rise in rises:
        after = np.searchsorted(falls, rise, "right")
        if after == falls.size:
            if rise < stop:
                raise ClockError(f"{gate.name} rises at {rise * 1e9:.3f} ns and never falls through 10 % of VDD")
            continue
        fall = falls[after]
        if rise >= stop and rise > pulses[-1, 2]:
            continue  # past the window, where the run ends before its plate pulse completes
        overlap = np.minimum(fall, pulses[:, 2]) - np.maximum(rise, pulses[:, 1])
        middle, plate_on, plate_off = pulses[np.argmax(overlap)]
        if middle not in margins:
            continue
        margins[middle].append((rise - plate_on, plate_off - fall))

        # A pulse inside a plate span overlaps no other pulse of that plate, so it is assigned to its own
        high = np.searchsorted(highs, rise, "right")
        if high < highs.size and highs[high] < fall and plate_on <= rise and fall <= plate_off:
            carried.add(middle)

    found = [margin for pairs in margins.values() for margin in pairs]
    return found, len(margins) - len(carried)


def _check(waves, vdd):
    if not np.isfinite(vdd) or vdd <= 0:
        raise ClockError(f"VDD must be a positive number of volts, not {vdd}")
    missing = [name for name in ("time", *NAMES) if name not in waves]
    if missing:
        raise ClockError(f"no vector {', '.join(missing)} in the waveforms")
    vectors = [np.asarray(waves[name], dtype=float) for name in ("time", *NAMES)]
    if any(vector.shape != vectors[0].shape or vector.ndim != 1 for vector in vectors):
        raise ClockError("waveforms must be one-dimensional vectors of equal length")
    if vectors[0].size < 2:
        raise ClockError(f"a waveform needs at least 2 points, not {vectors[0].size}")
    if not all(np.isfinite(vector).all() for vector in vectors):
        raise ClockError("a waveform holds NaN or infinity")
    if (np.diff(vectors[0]) < 0).any():
        raise ClockError("time decreases in the waveforms")
    return dict(zip(("time", *NAMES), vectors))
