import ast
import operator
import re
from pathlib import Path

import numpy as np

from pumpgen.measure import power
from pumpgen.measure.clock import crossings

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


# START STATE
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
FUNCTIONS = {"min": min, "max": max}
START_LIMIT = 0.01  # V between a pump node's first sample and its .ic


def evaluate(text, names):
    """A deck's {expression} of numbers, parameters, + - * /, min and max."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS \
                and node.args and not node.keywords:
            return FUNCTIONS[node.func.id](*(value(argument) for argument in node.args))
        raise PumpError(f"can't evaluate {ast.unparse(node)!r} in {text!r}")

    try:
        tree = ast.parse(text.strip(), mode="eval")
    except SyntaxError:
        raise PumpError(f"can't parse the expression {text!r}") from None
    return value(tree.body)


def _value(text, names):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return evaluate(text[1:-1], names)
    return spice_number(text)


def deck_start(deck, names):
    """The .ic of a deck as {vector: volts}, its .param lines evaluated with the given names (vdd and the rest)."""
    path = Path(deck)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PumpError(f"{path}: can't read the deck: {error.strerror}") from None
    names = {key.lower(): value for key, value in names.items()}
    start = {}
    for line in lines:
        words = line.split()
        if not words or words[0].lower() not in (".param", ".ic"):
            continue
        for item in re.findall(r"(\S+?)\s*=\s*(\{[^}]*\}|\S+)", line[len(words[0]):]):
            key, text = item[0].lower(), item[1]
            if words[0].lower() == ".param":
                names[key] = _value(text, names)
            else:
                start[key] = _value(text, names)
    if not start:
        raise PumpError(f"{path}: the deck sets no .ic")
    return start


def start_state(waves, expected, limit=START_LIMIT):
    """Each node's first sample against its .ic; fails when one lies more than limit away."""
    found = {}
    for vector, level in expected.items():
        if vector not in waves:
            raise PumpError(f"no waveform {vector} for the start state")
        found[vector] = (float(np.asarray(waves[vector], dtype=float)[0]), level)
    wrong = {vector: first for vector, (first, level) in found.items() if not abs(first - level) <= limit}
    if wrong:
        listed = ", ".join(f"{vector} at {first:.4g} V against {found[vector][1]:.4g} V" for vector, first in wrong.items())
        raise PumpError(f"the run starts more than {limit * 1e3:g} mV from its .ic: {listed}")
    return found


# STEADY STATE
def drift(time, vout, start, stop, periods=PERIODS):
    """VOUT's mean over the last whole period of the window less its mean over the first."""
    period = (stop - start) / periods
    return power.average(time, vout, stop - period, stop) - power.average(time, vout, start, start + period)


def check_settled(figures, change):
    if not abs(change) * 1e3 <= figures["ripple_mv"] / 10:
        raise PumpError(f"VOUT moves {change * 1e3:.3g} mV between the first and last period of the window, more than "
                        f"a tenth of the {figures['ripple_mv']:.3g} mV ripple, so the run has not settled")


# SWITCHES
WITHIN = 0.3  # V: a switch counts as off once its gate is this close to the higher of its channel terminals
CONDUCTING = 0.1  # share of a switch's peak current above which it counts as conducting


def _wave(waves, vector):
    if vector == "0":
        return np.zeros_like(np.asarray(waves["time"], dtype=float))
    if vector not in waves:
        raise PumpError(f"no waveform {vector}")
    return np.asarray(waves[vector], dtype=float)


def _current(waves, switch):
    """The channel current from IN to OUT; the kit's ids is a magnitude, and flows from the higher terminal."""
    source, drain = _wave(waves, switch["in"]), _wave(waves, switch["out"])
    return np.where(drain > source, -1.0, 1.0) * np.abs(_wave(waves, switch["current"]))


def reverse_charge(waves, switch, start, stop):
    """Charge sent back from OUT to IN over the window."""
    current = _current(waves, switch)
    return -power.integral(waves["time"], np.minimum(current, 0.0), start, stop)


def turn_off(waves, switch, start, stop, vdd, within=WITHIN):
    """For each end of the switch's gate phase in the window, the time from the switch being off to its plate
    starting to fall, in s; negative when the plate moves first."""
    time = np.asarray(waves["time"], dtype=float)
    gate = _wave(waves, switch["gate"])
    top = np.maximum(_wave(waves, switch["in"]), _wave(waves, switch["out"]))
    ends = crossings(time, _wave(waves, switch["phase"]), 0.5 * vdd, False)
    ends = ends[(ends > start) & (ends < stop)]
    plate = crossings(time, _wave(waves, switch["plate"]), 0.9 * vdd, False)
    off = crossings(time, gate - top, -within, True)
    rises = crossings(time, _wave(waves, switch["phase"]), 0.5 * vdd, True)
    if not ends.size:
        raise PumpError(f"{switch['name']}: its gate phase never ends inside the window")
    margins = []
    for end in ends:
        # The plate edge of this pulse is the first fall after the phase rose, so a phase that is the plate itself
        # meets its own edge, which comes before its 50 % crossing
        began = rises[rises < end]
        moving = plate[plate > (began[-1] if began.size else start)]
        if not moving.size:
            raise PumpError(f"{switch['name']}: its plate never falls after the gate phase at {end * 1e9:.4g} ns")
        later = off[off > end]
        limit = rises[rises > end]
        done = later[0] if later.size else np.inf
        if np.interp(end, time, gate - top) >= -within:
            earlier = off[(off <= end) & (off > (began[-1] if began.size else start))]
            done = earlier[-1] if earlier.size else end  # already off when its phase ends
        if limit.size and done > limit[0]:
            done = limit[0]  # still on when the next phase begins: counted to there
        if not np.isfinite(done):
            done = time[-1]
        margins.append(moving[0] - done)
    return np.array(margins)


def well_offset(waves, switch, start, stop, vdd, share=CONDUCTING):
    """Largest rise of the well above the switch's source while its gate phase is high and it carries forward
    current above share of its peak.

    Only a rise raises |Vth|. A well below its source by the 0.1 V or so that the plate edge leaves it lowers |Vth|,
    and that junction draws no current to speak of. Once the phase has ended the rising gate lifts the well through
    the switch's gate capacitance, which is turn-off, not conduction.
    """
    time = np.asarray(waves["time"], dtype=float)
    current = _current(waves, switch)
    inside = (time >= start) & (time <= stop)
    peak = current[inside].max()
    if not peak > 0:
        raise PumpError(f"{switch['name']}: no forward current in the window")
    conducting = inside & (current > share * peak) & (_wave(waves, switch["phase"]) > 0.5 * vdd)
    if not conducting.any():
        raise PumpError(f"{switch['name']}: never conducts while its gate phase is high")
    return (_wave(waves, switch["well"])[conducting] - _wave(waves, switch["in"])[conducting]).max()


def load_figures(waves, vdd, iload, switches, periods=PERIODS):
    """Every figure of the load bench from its named waveforms, once the run has settled."""
    keys = {"vout": "v(vout)", "vdd": "v(vdd)", "ivdd": "i(vdd)", "ck1": "v(xdut.ck1)"}
    missing = [vector for vector in keys.values() if vector not in waves]
    if missing:
        raise PumpError(f"no waveform {', '.join(missing)}")
    figures = measure({"time": waves["time"], **{key: waves[vector] for key, vector in keys.items()}}, vdd, iload,
                      periods)
    time = np.asarray(waves["time"], dtype=float)
    start, stop = window(time, np.asarray(waves["v(xdut.ck1)"], dtype=float), vdd, periods)
    check_settled(figures, drift(time, np.asarray(waves["v(vout)"], dtype=float), start, stop, periods))
    if not switches:
        raise PumpError("no switch to measure")
    charge = iload * (stop - start) / periods
    reverse, margins, wells = {}, {}, {}
    for switch in switches:
        back = reverse_charge(waves, switch, start, stop) / periods
        reverse[switch["name"]] = 100 * back / charge if charge > 0 else (0.0 if back == 0 else np.inf)
        margins[switch["name"]] = turn_off(waves, switch, start, stop, vdd).min() * 1e9
        wells[switch["name"]] = well_offset(waves, switch, start, stop, vdd) * 1e3
    for name in reverse:
        figures[f"qrev_{name}_pc"] = reverse[name]
    figures["qrev_pc"] = max(reverse.values())
    for name in margins:
        figures[f"toff_{name}_ns"] = margins[name]
    figures["toff_margin_ns"] = min(margins.values())
    for name in wells:
        figures[f"well_{name}_mv"] = wells[name]
    figures["well_mv"] = max(wells.values())
    return figures
