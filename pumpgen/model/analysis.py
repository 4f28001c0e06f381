from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np
import sympy as sp

ALPHA, BETA, X = sp.symbols("alpha beta x", nonnegative=True)
PHASES = ("A", "B")  # A is the document's time n, B its time n'


class AnalysisError(ValueError):
    """A model input that has no meaning, such as zero stages."""


# PHASE RULES
def bottom_high(k, phase):
    """Stage capacitor k (1 to N) has its bottom plate at VDD: even ones in phase A, odd ones in phase B."""
    return (k % 2 == 0) == (phase == "A")


def switch_closed(j, phase):
    """Switch j joins node j-1 to node j (node 0 is VDD, node N+1 the output): odd ones close in phase A."""
    return (j % 2 == 1) == (phase == "A")


def output_phase(stages):
    """The phase in which the output switch is open and the output capacitor alone carries the load."""
    return "B" if switch_closed(stages + 1, "A") else "A"


# PUMP MODEL
@dataclass(frozen=True)
class Pump:
    """N stage capacitors C with Cp on every node, the output too; ideal switches with a fixed drop Vd.

    Each phase lasts T. At its start the bottom plates step, the closed switches share charge at once, and the load
    then draws Iout for the rest of the phase. Values may be numbers or sympy expressions.
    """

    stages: int
    c: object = 1
    cp: object = 0
    vdd: object = 1
    vd: object = 0
    iout: object = 0
    phase_time: object = 1
    cout: object = None  # output capacitor; the document takes it equal to C

    def __post_init__(self):
        if not isinstance(self.stages, int) or self.stages < 1:
            raise AnalysisError(f"a pump has one stage at least, not {self.stages!r}")

    def capacitance(self, node):
        return (self.c if self.cout is None or node <= self.stages else self.cout) + self.cp

    def edge(self, voltages, phase):
        step = self.vdd * self.c / (self.c + self.cp)
        stepped = list(voltages)
        for k in range(1, self.stages + 1):
            stepped[k - 1] += step if bottom_high(k, phase) else -step
        return stepped

    def share(self, voltages, phase):
        """Node voltages after the closed switches settle, and the charge drawn from VDD through switch 1."""
        shared, drawn = list(voltages), 0
        for j in range(1, self.stages + 2):
            if not switch_closed(j, phase):
                continue
            if j == 1:
                drawn = self.capacitance(1) * (self.vdd - self.vd - shared[0])
                shared[0] = self.vdd - self.vd
                continue
            upper, lower = self.capacitance(j - 1), self.capacitance(j)
            low = (upper * shared[j - 2] + lower * shared[j - 1] - upper * self.vd) / (upper + lower)
            shared[j - 2], shared[j - 1] = low + self.vd, low
        return shared, drawn

    def load(self, voltages, phase):
        charge = self.iout * self.phase_time
        drained = list(voltages)
        out = self.stages
        if switch_closed(self.stages + 1, phase):
            total = self.capacitance(out) + self.capacitance(out + 1)
            drained[out - 1] -= charge / total
            drained[out] -= charge / total
        else:
            drained[out] -= charge / self.capacitance(out + 1)
        return drained

    def phase(self, voltages, phase):
        """One phase: returns the voltages after sharing, at its end, and the charge drawn from VDD in it."""
        shared, drawn = self.share(self.edge(voltages, phase), phase)
        end = self.load(shared, phase)
        for k in range(1, self.stages + 1):
            if bottom_high(k, phase):
                drawn += self.c * (self.vdd - end[k - 1] + voltages[k - 1])
        return shared, end, drawn

    def period(self, voltages):
        """From the end of phase B to the end of the next phase B."""
        shared_a, end_a, drawn_a = self.phase(voltages, "A")
        shared_b, end_b, drawn_b = self.phase(end_a, "B")
        return {"A": (shared_a, end_a), "B": (shared_b, end_b)}, end_b, drawn_a + drawn_b

    def stored_energy(self, voltages, phase):
        energy = 0
        for node, voltage in enumerate(voltages, 1):
            bottom = self.vdd if node <= self.stages and bottom_high(node, phase) else 0
            plate = self.c if node <= self.stages else (self.c if self.cout is None else self.cout)
            energy += plate * (voltage - bottom) ** 2 / 2 + self.cp * voltage ** 2 / 2
        return energy


# STATE SPACE
def _symbols(stages):
    return sp.symbols(f"v1:{stages + 2}")


def update(stages):
    """The ideal pump's update from time n to time n+1: V(n+1) = M V(n) + b Vdd, all N+1 nodes at the end of phase A."""
    pump = Pump(stages, c=sp.Integer(1), vdd=sp.Integer(1))
    state = _symbols(stages)
    _, end_b, _ = pump.phase(list(state), "B")
    _, end_a, _ = pump.phase(end_b, "A")
    matrix = sp.Matrix([[sp.expand(value).coeff(symbol) for symbol in state] for value in end_a])
    offset = sp.Matrix([sp.expand(value).subs({symbol: 0 for symbol in state}) for value in end_a])
    return matrix, offset


def state_nodes(stages):
    """Nodes that carry the state at time n: one per group joined in phase A, the node tied to VDD left out."""
    nodes = []
    for node in range(1, stages + 2):
        if node == 1 and switch_closed(1, "A"):
            continue
        if node <= stages and switch_closed(node + 1, "A"):
            continue
        nodes.append(node)
    return nodes


def reduced_update(stages):
    """The update on the state nodes alone, as the document writes it for N = 3 (V1 and Vo)."""
    matrix, offset = update(stages)
    nodes = state_nodes(stages)
    state = _symbols(stages)
    full = []
    for node in range(1, stages + 2):
        if node == 1 and switch_closed(1, "A"):
            full.append(sp.Integer(1))
        else:
            group = node + 1 if node <= stages and switch_closed(node + 1, "A") else node
            full.append(state[group - 1])
    following = matrix * sp.Matrix(full) + offset
    rows = [sp.expand(following[node - 1]) for node in nodes]
    chosen = [state[node - 1] for node in nodes]
    reduced = sp.Matrix([[row.coeff(symbol) for symbol in chosen] for row in rows])
    constant = sp.Matrix([row.subs({symbol: 0 for symbol in chosen}) for row in rows])
    return reduced, constant, nodes


def eigenvalues(stages):
    """Eigenvalues of the reduced update; every one lies inside the unit circle."""
    reduced, _, _ = reduced_update(stages)
    found = []
    for value, count in reduced.eigenvals().items():
        found += [sp.nsimplify(sp.simplify(value))] * count
    return sorted(found, key=lambda value: float(sp.re(value)), reverse=True)


def node_sequence(stages, steps, vdd=1.0):
    """State node voltages at times 0 to steps, from every state node at zero, ideal pump."""
    reduced, constant, _ = reduced_update(stages)
    matrix = np.array(reduced, dtype=float)
    offset = np.array(constant, dtype=float).ravel() * vdd
    state = np.zeros(len(offset))
    sequence = [state]
    for _ in range(steps):
        state = matrix @ state + offset
        sequence.append(state)
    return np.array(sequence)


def limit(stages):
    """Steady state of the ideal update, in units of Vdd, for the state nodes."""
    reduced, constant, _ = reduced_update(stages)
    return list((sp.eye(reduced.rows) - reduced).solve(constant))


# TRANSIENT ENERGY
def transient_energy(stages, periods=400):
    """Energy supplied, stored and lost while the ideal pump charges from every capacitor empty, in C*Vdd^2."""
    pump = Pump(stages)
    voltages = [1.0 if bottom_high(k, "B") else 0.0 for k in range(1, stages + 1)] + [0.0]  # empty: node at its plate
    supplied = 0.0
    for _ in range(periods):
        _, voltages, drawn = pump.period(voltages)
        supplied += drawn
    stored = pump.stored_energy(voltages, "B")
    return {"supplied": supplied, "stored": stored, "lost": supplied - stored}


def transient_loss_closed_form(stages):
    """Energy lost in the switches, equal to the energy finally stored: sum of k^2/2 over k = 1 to N+1."""
    n = sp.Integer(stages)
    return (n + 1) * (n + 2) * (2 * n + 3) / 12


# STEADY STATE
@lru_cache(maxsize=None)
def steady_state(stages, output=None):
    """Node voltages and input charge in units of Vdd and C*Vdd, symbolic in alpha, beta and x.

    output is the output capacitor in units of C (default: C, as in the document), or sympy.oo for a large one.
    """
    large = output is sp.oo
    cout = None if output is None or large else sp.sympify(output)
    pump = Pump(stages, c=sp.Integer(1), cp=ALPHA, vdd=sp.Integer(1), vd=BETA, iout=X, cout=cout)
    if large:
        pump = replace(pump, cout=sp.Symbol("K", positive=True))
    state = list(_symbols(stages))
    phases, end, drawn = pump.period(state)
    solution = sp.solve([sp.Eq(after, before) for after, before in zip(end, state)], state, dict=True)
    if len(solution) != 1:
        raise AnalysisError(f"no unique steady state for N = {stages}")
    solution = solution[0]

    def settle(value):
        value = sp.simplify(value.subs(solution))
        return sp.simplify(sp.limit(value, sp.Symbol("K", positive=True), sp.oo)) if large else value

    isolated = output_phase(stages)
    joined = "A" if isolated == "B" else "B"
    out = stages
    found = {
        "start": [settle(symbol) for symbol in state],
        "nodes": [settle(value) for value in phases["A"][1]],
        "trough": settle(phases[isolated][1][out]),
        "peak": settle(phases[joined][1][out]),
        "charge": settle(drawn),
    }
    mean = sum((phases[name][0][out] + phases[name][1][out]) / 2 for name in PHASES) / 2
    found["mean"] = settle(mean)
    return found


def efficiency(stages, sample="peak", output=None):
    """Output power over power from VDD, with the output voltage read at trough, peak or mean."""
    found = steady_state(stages, output)
    if sample not in ("trough", "peak", "mean"):
        raise AnalysisError(f"no output sample {sample!r}")
    return sp.simplify(2 * X * found[sample] / found["charge"])


# DOCUMENT FORMS
def document_vout(stages):
    """The document's steady-state output for N = 3, written for N: (N+1)(1-beta) - N*alpha/(1+alpha) - (2N+1)x/(1+alpha)."""
    n = sp.Integer(stages)
    return (n + 1) * (1 - BETA) - n * ALPHA / (1 + ALPHA) - (2 * n + 1) * X / (1 + ALPHA)


def document_efficiency(stages):
    """The document's efficiency with the layout of its fraction restored and x squared in the 4N term."""
    n = sp.Integer(stages)
    numerator = n * ALPHA + 2 * (n + 1) * (1 + ALPHA) * BETA * X + 4 * n * X ** 2
    denominator = n * ALPHA + 2 * (n + 1 + ALPHA) * X
    return 1 - numerator / denominator


def sizing_drop(stages, iout, frequency, c, cp):
    """Load drop with a large output capacitor and a clock period of 1/f: N*Iout/(f(C+Cp))."""
    return stages * iout / (frequency * (c + cp))


@lru_cache(maxsize=None)
def _numeric(stages, key, output=None):
    if key == "efficiency":
        expression = efficiency(stages, "mean", output)
    else:
        expression = steady_state(stages, output)[key]
    return sp.lambdify((ALPHA, BETA, X), expression, "numpy")


@lru_cache(maxsize=None)
def _start(stages):
    return sp.lambdify((ALPHA, BETA, X), steady_state(stages)["start"], "numpy")


def steady_state_numbers(stages, alpha, beta, x):
    """Node voltages in units of Vdd at the start of phase A in steady state, output last."""
    return [float(value) for value in _start(stages)(alpha, beta, x)]


def predict(stages, alpha, beta, x, vdd=1.0, output=None):
    """Numbers for one point: output trough, peak and mean in V, input energy per period in C*Vdd^2, efficiency."""
    if stages < 1:
        raise AnalysisError(f"a pump has one stage at least, not {stages}")
    values = {key: float(_numeric(stages, key, output)(alpha, beta, x)) for key in ("trough", "peak", "mean", "charge")}
    return {
        "vout_trough": values["trough"] * vdd,
        "vout_peak": values["peak"] * vdd,
        "vout_mean": values["mean"] * vdd,
        "input_energy": values["charge"],
        "efficiency": float(_numeric(stages, "efficiency", output)(alpha, beta, x)),
    }
