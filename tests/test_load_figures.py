import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pumpgen.netlist import benches as decks
from pumpgen.measure import pump as pump_figures
from pumpgen.measure.pump import PumpError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "pump"
PYTHON = ROOT / ".venv" / "bin" / "python"
BLOCK = ROOT / "design" / "dickson_pump.yaml"
VDD = 1.2
ILOAD = 20e-6
CLOAD = 10e-12
PERIOD_NS = 50
FIRST_NS = 5  # first CK1 rise
START = pump_figures.deck_start(ROOT / "benches" / "load.sp", {"vdd": VDD, "iload": ILOAD, "cload": CLOAD})
SWITCHES = decks.switches(BLOCK)


# SYNTHETIC LOAD BENCH
# Node levels in the CK1 and the CK2 half of each period. Every switch conducts forward while on, and OUT sits
# above IN for part of the period it is off.
HALVES = {"v(xdut.n1)": (2.3, 1.1), "v(xdut.n2)": (2.2, 3.4)}
ON_CURRENT = 40e-6
BACK_CURRENT = 100e-6
BACK_AT_NS = {"stage1": 10, "stage2": 35, "output": 10}  # OUT above IN there
SETTINGS = {"stage1": {"back_pc": 2, "lag_ns": 0.5, "well_mv": 10},
            "stage2": {"back_pc": 1, "lag_ns": 1.0, "well_mv": 20},
            "output": {"back_pc": 4, "lag_ns": 1.5, "well_mv": 30}}


def load_waves(settings=SETTINGS, steps_per_ns=50, periods=14, level=3.0, ripple=0.08, shift=0.0):
    """Named waveforms of the load bench: every node at its .ic until the first CK1 rise, then square clocks, a
    sawtooth VOUT and switches that each stay on for lag_ns past the end of their gate phase.

    shift moves VOUT in the last whole period. Each switch sends back_pc of the load charge per period back as a
    BACK_CURRENT pulse, and holds its well well_mv above its source while on.
    """
    period = PERIOD_NS * steps_per_ns
    first = FIRST_NS * steps_per_ns
    count = first + periods * period + 20 * steps_per_ns + 1
    index = np.arange(count)
    time = index / steps_per_ns * 1e-9
    phase = (index - first) % period
    started = index >= first
    cycle = (index - first) // period

    def during(low_ns, high_ns):
        return started & (phase >= round(low_ns * steps_per_ns)) & (phase < round(high_ns * steps_per_ns))

    waves = {"time": time}
    for vector, level_at_start in START.items():
        waves[vector] = np.full(count, level_at_start)
    ck1 = during(0, 25)
    waves["v(vdd)"] = np.full(count, VDD)
    waves["i(vdd)"] = np.where(ck1, -60e-6, 0.0)
    waves["v(xdut.ck1)"] = np.where(ck1, VDD, 0.0)
    waves["v(xdut.ck2)"] = np.where(during(25, 50), VDD, 0.0)
    gates = {"v(xdut.g1)": (3, 22), "v(xdut.g2)": (28, 47)}
    for vector, (rise, fall) in gates.items():
        waves[vector] = np.where(during(rise, fall), VDD, 0.0)
    for vector, (high, low) in HALVES.items():
        waves[vector] = np.where(started, np.where(ck1, high, low), waves[vector])
    sawtooth = level + ripple / 2 - ripple * phase / period + np.where(cycle == periods - 1, shift, 0.0)
    waves["v(vout)"] = np.where(started, sawtooth, START["v(vout)"])

    for switch in SWITCHES:
        setting = settings[switch["name"]]
        rise, fall = gates[switch["phase"]]
        on = during(rise + 1, fall + setting["lag_ns"])
        back = BACK_AT_NS[switch["name"]]
        width = setting["back_pc"] / 100 * ILOAD * PERIOD_NS / BACK_CURRENT
        source, drain = waves[switch["in"]], waves[switch["out"]]
        top = np.maximum(source, drain)
        waves[switch["gate"]] = np.where(started, np.where(on, 0.0, top), waves[switch["gate"]])
        waves[switch["well"]] = np.where(started, np.where(on, source + setting["well_mv"] * 1e-3, top),
                                         waves[switch["well"]])
        waves[switch["current"]] = np.where(on, ON_CURRENT, 0.0) + np.where(during(back, back + width),
                                                                             BACK_CURRENT, 0.0)
    return waves


def write_named(path, waves):
    names = [name for name in waves if name != "time"]
    rows = np.column_stack([vector for name in names for vector in (waves["time"], waves[name])])
    np.savetxt(path, rows, fmt="%.10e", header=" ".join(f"time {name}" for name in names), comments="")


def test_synthetic_waves_hold_every_vector_of_the_bench():
    text = (ROOT / "benches" / "load.sp").read_text()
    written = next(line for line in text.splitlines() if line.startswith("wrdata")).split()[2:]
    assert sorted(written) == sorted(name for name in load_waves() if name != "time")


# START LEVELS OF A DECK
@pytest.mark.parametrize("vdd, expected", [
    (1.2, {"v(xdut.n1)": 0.68, "v(vout)": 3.4, "v(xdut.gate)": 1.5, "v(xdut.well)": 0.65}),
    (1.0, {"v(xdut.n1)": 0.5, "v(vout)": 3.1, "v(xdut.gate)": 1.5, "v(xdut.well)": 0.6}),
])
def test_deck_start(vdd, expected):
    # max and min each take their first argument at one supply and their second at the other
    found = pump_figures.deck_start(CASES / "start.sp", {"VDD": vdd})
    assert found == pytest.approx(expected)


@pytest.mark.parametrize("deck, message", [("garbled_expression.sp", "can't parse"),
                                           ("unknown_name.sp", "can't evaluate 'gain'"),
                                           ("call.sp", "can't evaluate 'abs"),
                                           ("bad_number.sp", "as a number"),
                                           ("no_ic.sp", "sets no .ic"),
                                           ("absent.sp", "can't read the deck")])
def test_broken_deck_fails(deck, message):
    assert (CASES / deck).is_file() == (deck != "absent.sp")
    with pytest.raises(PumpError, match=message):
        pump_figures.deck_start(CASES / deck, {"vdd": VDD})


# START STATE
@pytest.mark.parametrize("offset, passes", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_start_state_either_side_of_the_limit(offset, passes):
    waves = {"v(xdut.n1)": np.array([1.3 + offset, 2.0]), "v(vout)": np.array([3.2, 3.3])}
    expected = {"v(xdut.n1)": 1.3, "v(vout)": 3.2}
    if passes:
        found = pump_figures.start_state(waves, expected)
        assert found["v(xdut.n1)"] == (pytest.approx(1.3 + offset), 1.3)
    else:
        with pytest.raises(PumpError, match=r"v\(xdut.n1\) at"):
            pump_figures.start_state(waves, expected)


def test_start_state_needs_every_vector():
    with pytest.raises(PumpError, match=r"no waveform v\(xdut.boot\)"):
        pump_figures.start_state({"v(vout)": np.array([3.2])}, {"v(vout)": 3.2, "v(xdut.boot)": 1.2})


# SETTLING
def test_drift_hand_value():
    # VOUT rises 1 mV a period: the last of ten periods lies nine periods above the first
    time = np.linspace(0, 1e-6, 1001)
    vout = 2.6 + 1e-3 * time / 100e-9
    assert pump_figures.drift(time, vout, 0, 1e-6, 10) == pytest.approx(9e-3)
    assert pump_figures.drift(time, vout[::-1], 0, 1e-6, 10) == pytest.approx(-9e-3)


@pytest.mark.parametrize("change, passes", [(7.9e-3, True), (-7.9e-3, True), (8.1e-3, False), (-8.1e-3, False)])
def test_settled_either_side_of_a_tenth_of_the_ripple(change, passes):
    if passes:
        pump_figures.check_settled({"ripple_mv": 80.0}, change)
    else:
        with pytest.raises(PumpError, match="not settled"):
            pump_figures.check_settled({"ripple_mv": 80.0}, change)


@pytest.mark.parametrize("shift, passes", [(0.0, True), (8.7e-3, True), (9.1e-3, False)])
def test_load_figures_need_a_settled_run(shift, passes):
    # Moving the last period by shift also widens the ripple to 80 mV + shift, so the limit is 80/9 = 8.89 mV
    waves = load_waves(shift=shift)
    if passes:
        figures = pump_figures.load_figures(waves, VDD, ILOAD, SWITCHES)
        assert figures["ripple_mv"] == pytest.approx(80 + shift * 1e3, abs=0.05)
    else:
        with pytest.raises(PumpError, match="not settled"):
            pump_figures.load_figures(waves, VDD, ILOAD, SWITCHES)


# ONE SWITCH
SWITCH = {"name": "probe", "in": "v(in)", "out": "v(out)", "gate": "v(gate)", "well": "v(well)",
          "phase": "v(phase)", "plate": "v(plate)", "current": "ids"}


def switch_waves(**shapes):
    """Waveforms on a 10 ps grid from 0 to 200 ns, each given as (times in ns, levels) and linear between them."""
    time = np.arange(20001) * 1e-11
    waves = {"time": time}
    for name, (times, levels) in shapes.items():
        waves[name] = np.interp(time, np.array(times) * 1e-9, levels)
    return waves


def test_reverse_charge_hand_value():
    # OUT is above IN from 40 to 60 ns, with 10 uA flowing all the while: 200 fC back
    steps = ([0, 39.99, 40, 59.99, 60, 200], [0.5, 0.5, 1.5, 1.5, 0.5, 0.5])
    waves = switch_waves(**{"v(in)": ([0, 200], [1.0, 1.0]), "v(out)": steps, "ids": ([0, 200], [10e-6, 10e-6])})
    assert pump_figures.reverse_charge(waves, SWITCH, 0, 200e-9) == pytest.approx(200e-15, rel=1e-6)
    assert pump_figures.reverse_charge(waves, SWITCH, 50e-9, 200e-9) == pytest.approx(100e-15, rel=1e-6)

    # The kit's ids is a magnitude, so its sign tells nothing
    waves["ids"] = -waves["ids"]
    assert pump_figures.reverse_charge(waves, SWITCH, 0, 200e-9) == pytest.approx(200e-15, rel=1e-6)


def test_forward_current_sends_nothing_back():
    waves = switch_waves(**{"v(in)": ([0, 200], [1.5, 1.5]), "v(out)": ([0, 200], [1.0, 1.0]),
                            "ids": ([0, 200], [10e-6, 10e-6])})
    assert pump_figures.reverse_charge(waves, SWITCH, 0, 200e-9) == 0


def turn_off_waves(source=2.0, drain=2.4, gate_rise=(81, 83), plate_fall=(84, 86)):
    """The gate phase falls through VDD/2 at 80 ns and rises again at 150 ns."""
    return switch_waves(**{
        "v(in)": ([0, 200], [source, source]),
        "v(out)": ([0, 200], [drain, drain]),
        "v(phase)": ([0, 19.5, 20.5, 79.5, 80.5, 149.5, 150.5, 200], [0, 0, VDD, VDD, 0, 0, VDD, VDD]),
        "v(gate)": ([0, *gate_rise, 200], [0, 0, 2.4, 2.4]),
        "v(plate)": ([0, *plate_fall, 200], [VDD, VDD, 0, 0]),
    })


@pytest.mark.parametrize("source, drain", [(2.0, 2.4), (2.4, 2.0)])
def test_turn_off_hand_value(source, drain):
    # The gate, 2.4 V at 83 ns from 0 at 81 ns, is within 0.3 V of 2.4 V at 82.75 ns; the plate is at 90 % at 84.2 ns
    margins = pump_figures.turn_off(turn_off_waves(source, drain), SWITCH, 0, 200e-9, VDD)
    assert margins * 1e9 == pytest.approx([84.2 - 82.75], abs=1e-6)


def test_turn_off_after_the_plate_moves_is_negative():
    margins = pump_figures.turn_off(turn_off_waves(plate_fall=(81.8, 83.8)), SWITCH, 0, 200e-9, VDD)
    assert margins * 1e9 == pytest.approx([82.0 - 82.75], abs=1e-6)


def test_switch_still_on_at_the_next_phase_counts_to_it():
    margins = pump_figures.turn_off(turn_off_waves(gate_rise=(190, 192)), SWITCH, 0, 200e-9, VDD)
    assert margins * 1e9 == pytest.approx([84.2 - 150], abs=1e-6)


def test_switch_off_before_its_phase_ends():
    # Off at 71.75 ns, 8.25 ns before the phase ends: the margin is at least the 4.2 ns from the phase end
    margins = pump_figures.turn_off(turn_off_waves(gate_rise=(70, 72)), SWITCH, 0, 200e-9, VDD)
    assert margins * 1e9 == pytest.approx([84.2 - 71.75], abs=1e-6)


def test_turn_off_needs_a_phase_end_in_the_window():
    with pytest.raises(PumpError, match="never ends inside the window"):
        pump_figures.turn_off(turn_off_waves(), SWITCH, 100e-9, 200e-9, VDD)


def test_turn_off_needs_a_plate_fall():
    with pytest.raises(PumpError, match="plate never falls"):
        pump_figures.turn_off(turn_off_waves(plate_fall=(10, 12)), SWITCH, 0, 200e-9, VDD)


WELL_PHASE = ([0, 14.99, 15, 49.99, 50, 64.99, 65, 120, 120.01, 200], [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0])


def well_waves(well, phase=WELL_PHASE):
    """IN at 2.0 V; 40 uA forward from 20 to 60 ns, 3 uA forward from 70 to 80 ns and 40 uA back from 100 to 110 ns.
    The gate phase is high from 15 to 50 ns and from 65 to 120 ns."""
    return switch_waves(**{
        "v(in)": ([0, 200], [2.0, 2.0]),
        "v(out)": ([0, 99.99, 100, 110, 110.01, 200], [1.8, 1.8, 2.5, 2.5, 1.8, 1.8]),
        "ids": ([0, 19.99, 20, 60, 60.01, 69.99, 70, 80, 80.01, 99.99, 100, 110, 110.01, 200],
                [0, 0, 40e-6, 40e-6, 0, 0, 3e-6, 3e-6, 0, 0, 40e-6, 40e-6, 0, 0]),
        "v(phase)": phase,
        "v(well)": well,
    })


def test_well_offset_hand_value():
    # 30 mV over the source while on; 200 mV with no current, 80 mV once the phase has ended, 200 mV at a tenth of
    # the peak or carrying current back all miss
    well = ([0, 10, 10.01, 29.99, 30, 40, 40.01, 49.99, 50, 60, 60.01, 69.99, 70, 80, 100, 110, 110.01, 200],
            [2.2, 2.2, 2.01, 2.01, 2.03, 2.03, 2.01, 2.01, 2.08, 2.08, 2.01, 2.01, 2.2, 2.2, 2.2, 2.2, 2.01, 2.01])
    assert pump_figures.well_offset(well_waves(well), SWITCH, 0, 200e-9, VDD) == pytest.approx(0.03, abs=1e-9)


def test_well_below_the_source_does_not_count():
    # 100 mV under the source for part of the pulse, 20 mV over it for the rest
    well = ([0, 39.99, 40, 200], [1.9, 1.9, 2.02, 2.02])
    assert pump_figures.well_offset(well_waves(well), SWITCH, 0, 200e-9, VDD) == pytest.approx(0.02, abs=1e-9)
    below = ([0, 200], [1.9, 1.9])
    assert pump_figures.well_offset(well_waves(below), SWITCH, 0, 200e-9, VDD) <= 0


def test_well_offset_needs_forward_current():
    waves = well_waves(([0, 200], [2.0, 2.0]))
    waves["ids"] = np.zeros_like(waves["ids"])
    with pytest.raises(PumpError, match="no forward current"):
        pump_figures.well_offset(waves, SWITCH, 0, 200e-9, VDD)


def test_well_offset_needs_conduction_in_the_phase():
    with pytest.raises(PumpError, match="never conducts while its gate phase is high"):
        pump_figures.well_offset(well_waves(([0, 200], [2.0, 2.0]), phase=([0, 200], [0, 0])), SWITCH, 0, 200e-9,
                                 VDD)


# EVERY SWITCH
def test_load_figures_hand_values():
    figures = pump_figures.load_figures(load_waves(), VDD, ILOAD, SWITCHES)
    assert figures["vout_v"] == pytest.approx(3.0, abs=1e-4)
    assert figures["ripple_mv"] == pytest.approx(80, abs=0.05)
    assert figures["freq_mhz"] == pytest.approx(20, rel=1e-6)
    for name, setting in SETTINGS.items():
        assert figures[f"qrev_{name}_pc"] == pytest.approx(setting["back_pc"], rel=1e-3)

        # Each plate falls 3 ns after its gate phase
        assert figures[f"toff_{name}_ns"] == pytest.approx(3 - setting["lag_ns"], abs=0.02)
        assert figures[f"well_{name}_mv"] == pytest.approx(setting["well_mv"], abs=1e-6)
    assert figures["qrev_pc"] == pytest.approx(4, rel=1e-3)
    assert figures["toff_margin_ns"] == pytest.approx(1.5, abs=0.02)
    assert figures["well_mv"] == pytest.approx(30, abs=1e-6)


@pytest.mark.parametrize("worst", ["stage1", "output"])
def test_worst_switch_in_both_orders(worst):
    best = "output" if worst == "stage1" else "stage1"
    settings = dict(SETTINGS, **{worst: {"back_pc": 3, "lag_ns": 1.2, "well_mv": 25},
                                 best: {"back_pc": 1.4, "lag_ns": 0.2, "well_mv": 5}})
    figures = pump_figures.load_figures(load_waves(settings), VDD, ILOAD, SWITCHES)
    assert figures["qrev_pc"] == figures[f"qrev_{worst}_pc"] == pytest.approx(3, rel=1e-3)
    assert figures["toff_margin_ns"] == figures[f"toff_{worst}_ns"] == pytest.approx(1.8, abs=0.02)
    assert figures["well_mv"] == figures[f"well_{worst}_mv"] == pytest.approx(25, abs=1e-6)
    assert figures[f"qrev_{best}_pc"] == pytest.approx(1.4, rel=1e-3)


@pytest.mark.parametrize("vector", ["v(xdut.ck1)", "v(xdut.well3)", "@n.xdut.xstage2.xmswitch.nsg13_hv_pmos[ids]"])
def test_load_figures_need_every_vector(vector):
    waves = load_waves(steps_per_ns=4)
    del waves[vector]
    with pytest.raises(PumpError, match=re.escape(f"no waveform {vector}")):
        pump_figures.load_figures(waves, VDD, ILOAD, SWITCHES)


def test_load_figures_need_a_switch():
    with pytest.raises(PumpError, match="no switch"):
        pump_figures.load_figures(load_waves(steps_per_ns=4), VDD, ILOAD, [])


# POST SCRIPT
FIGURES = ["vout_v", "ripple_mv", "pin_uw", "pin_dc_uw", "pout_uw", "efficiency_pct", "freq_mhz",
           "qrev_stage1_pc", "qrev_stage2_pc", "qrev_output_pc", "qrev_pc",
           "toff_stage1_ns", "toff_stage2_ns", "toff_output_ns", "toff_margin_ns",
           "well_stage1_mv", "well_stage2_mv", "well_output_mv", "well_mv"]
SETTINGS_AT_1V2 = {"SIGNOFF_VDD": "1.2", "SIGNOFF_ILOAD": "20u", "SIGNOFF_CLOAD": "10p"}


def run_post(folder, **settings):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(settings)
    return subprocess.run([str(PYTHON), "benches/load_figures.py"], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=120)


def test_post_script_prints_every_figure(tmp_path):
    write_named(tmp_path / "load_waves.txt", load_waves(steps_per_ns=4))
    done = run_post(tmp_path, SIGNOFF_DIR=str(tmp_path), **SETTINGS_AT_1V2)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split()[1] for line in lines if line.startswith("start ")] == list(START)
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert list(figures) == FIGURES
    assert float(figures["freq_mhz"]) == pytest.approx(20, rel=1e-6)
    assert float(figures["well_mv"]) == pytest.approx(30, abs=1e-3)


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_ILOAD", "SIGNOFF_CLOAD"])
def test_post_script_fails_without_its_settings(tmp_path, missing):
    write_named(tmp_path / "load_waves.txt", load_waves(steps_per_ns=4))
    settings = dict(SETTINGS_AT_1V2, SIGNOFF_DIR=str(tmp_path))
    del settings[missing]
    done = run_post(tmp_path, **settings)
    assert done.returncode != 0 and not done.stdout
    assert missing in done.stderr


def test_post_script_fails_without_waves(tmp_path):
    done = run_post(tmp_path, SIGNOFF_DIR=str(tmp_path), **SETTINGS_AT_1V2)
    assert done.returncode != 0 and not done.stdout
    assert "no such waveform file" in done.stderr and "Traceback" not in done.stderr


def test_post_script_fails_on_a_garbled_file(tmp_path):
    shutil.copy(CASES / "garbled_named_waves.txt", tmp_path / "load_waves.txt")
    done = run_post(tmp_path, SIGNOFF_DIR=str(tmp_path), **SETTINGS_AT_1V2)
    assert done.returncode != 0 and not done.stdout
    assert "can't read the values" in done.stderr and "Traceback" not in done.stderr


@pytest.mark.parametrize("offset, passes", [(0.009, True), (0.011, False)])
def test_post_script_checks_the_start_state(tmp_path, offset, passes):
    waves = load_waves(steps_per_ns=4)
    waves["v(xdut.pu3)"][0] += offset
    write_named(tmp_path / "load_waves.txt", waves)
    done = run_post(tmp_path, SIGNOFF_DIR=str(tmp_path), **SETTINGS_AT_1V2)
    assert (done.returncode == 0) == passes, done.stderr
    if not passes:
        assert not done.stdout and r"v(xdut.pu3) at" in done.stderr


def test_post_script_start_state_follows_the_supply(tmp_path):
    # Waves that start at the 1.2 V levels are off at 1.08 V
    write_named(tmp_path / "load_waves.txt", load_waves(steps_per_ns=4))
    done = run_post(tmp_path, SIGNOFF_DIR=str(tmp_path), **dict(SETTINGS_AT_1V2, SIGNOFF_VDD="1.08"))
    assert done.returncode != 0 and "more than 10 mV from its .ic" in done.stderr
