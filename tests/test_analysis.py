import numpy as np
import pytest
import sympy as sp

from pumpgen.model import analysis
from pumpgen.model.analysis import ALPHA, BETA, X


# DIRECT CHARGE CONSERVATION
def direct_period(stages, voltages):
    """One period of the ideal pump from the charge on each plate, written apart from the analysis module."""
    nodes = stages + 1
    charge_plate = np.ones(nodes)
    bottoms = {"A": [float(k % 2 == 0) for k in range(1, nodes)] + [0.0],
               "B": [float(k % 2 == 1) for k in range(1, nodes)] + [0.0]}
    top = np.array(voltages, dtype=float)
    previous = "B"
    for phase in ("A", "B"):
        charge = charge_plate * (top - np.array(bottoms[previous]))
        closed = [j for j in range(1, nodes + 1) if (j % 2 == 1) == (phase == "A")]
        groups = [[j - 1, j] if j > 1 else [j] for j in closed]
        grouped = {node for group in groups for node in group}
        groups += [[node] for node in range(1, nodes + 1) if node not in grouped]
        for group in groups:
            if group == [1] and 1 in closed:
                top[0] = 1.0
                continue
            total = sum(charge[node - 1] + bottoms[phase][node - 1] for node in group)
            for node in group:
                top[node - 1] = total / len(group)
        previous = phase
    return top


def direct_matrix(stages):
    base = direct_period(stages, np.zeros(stages + 1))
    columns = [direct_period(stages, np.eye(stages + 1)[k]) - base for k in range(stages + 1)]
    return np.array(columns).T


# STATE SPACE
def test_reduced_update_is_the_documents_for_three_stages():
    matrix, offset, nodes = analysis.reduced_update(3)
    half, quarter = sp.Rational(1, 2), sp.Rational(1, 4)
    assert matrix == sp.Matrix([[half, quarter], [half, half]])
    assert offset == sp.Matrix([half, half])
    assert nodes == [3, 4]


def test_eigenvalues_for_three_stages():
    assert analysis.eigenvalues(3) == [(2 + sp.sqrt(2)) / 4, (2 - sp.sqrt(2)) / 4]


@pytest.mark.parametrize("stages", [1, 2, 4])
def test_eigenvalues_match_the_direct_matrix(stages):
    direct = np.linalg.eigvals(direct_matrix(stages))
    nonzero = sorted(value.real for value in direct if abs(value) > 1e-9)
    found = sorted(float(value) for value in analysis.eigenvalues(stages))
    assert np.allclose(nonzero, found, atol=1e-9)


def test_limits_for_three_stages():
    assert analysis.limit(3) == [3, 4]


@pytest.mark.parametrize("stages", [1, 2, 3, 4, 5])
def test_output_limit_is_n_plus_one(stages):
    assert analysis.limit(stages)[-1] == stages + 1
    sequence = analysis.node_sequence(stages, 1000)
    assert sequence[-1][-1] == pytest.approx(stages + 1, abs=1e-9)


def test_sequence_follows_the_documents_recursion():
    first, output = 0.0, 0.0
    sequence = analysis.node_sequence(3, 12)
    for step in range(1, 13):
        first, output = (2 * first + output + 2) / 4, (first + output + 1) / 2
        assert sequence[step] == pytest.approx([first, output], abs=1e-12)


# TRANSIENT ENERGY
def test_transient_energy_for_three_stages():
    energy = analysis.transient_energy(3)
    assert energy["lost"] == pytest.approx(15, rel=1e-9)
    assert energy["stored"] == pytest.approx(15, rel=1e-9)
    assert energy["supplied"] == pytest.approx(30, rel=1e-9)


@pytest.mark.parametrize("stages", [1, 2, 4, 5])
def test_transient_loss_closed_form(stages):
    energy = analysis.transient_energy(stages)
    closed = float(analysis.transient_loss_closed_form(stages))
    assert energy["lost"] == pytest.approx(closed, rel=1e-9)
    assert energy["stored"] == pytest.approx(closed, rel=1e-9)


# STEADY STATE
def test_output_coefficients_for_three_stages():
    trough = analysis.steady_state(3)["trough"]
    assert sp.simplify(trough - (4 - 4 * BETA - 3 * ALPHA / (1 + ALPHA) - 7 * X / (1 + ALPHA))) == 0


def test_load_coefficient_takes_t_as_one_phase():
    period = 50e-9
    c, cp, iout = 8e-12, 0.4e-12, 20e-6
    loaded = analysis.Pump(3, c=c, cp=cp, vdd=1.2, iout=iout, phase_time=period / 2)
    state = [0.0] * 4
    for _ in range(400):
        phases, state, _ = loaded.period(state)
    unloaded = analysis.Pump(3, c=c, cp=cp, vdd=1.2, phase_time=period / 2)
    idle = [0.0] * 4
    for _ in range(400):
        idle_phases, idle, _ = unloaded.period(idle)
    drop = idle_phases["A"][1][3] - phases["A"][1][3]
    assert drop / ((period / 2) * iout / (c + cp)) == pytest.approx(7, rel=1e-6)


@pytest.mark.parametrize("stages", [1, 2, 3, 4])
def test_output_matches_the_general_form(stages):
    assert sp.simplify(analysis.steady_state(stages)["trough"] - analysis.document_vout(stages)) == 0


def test_inner_node_drop_coefficient_for_three_stages():
    node = analysis.steady_state(3)["nodes"][1]
    assert sp.simplify(sp.diff(node, BETA)) == -2


@pytest.mark.xfail(strict=True, reason="charge balance gives 2*Cp/(C+Cp) for V1 where the copy shows "
                                       "3*Cp/(2(C+Cp)); the copy's V1 is (Vout + 2Vdd)/2 of the ideal pump")
def test_inner_node_parasitic_coefficient_for_three_stages():
    node = analysis.steady_state(3)["nodes"][1]
    assert sp.simplify(node.subs({BETA: 0, X: 0}) - (3 - sp.Rational(3, 2) * ALPHA / (1 + ALPHA))) == 0


@pytest.mark.xfail(strict=True, reason="charge balance gives 4*T*Iout/(C+Cp) for V1 where the copy shows "
                                       "7*T*Iout/(2(C+Cp))")
def test_inner_node_load_coefficient_for_three_stages():
    node = analysis.steady_state(3)["nodes"][1]
    assert sp.simplify(node.subs({BETA: 0, ALPHA: 0}) - (3 - sp.Rational(7, 2) * X)) == 0


# EFFICIENCY
@pytest.mark.parametrize("stages", [1, 2, 3, 4])
def test_efficiency_matches_the_document(stages):
    assert sp.simplify(analysis.efficiency(stages, "peak") - analysis.document_efficiency(stages)) == 0


@pytest.mark.parametrize("stages", [2, 3])
def test_efficiency_terms(stages):
    n = stages
    loss = sp.factor(1 - analysis.efficiency(stages, "peak"))
    numerator, denominator = sp.fraction(sp.together(loss))
    ratio = sp.simplify(numerator / (n * ALPHA + 2 * (n + 1) * (1 + ALPHA) * BETA * X + 4 * n * X ** 2))
    assert ratio.free_symbols == set()
    assert sp.simplify(denominator / ratio - (n * ALPHA + 2 * (n + 1 + ALPHA) * X)) == 0


@pytest.mark.xfail(strict=True, reason="the derivation gives 4N*x**2; the copy shows 4Nx, having lost the "
                                       "exponent with the layout of the fraction")
def test_efficiency_term_as_printed():
    loss = 1 - analysis.efficiency(3, "peak")
    printed = (3 * ALPHA + 8 * (1 + ALPHA) * BETA * X + 12 * X) / (3 * ALPHA + 2 * (4 + ALPHA) * X)
    assert sp.simplify(loss - printed) == 0


def test_efficiency_limits():
    ideal = analysis.efficiency(3, "peak").subs({ALPHA: 0, BETA: 0})
    assert sp.limit(ideal, X, 0) == 1
    assert sp.limit(analysis.efficiency(3, "peak").subs({BETA: 0, ALPHA: sp.Rational(1, 10)}), X, 0) == 0
    assert sp.simplify(analysis.steady_state(3)["trough"].subs({ALPHA: 0, BETA: 0, X: 0})) == 4


def test_samples_order():
    values = analysis.predict(3, 0.05, 0.1, 0.05)
    assert values["vout_trough"] < values["vout_mean"] < values["vout_peak"]


def test_hand_calculation_at_one_point():
    values = analysis.predict(3, 0.05, 0.1, 0.05, vdd=1.2)
    assert values["vout_trough"] == pytest.approx(1.2 * (3.6 - 0.15 / 1.05 - 0.35 / 1.05), rel=1e-12)
    energy = (3 * 0.05 + 2 * (4 + 0.05) * 0.05) / 1.05
    assert values["input_energy"] == pytest.approx(energy, rel=1e-12)
    assert values["efficiency"] == pytest.approx(2 * 0.05 * values["vout_mean"] / 1.2 / energy, rel=1e-12)


# SIZING FORM
@pytest.mark.parametrize("stages", [2, 3])
def test_sizing_form_with_a_large_output_capacitor(stages):
    mean = analysis.steady_state(stages, sp.oo)["mean"]
    drop = sp.simplify((stages + 1) - stages * ALPHA / (1 + ALPHA) - mean.subs(BETA, 0))
    frequency, iout, c, vdd = sp.symbols("f I_out C V_dd", positive=True)
    x = iout / (2 * frequency) / (c * vdd)
    volts = sp.simplify(drop.subs(X, x) * vdd)
    assert sp.simplify(volts - analysis.sizing_drop(stages, iout, frequency, c, ALPHA * c)) == 0


# INPUTS
def test_no_stages_fails():
    with pytest.raises(analysis.AnalysisError):
        analysis.Pump(0)
    with pytest.raises(analysis.AnalysisError):
        analysis.predict(0, 0.1, 0.0, 0.05)


def test_unknown_sample_fails():
    with pytest.raises(analysis.AnalysisError):
        analysis.efficiency(3, "median")
