from pathlib import Path

import pytest

from pumpgen.measure import power
from pumpgen.model import analysis, ideal_bench
from pumpgen.model.ideal_bench import VDD, Point

ROOT = Path(__file__).resolve().parent.parent
GRID = ideal_bench.grid()


@pytest.fixture(scope="session")
def runs(tmp_path_factory):
    points = GRID + ideal_bench.parasitic_pair("pulse") + [Point(1, 0.05, 0.1, 0.05), Point(4, 0.05, 0.1, 0.05)]
    folder = tmp_path_factory.mktemp("analysis")
    return folder, ideal_bench.run_all(points, folder)


# COMMITTED DECKS
def test_committed_decks_are_generated():
    committed = ROOT / "benches" / "analysis"
    for point in GRID + ideal_bench.parasitic_pair("switches"):
        assert (committed / f"{point.name}.cir").read_text() == ideal_bench.deck(point)
    cases = ROOT / "tests" / "cases" / "analysis"
    for point in ideal_bench.parasitic_pair("pulse"):
        assert (cases / f"{point.name}.cir").read_text() == ideal_bench.deck(point)


def test_switches_open_before_each_plate_edge():
    text = ideal_bench.deck(Point(3, 0.05, 0.0, 0.05))
    assert ideal_bench.SWITCH_GAP > ideal_bench.PLATE_GAP + ideal_bench.RISE
    assert "SH1 vdd p1 plb 0 ideal" in text and "SL1 p1 0 pla 0 ideal" in text
    assert "CP4 out 0 4e-13" in text


# MODEL AGAINST SIMULATION
@pytest.mark.parametrize("point", GRID + [Point(1, 0.05, 0.1, 0.05), Point(4, 0.05, 0.1, 0.05)],
                         ids=lambda point: point.name)
def test_simulation_meets_the_model(runs, point):
    figures = runs[1][point]
    model = analysis.predict(point.stages, point.alpha, point.beta, point.x, vdd=VDD)
    assert abs(figures["vout_trough_v"] - model["vout_trough"]) < 0.01 * VDD
    assert abs(figures["vout_mean_v"] - model["vout_mean"]) < 0.01 * VDD
    assert abs(figures["efficiency_pct"] - 100 * model["efficiency"]) < 1.0


@pytest.mark.parametrize("point", GRID, ids=lambda point: point.name)
def test_three_input_powers_agree(runs, point):
    figures = runs[1][point]
    assert figures["pin_dc_uw"] == pytest.approx(figures["pin_uw"], rel=0.02)
    assert figures["pin_model_uw"] == pytest.approx(figures["pin_uw"], rel=0.02)


def test_power_module_reads_the_same_input_power(runs):
    folder, results = runs
    point = Point(3, 0.1, 0.0, 0.05)
    vectors = power.read_raw(folder / point.name / "bench.raw")
    period = 2 * point.phase_time
    weighted = power.average_power(vectors["time"], vectors["v(vdd)"], -vectors["i(vdd)"], period,
                                   ideal_bench.WINDOW)
    assert weighted * 1e6 == pytest.approx(results[point]["pin_uw"], rel=5e-3)


# PARASITIC LOSS OF THE PLATE DRIVE
def test_parasitic_loss_is_drawn_from_vdd(runs):
    results = runs[1]
    plain, loaded = ideal_bench.parasitic_pair("switches")
    predicted = results[loaded]["pin_model_uw"] - results[plain]["pin_model_uw"]
    simulated = results[loaded]["pin_uw"] - results[plain]["pin_uw"]
    assert simulated == pytest.approx(predicted, rel=0.05)


def test_pulse_clock_hides_the_parasitic_loss(runs):
    results = runs[1]
    plain, loaded = ideal_bench.parasitic_pair("pulse")
    predicted = results[loaded]["pin_model_uw"] - results[plain]["pin_model_uw"]
    simulated = results[loaded]["pin_uw"] - results[plain]["pin_uw"]
    assert simulated < 0.1 * predicted


# REPORT
def test_deviation_sign_and_worst_point():
    low, high = Point(2, 0.0, 0.0, 0.05), Point(3, 0.0, 0.0, 0.05)
    figures = {}
    for point, shift in ((low, -0.006), (high, 0.003)):
        model = analysis.predict(point.stages, point.alpha, point.beta, point.x, vdd=VDD)
        figures[point] = {"vout_trough_v": model["vout_trough"] + shift, "vout_mean_v": model["vout_mean"],
                          "efficiency_pct": 100 * model["efficiency"], "pin_uw": 101.0, "pin_model_uw": 100.0}
    table = ideal_bench.deviations(figures)
    assert table[low]["trough"] == pytest.approx(-0.5)
    assert table[high]["power"] == pytest.approx(1.0)
    assert ideal_bench.worst(table, "trough") == low
    assert ideal_bench.worst({high: table[high], low: table[low]}, "trough") == low
    table[high]["trough"] = 0.7
    assert ideal_bench.worst(table, "trough") == high


# FAILURES
def test_garbled_figure_fails():
    with pytest.raises(ideal_bench.BenchError):
        ideal_bench.parse("pin_uw = 12.x4\n")


def test_missing_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ideal_bench, "deck", lambda point: "empty deck\nR1 a 0 1\n.end\n")
    with pytest.raises(ideal_bench.BenchError, match="missing"):
        ideal_bench.run(Point(2, 0.0, 0.0, 0.05), tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ideal_bench.BenchError, match="did not run"):
        ideal_bench.run(Point(2, 0.0, 0.0, 0.05), tmp_path)


def test_unknown_clock_fails():
    with pytest.raises(ideal_bench.BenchError):
        ideal_bench.deck(Point(2, 0.0, 0.0, 0.05, "ring"))
