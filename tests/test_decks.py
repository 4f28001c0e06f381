from pathlib import Path

import numpy as np
import pytest
import yaml

from pumpgen.netlist import sizing
from pumpgen.netlist import benches as decks
from pumpgen.measure import pump as pump_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "decks"
BLOCK = ROOT / "design" / "dickson_pump.yaml"
BENCHES = ["load", "startup", "light", "off"]


# COMMITTED BENCHES
@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        assert decks.main([str(folder)]) == 0
    return folder


def test_every_bench_written(written):
    assert sorted(path.stem for path in written.iterdir()) == sorted(BENCHES)


@pytest.mark.parametrize("bench", BENCHES)
def test_committed_bench_is_generated(written, bench):
    assert (written / f"{bench}.sp").read_text() == (ROOT / "benches" / f"{bench}.sp").read_text()


# NODES AND PROBES
def test_pump_nodes():
    assert decks.pump_nodes(BLOCK) == ["N1", "GATE1", "WELL1", "N2", "GATE2", "PU2", "WELL2", "VOUT", "GATE3", "BOOT",
                                       "PU3", "WELL3"]


def test_every_pump_node_has_a_start_level():
    assert set(decks.pump_nodes(BLOCK)) <= set(decks.start_levels(ROOT / decks.START))


def test_node_without_a_start_level_fails():
    with pytest.raises(sizing.SizingError, match="no start level for GA"):
        decks.load_deck(ROOT / "tests" / "cases" / "stress" / "pump.yaml", ROOT / decks.START)
    with pytest.raises(sizing.SizingError, match="no start level for GATE3$"):
        decks.load_deck(BLOCK, CASES / "start" / "no_gate3.yaml")


@pytest.mark.parametrize("case", ["garbled", "two_terms", "text_term", "absent"])
def test_broken_start_levels_fail(case):
    path = CASES / "start" / f"{case}.yaml"
    assert path.is_file() == (case != "absent")
    with pytest.raises(sizing.SizingError, match="start levels"):
        decks.start_levels(path)


def test_block_without_a_stage_fails():
    with pytest.raises(sizing.SizingError, match="holds no stage"):
        decks.stages(ROOT / "tests" / "cases" / "block" / "good" / "pair.yaml")


def test_ports_are_probed_at_the_bench_level():
    assert decks.probe("VOUT") == "v(vout)"
    assert decks.probe("vdd") == "v(vdd)"
    assert decks.probe("VSS") == "0"
    assert decks.probe("N1") == "v(xdut.n1)"
    assert decks.probe("CAS", "stage2") == "v(xdut.xstage2.cas)"


@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_load_start_levels(vdd):
    start = pump_figures.deck_start(ROOT / "benches" / "load.sp", {"vdd": vdd, "iload": 20e-6, "cload": 10e-12})
    fits = yaml.safe_load((ROOT / "benches" / "load_start.yaml").read_text())
    assert sorted(start) == sorted(decks.probe(net) for net in fits)
    for net, (a, b, c) in fits.items():
        # The output stage's nodes start 60 mV over their fit
        high = 0.06 if net in ("VOUT", "GATE3", "PU3", "WELL3") else 0.0
        assert start[decks.probe(net)] == pytest.approx(a * vdd * vdd + b * vdd + c + high, abs=1e-9), net


@pytest.mark.parametrize("bench", ["startup", "light"])
def test_runs_from_zero_start_at_zero(bench):
    start = pump_figures.deck_start(ROOT / "benches" / f"{bench}.sp", {"vdd": 1.2})
    assert sorted(start) == sorted(decks.probe(net) for net in decks.pump_nodes(BLOCK))
    assert set(start.values()) == {0.0}


# SWITCHES
def test_switches():
    found = {switch["name"]: switch for switch in decks.switches(BLOCK)}
    assert list(found) == ["stage1", "stage2", "output"]
    assert found["stage1"] == {"name": "stage1", "in": "v(vdd)", "out": "v(xdut.n1)", "gate": "v(xdut.gate1)",
                               "well": "v(xdut.well1)", "phase": "v(xdut.g2)", "plate": "v(xdut.ck2)",
                               "current": "@n.xdut.xstage1.xmswitch.nsg13_hv_pmos[ids]"}
    assert found["stage2"] == {"name": "stage2", "in": "v(xdut.n1)", "out": "v(xdut.n2)", "gate": "v(xdut.gate2)",
                               "well": "v(xdut.well2)", "phase": "v(xdut.g1)", "plate": "v(xdut.ck1)",
                               "current": "@n.xdut.xstage2.xmswitch.nsg13_hv_pmos[ids]"}

    # The output pull-down takes BOOT, which boot lifts from G2
    assert found["output"] == {"name": "output", "in": "v(xdut.n2)", "out": "v(vout)", "gate": "v(xdut.gate3)",
                               "well": "v(xdut.well3)", "phase": "v(xdut.g2)", "plate": "v(xdut.ck2)",
                               "current": "@n.xdut.xoutput.xmswitch.nsg13_hv_pmos[ids]"}


def test_lifted_gate_phase():
    switches = decks.switches(CASES / "gate_lift" / "pump.yaml")
    found = [(switch["name"], switch["phase"], switch["plate"]) for switch in switches]
    assert found == [("first", "v(xdut.g2)", "v(xdut.ck2)"), ("second", "v(xdut.g1)", "v(xdut.ck1)")]


@pytest.mark.parametrize("case", ["node_lift", "unlifted"])
def test_pull_down_without_a_gate_phase_fails(case):
    with pytest.raises(sizing.SizingError, match="pull-down of second takes no gate phase"):
        decks.switches(CASES / case / "pump.yaml")


def test_load_bench_saves_every_switch():
    text = (ROOT / "benches" / "load.sp").read_text()
    written = next(line for line in text.splitlines() if line.startswith("wrdata")).split()[2:]
    for switch in decks.switches(BLOCK):
        assert {switch[key] for key in ("in", "out", "gate", "well", "phase", "plate", "current")} <= set(written)
    assert written[:4] == ["v(vout)", "v(vdd)", "i(vdd)", "v(xdut.ck1)"]


# START LEVEL FIT
def test_fit_hand_value():
    # -1.5 vdd^2 + 5 vdd - 2.5 through the three supplies
    points = {vdd: -1.5 * vdd * vdd + 5 * vdd - 2.5 for vdd in (1.32, 1.08, 1.2)}
    assert decks.fit({"N1": points}) == {"N1": [-1.5, 5.0, -2.5]}


def test_fit_needs_three_supplies():
    with pytest.raises(sizing.SizingError, match="three supplies"):
        decks.fit({"N1": {1.08: 1.9, 1.2: 2.1}})


def write_named(path, waves):
    names = [name for name in waves if name != "time"]
    rows = np.column_stack([vector for name in names for vector in (waves["time"], waves[name])])
    np.savetxt(path, rows, fmt="%.10e", header=" ".join(f"time {name}" for name in names), comments="")


def settled_waves(vdd):
    """CK1 rises over 2 ns at 10 ns and at 50 ns. The n-th pump node sits at 2 VDD until 40 ns, then at
    2 VDD + n/10 V at 50 ns, rising 0.1 V/ns."""
    time = np.arange(10001) * 1e-11
    ns = time * 1e9
    waves = {"time": time, "v(xdut.ck1)": np.interp(ns, [0, 10, 12, 30, 32, 50, 52, 100],
                                                     [0, 0, vdd, vdd, 0, 0, vdd, vdd])}
    for number, net in enumerate(decks.pump_nodes(BLOCK)):
        waves[decks.probe(net)] = np.where(ns < 40, 2 * vdd, 2 * vdd + number / 10 + 0.1 * (ns - 50))
    return waves


def test_settled_levels_hand_value(tmp_path):
    folders = []
    for name, vdd in (("ss_cold", 1.08), ("tt", 1.2), ("ff_hot", 1.32)):
        (tmp_path / name).mkdir()
        write_named(tmp_path / name / "load_waves.txt", settled_waves(vdd))
        folders.append(tmp_path / name)
    found = decks.settled_levels(folders, BLOCK)
    assert list(found) == decks.pump_nodes(BLOCK)

    # The last CK1 rise passes 10 % of VDD at 50.2 ns
    for number, net in enumerate(found):
        assert found[net] == pytest.approx({vdd: 2 * vdd + number / 10 + 0.02 for vdd in (1.08, 1.2, 1.32)}), net
    assert decks.fit(found)["N2"] == pytest.approx([0.0, 2.0, 0.32], abs=1e-4)


def test_settled_levels_need_a_corner_folder(tmp_path):
    (tmp_path / "run1").mkdir()
    write_named(tmp_path / "run1" / "load_waves.txt", settled_waves(1.2))
    with pytest.raises(sizing.SizingError, match="does not start with a corner"):
        decks.settled_levels([tmp_path / "run1"], BLOCK)
