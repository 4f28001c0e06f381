import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pumpgen.measure import clock as clock_figures
from pumpgen.measure.clock import ClockError, NAMES

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "clock"
VDD = 1.2
FIGURES = ["freq_mhz", "period_ns", "dead_min_ns", "dead_max_pct", "nest_min_ns", "nest_on_min_ns",
           "nest_off_min_ns", "gate_missing", "edge_max_ns", "t_start_ns"]
NEST_FIGURES = ["nest_min_ns", "nest_on_min_ns", "nest_off_min_ns"]
OWN_FIGURES = ["pvdd_window_uw", "own_uw"]
SHAPE = {"dead12": 2.0, "dead21": 2.0, "on1": 1.0, "off1": 0.7, "on2": 1.0, "off2": 0.7,
         "ck1_rise": 1.0, "ck1_fall": 1.0, "ck2_rise": 1.0, "ck2_fall": 1.0, "ck1_swing": 1.0, "g1_swing": 1.0,
         "g2_swing": 1.0}
FIRST, LAST = 4, 10  # first and last whole period in the window of a 12-period clock
WINDOW = LAST - FIRST + 1  # pulses of each plate in that window
PLATE_PF = 16.1  # both plates of the bench, 8 pF and 0.05 pF of wiring each


# WAVEFORMS
def clock(periods=12, period=50.0, lead=20.0, enable=100.0, gate_edge=0.5, **changes):
    """Piecewise-linear clock in ns, placed by its 10 % crossings. Every entry of SHAPE can be
    changed, to one value or to a list with one value per period."""
    each = {name: np.broadcast_to(np.asarray(value, dtype=float), periods)
            for name, value in {**SHAPE, **changes}.items()}
    points = {name: [(0.0, 0.0)] for name in NAMES}
    points["en"] += [(enable - 0.5, 0.0), (enable + 0.5, VDD)]

    def pulse(name, rise, fall, rise_time, fall_time, swing=1.0):
        # Linear edges, with rise and fall their own 10 % crossings
        points[name] += [(rise - 0.1 * rise_time, 0.0), (rise + 0.9 * rise_time, swing * VDD),
                         (fall - 0.9 * fall_time, swing * VDD), (fall + 0.1 * fall_time, 0.0)]

    for k in range(periods):
        value = {name: each[name][k] for name in each}
        high = (period - value["dead12"] - value["dead21"]) / 2
        ck1_on = enable + lead + k * period
        ck2_on = ck1_on + high + value["dead12"]
        ck1_top = (ck1_on + 0.8 * value["ck1_rise"], ck1_on + high - 0.8 * value["ck1_fall"])
        ck2_top = (ck2_on + 0.8 * value["ck2_rise"], ck2_on + high - 0.8 * value["ck2_fall"])

        pulse("ck1", ck1_on, ck1_on + high, value["ck1_rise"], value["ck1_fall"], value["ck1_swing"])
        pulse("ck2", ck2_on, ck2_on + high, value["ck2_rise"], value["ck2_fall"])
        pulse("g1", ck1_top[0] + value["on1"], ck1_top[1] - value["off1"], gate_edge, gate_edge, value["g1_swing"])
        pulse("g2", ck2_top[0] + value["on2"], ck2_top[1] - value["off2"], gate_edge, gate_edge, value["g2_swing"])

    end = enable + lead + (periods + 0.5) * period

    # Dense samples near every corner, sparse ones between
    corners = np.concatenate([[time for time, _ in points[name]] for name in NAMES])
    dense = (corners[:, None] + np.linspace(-1.5, 1.5, 31) + 0.0137).ravel()
    time = np.unique(np.concatenate([corners, dense, np.arange(0, end, 3.3), [end]]))
    time = time[(time >= 0) & (time <= end)]
    waves = {"time": time * 1e-9}
    for name in NAMES:
        corner_time, corner_value = np.array(points[name] + [(end, points[name][-1][1])]).T
        waves[name] = np.interp(time, corner_time, corner_value)
    return waves


def once(name, value, index, periods=12):
    values = np.full(periods, SHAPE[name])
    values[index] = value
    return values


def wrdata(path, waves):
    columns = [vector for name in NAMES for vector in (waves["time"], waves[name])]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e", delimiter="  ")


def figures(**changes):
    return clock_figures.measure(clock(**changes), VDD)


def supply(waves, mean=500e-6, swing=0.0, period=50.0):
    """VDD current as ngspice signs it, negative while VDD delivers: a mean and a sin^2 part in step with the clock."""
    time = waves["time"]
    part = np.sin(np.pi * time / (period * 1e-9)) ** 2
    return {"time": time, "ivdd": -(mean - swing / 2 + swing * part)}


def write_run(folder, waves, current=None, plate_pf=PLATE_PF):
    """The files the clock bench leaves beside its waveforms: VDD current and the log with the plate load."""
    current = supply(waves) if current is None else current
    np.savetxt(folder / "clock_supply.txt", np.column_stack([current["time"], current["ivdd"]]), fmt="%.8e",
               delimiter="  ")
    (folder / "run.log").write_text(f"Circuit: clock\nplate_load_pf = {plate_pf}\npvdd_uw = 1\n")


# HAND VALUES
def test_sampling_is_uneven():
    steps = np.diff(clock()["time"]) * 1e9
    assert steps.min() < 0.11 and steps.max() > 3


def test_hand_values():
    found = figures()
    assert list(found) == FIGURES
    assert found["freq_mhz"] == pytest.approx(20, rel=1e-9)
    assert found["period_ns"] == pytest.approx(50, rel=1e-9)
    expected = {"dead_min_ns": 2.0, "dead_max_pct": 4.0, "nest_min_ns": 0.7, "nest_on_min_ns": 1.0,
                "nest_off_min_ns": 0.7, "edge_max_ns": 0.8, "t_start_ns": 20.8}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-6), name
    assert found["gate_missing"] == 0 and isinstance(found["gate_missing"], int)


def test_hand_values_unequal_edges():
    # Every edge and margin differs, so a swap of 10 % with 90 % or of rise with fall moves a figure
    found = figures(period=40, ck1_rise=0.5, ck1_fall=1.5, ck2_rise=1.0, ck2_fall=2.0, dead12=1.5, dead21=3.0,
                    on1=0.6, off1=0.9, on2=1.1, off2=0.8, lead=10)
    expected = {"freq_mhz": 25.0, "period_ns": 40.0, "dead_min_ns": 1.5, "dead_max_pct": 7.5,
                "nest_min_ns": 0.6, "nest_on_min_ns": 0.6, "nest_off_min_ns": 0.8, "gate_missing": 0,
                "edge_max_ns": 1.6, "t_start_ns": 10.4}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-6), name


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 1.5, 4.0, 4.0, 6.0, 10.0])
    value = np.array([0.0, 0.0, 1.0, 1.0, 0.2, 0.0, 0.0])
    assert clock_figures.crossings(time, value, 0.25, True) == pytest.approx([1.125])
    assert clock_figures.crossings(time, value, 0.25, False) == pytest.approx([4.0])
    assert clock_figures.crossings(time, value, 0.1, False) == pytest.approx([5.0])


def test_start_from_either_plate():
    # CK1 is a runt in the first period, so CK2 is the first plate at 90 %
    found = figures(ck1_swing=once("ck1_swing", 0.85, 0))
    assert found["t_start_ns"] == pytest.approx(20 + 23 + 2 + 0.8, abs=1e-6)
    assert found["freq_mhz"] == pytest.approx(20, rel=1e-9)


def test_start_up_periods_left_out():
    found = figures(dead12=once("dead12", 0.5, 2), on1=once("on1", -1.0, 3), ck2_fall=once("ck2_fall", 3.0, 1))
    assert found["dead_min_ns"] == pytest.approx(2.0, abs=1e-6)
    assert found["nest_min_ns"] == pytest.approx(0.7, abs=1e-6)
    assert found["edge_max_ns"] == pytest.approx(0.8, abs=1e-6)


def test_skip():
    waves = clock(dead12=once("dead12", 0.5, 2))
    assert clock_figures.measure(waves, VDD)["dead_min_ns"] == pytest.approx(2.0, abs=1e-6)
    assert clock_figures.measure(waves, VDD, skip=1)["dead_min_ns"] == pytest.approx(0.5, abs=1e-6)


# LIMITS
@pytest.mark.parametrize("dead, meets", [(0.99, False), (1.01, True)])
def test_dead_min_limit(dead, meets):
    found = figures(dead21=dead)["dead_min_ns"]
    assert found == pytest.approx(dead, abs=1e-6)
    assert (found >= 1) == meets


@pytest.mark.parametrize("percent, meets", [(5.1, False), (4.9, True)])
def test_dead_max_limit(percent, meets):
    found = figures(dead12=percent / 100 * 50)["dead_max_pct"]
    assert found == pytest.approx(percent, abs=1e-6)
    assert (found <= 5) == meets


@pytest.mark.parametrize("margin, meets", [(0.49, False), (0.51, True)])
@pytest.mark.parametrize("where", ["on1", "off1", "on2", "off2"])
def test_nest_limit(where, margin, meets):
    found = figures(**{where: margin})["nest_min_ns"]
    assert found == pytest.approx(margin, abs=1e-6)
    assert (found >= 0.5) == meets


# WORST OF SEVERAL
@pytest.mark.parametrize("dead12, dead21", [(1.5, 2.5), (2.5, 1.5)])
def test_dead_either_order(dead12, dead21):
    found = figures(dead12=dead12, dead21=dead21)
    assert found["dead_min_ns"] == pytest.approx(1.5, abs=1e-6)
    assert found["dead_max_pct"] == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("changes, on, off", [
    ({"on1": 0.6, "off1": 0.9}, 0.6, 0.7),
    ({"on1": 0.9, "off1": 0.6}, 0.9, 0.6),
    ({"on2": 0.6, "off2": 0.9}, 0.6, 0.7),
    ({"on2": 0.9, "off2": 0.6}, 0.9, 0.6),
])
def test_nest_either_margin_and_gate(changes, on, off):
    found = figures(**changes)
    assert found["nest_on_min_ns"] == pytest.approx(on, abs=1e-6)
    assert found["nest_off_min_ns"] == pytest.approx(off, abs=1e-6)
    assert found["nest_min_ns"] == pytest.approx(min(on, off), abs=1e-6)


@pytest.mark.parametrize("slow", ["ck1_rise", "ck1_fall", "ck2_rise", "ck2_fall"])
def test_slowest_edge(slow):
    assert figures(**{slow: 1.5})["edge_max_ns"] == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("index", [FIRST, LAST])
@pytest.mark.parametrize("name, value, figure, expected", [
    ("dead12", 1.2, "dead_min_ns", 1.2),
    ("dead21", 1.2, "dead_min_ns", 1.2),
    ("dead21", 3.0, "dead_max_pct", 6.0),
    ("on2", 0.4, "nest_min_ns", 0.4),
    ("off1", 0.3, "nest_off_min_ns", 0.3),
    ("ck2_fall", 2.0, "edge_max_ns", 1.6),
    ("ck1_rise", 2.0, "edge_max_ns", 1.6),
])
def test_worst_period(index, name, value, figure, expected):
    assert figures(**{name: once(name, value, index)})[figure] == pytest.approx(expected, abs=1e-6)


# OVERLAP
@pytest.mark.parametrize("name", ["dead12", "dead21"])
def test_plates_overlap(name):
    found = figures(**{name: -0.5})
    assert found["dead_min_ns"] == pytest.approx(-0.5, abs=1e-6)
    assert found["dead_max_pct"] == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("name, figure", [("on1", "nest_on_min_ns"), ("off1", "nest_off_min_ns"),
                                          ("on2", "nest_on_min_ns"), ("off2", "nest_off_min_ns")])
def test_gate_overlaps_plate_edge(name, figure):
    found = figures(**{name: -0.3})
    assert found[figure] == pytest.approx(-0.3, abs=1e-6)
    assert found["nest_min_ns"] == pytest.approx(-0.3, abs=1e-6)
    assert found["gate_missing"] == WINDOW


def test_gate_glitch_outside_plate():
    # G1 at 30 % from 346 ns to 347 ns, while CK2 rises, so its pulse ends 4.8 ns after CK1 falls through 90 %.
    # The glitch edges fall between samples, so the margin is known to the sample spacing.
    waves = clock()
    between = (waves["time"] > 346e-9) & (waves["time"] < 347e-9)
    waves["g1"][between] = 0.3 * VDD
    found = clock_figures.measure(waves, VDD)
    assert found["nest_off_min_ns"] == pytest.approx(-4.8, abs=0.05)
    assert found["nest_on_min_ns"] == pytest.approx(1.0, abs=1e-6)
    assert found["gate_missing"] == 0


# GATE PHASE MISSING
@pytest.mark.parametrize("name, index, missing", [("g1_swing", FIRST - 1, 0), ("g1_swing", FIRST, 1),
                                                  ("g1_swing", LAST, 1), ("g1_swing", LAST + 1, 0),
                                                  ("g2_swing", FIRST - 1, 0), ("g2_swing", FIRST, 1),
                                                  ("g2_swing", LAST, 1), ("g2_swing", LAST + 1, 0)])
def test_gate_pulse_removed(name, index, missing):
    found = figures(**{name: once(name, 0.0, index)})
    assert found["gate_missing"] == missing
    assert found["nest_min_ns"] == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("swing, missing", [(0.89, 1), (0.91, 0)])
@pytest.mark.parametrize("name", ["g1_swing", "g2_swing"])
def test_gate_peak_limit(name, swing, missing):
    found = figures(**{name: once(name, swing, FIRST + 2)})
    assert found["gate_missing"] == missing
    assert list(found) == FIGURES


@pytest.mark.parametrize("margin, missing", [(-0.01, 1), (0.01, 0)])
@pytest.mark.parametrize("name", ["on1", "off1", "on2", "off2"])
def test_gate_inside_plate_limit(name, margin, missing):
    found = figures(**{name: once(name, margin, FIRST + 3)})
    assert found["gate_missing"] == missing
    assert found["nest_min_ns"] == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("level", [0.0, 0.8e-3])
@pytest.mark.parametrize("flat, changes", [("g1", {"on1": 0.3, "off1": 0.2, "on2": 0.6, "off2": 0.9}),
                                           ("g2", {"on1": 0.6, "off1": 0.9, "on2": 0.3, "off2": 0.2})])
def test_gate_never_crosses(flat, changes, level):
    # The flat gate's margins would be the least, so the nest figures show which gate gave them
    waves = clock(**changes)
    waves[flat] = np.full_like(waves[flat], level)
    found = clock_figures.measure(waves, VDD)
    assert list(found) == FIGURES
    assert found["gate_missing"] == WINDOW
    assert found["nest_on_min_ns"] == pytest.approx(0.6, abs=1e-6)
    assert found["nest_off_min_ns"] == pytest.approx(0.9, abs=1e-6)
    assert found["nest_min_ns"] == pytest.approx(0.6, abs=1e-6)
    assert found["freq_mhz"] == pytest.approx(20, rel=1e-9)


def test_both_gates_never_cross():
    found = figures(g1_swing=0.0, g2_swing=0.0)
    assert list(found) == [name for name in FIGURES if name not in NEST_FIGURES]
    assert found["gate_missing"] == 2 * WINDOW
    assert found["dead_min_ns"] == pytest.approx(2.0, abs=1e-6)
    assert found["edge_max_ns"] == pytest.approx(0.8, abs=1e-6)


def test_gate_missing_by_hand():
    # Ten whole periods. CK2 loses its gate three ways inside the window, and two more gate pulses are
    # removed outside it.
    periods = 15
    found = figures(periods=periods,
                    g2_swing=np.array([1, 1, 1, 1, 1, 0, 1, 1, 0.85, 1, 1, 1, 1, 1, 0]),
                    off2=once("off2", -0.2, 12, periods),
                    g1_swing=once("g1_swing", 0.0, 2, periods))
    assert found["gate_missing"] == 3
    assert found["nest_off_min_ns"] == pytest.approx(-0.2, abs=1e-6)
    assert found["nest_on_min_ns"] == pytest.approx(1.0, abs=1e-6)


# CAN'T MEASURE
def test_too_few_periods():
    with pytest.raises(ClockError, match="4 whole periods"):
        figures(periods=9)


@pytest.mark.parametrize("name, message", [("ck1", "0 whole periods"), ("ck2", "CK2 has 0 rising edges"),
                                           ("en", "EN never rises")])
def test_never_crosses(name, message):
    waves = clock()
    waves[name] = np.zeros_like(waves[name])
    with pytest.raises(ClockError, match=message):
        clock_figures.measure(waves, VDD)


def test_runt_plate_in_window():
    with pytest.raises(ClockError, match="CK1 rising edge at .* doesn't swing from 10 % to 90 %"):
        figures(ck1_swing=once("ck1_swing", 0.85, 6))


def test_gate_pulse_missing():
    waves = clock()
    waves["g2"][(waves["time"] > 440e-9) & (waves["time"] < 470e-9)] = 0
    found = clock_figures.measure(waves, VDD)
    assert found["gate_missing"] == 1
    assert found["nest_min_ns"] == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("name", ["g1", "g2"])
def test_gate_never_falls(name):
    waves = clock()
    waves[name][waves["time"] > 450e-9] = VDD
    with pytest.raises(ClockError, match=f"{name.upper()} rises at .* never falls"):
        clock_figures.measure(waves, VDD)


@pytest.mark.parametrize("vdd", [0, -1.2, np.nan])
def test_bad_supply(vdd):
    with pytest.raises(ClockError, match="VDD"):
        clock_figures.measure(clock(), vdd)


# POST SCRIPT
def post(folder, **environment):
    # signoff runs the script with python3 from PATH, outside the venv, from the project root
    bin_folder = Path(sys.prefix, "bin").resolve()
    path = os.pathsep.join(entry for entry in os.environ["PATH"].split(os.pathsep)
                           if entry and Path(entry).resolve() != bin_folder)
    python = shutil.which("python3", path=path)
    assert python, "no python3 on PATH outside the venv"
    env = {name: value for name, value in os.environ.items()
           if name not in ("PYTHONPATH", "PYTHONHOME", "VIRTUAL_ENV", "SIGNOFF_DIR", "SIGNOFF_VDD")}
    env.update(PATH=path, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2")
    env.update(environment)
    env = {name: value for name, value in env.items() if value is not None}
    return subprocess.run([python, "benches/clock_figures.py"], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)


def test_post_prints_figures(tmp_path):
    waves = clock(period=40, dead21=1.5, ck1_fall=1.25, on2=0.6)
    wrdata(tmp_path / "clock_waves.txt", waves)
    write_run(tmp_path, waves, supply(waves, period=40))
    run = post(tmp_path)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIGURES + OWN_FIGURES
    found = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    expected = {"freq_mhz": 25.0, "period_ns": 40.0, "dead_min_ns": 1.5, "dead_max_pct": 5.0,
                "nest_min_ns": 0.6, "nest_on_min_ns": 0.6, "nest_off_min_ns": 0.7, "gate_missing": 0,
                "edge_max_ns": 1.0, "t_start_ns": 20.8, "pvdd_window_uw": 600.0,
                "own_uw": 600.0 - 16.1e-12 * 1.44 * 25e6 * 1e6}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-5, abs=1e-5), name


@pytest.mark.parametrize("changes, missing", [({"g2_swing": once("g2_swing", 0.0, FIRST + 1)}, 1),
                                               ({"g2_swing": 0.0}, WINDOW)])
def test_post_prints_gate_missing(tmp_path, changes, missing):
    waves = clock(**changes)
    wrdata(tmp_path / "clock_waves.txt", waves)
    write_run(tmp_path, waves)
    run = post(tmp_path)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIGURES + OWN_FIGURES
    assert f"gate_missing = {missing}" in lines
    assert "nest_min_ns = 0.7" in lines


def test_post_both_gates_never_cross(tmp_path):
    waves = clock(g1_swing=0.0, g2_swing=0.0)
    wrdata(tmp_path / "clock_waves.txt", waves)
    write_run(tmp_path, waves)
    run = post(tmp_path)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [name for name in FIGURES + OWN_FIGURES
                                                        if name not in NEST_FIGURES]
    assert f"gate_missing = {2 * WINDOW}" in lines


def failed(run, message):
    assert run.returncode != 0
    assert run.stdout == ""
    assert message in run.stderr
    assert "Traceback" not in run.stderr


@pytest.mark.parametrize("case, message", [("garbled_waves.txt", "garbled wrdata file"),
                                           ("vecnames_waves.txt", "garbled wrdata file")])
def test_post_garbled(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / "clock_waves.txt")
    failed(post(tmp_path), message)


def test_post_missing_file(tmp_path):
    failed(post(tmp_path), "can't read wrdata file")


@pytest.mark.parametrize("changes, message", [({"periods": 9}, "4 whole periods"),
                                               ({"ck1_swing": once("ck1_swing", 0.85, 6)}, "doesn't swing")])
def test_post_cant_measure(tmp_path, changes, message):
    waves = clock(**changes)
    wrdata(tmp_path / "clock_waves.txt", waves)
    write_run(tmp_path, waves)
    failed(post(tmp_path), message)


def test_post_never_crosses(tmp_path):
    waves = clock()
    waves["ck2"] = np.zeros_like(waves["ck2"])
    wrdata(tmp_path / "clock_waves.txt", waves)
    write_run(tmp_path, waves)
    failed(post(tmp_path), "CK2 has 0 rising edges")


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_VDD": None}, "SIGNOFF_VDD is not set"),
    ({"SIGNOFF_VDD": ""}, "SIGNOFF_VDD is not set"),
    ({"SIGNOFF_VDD": "1.2V"}, "not a number"),
    ({"SIGNOFF_VDD": "-1.2"}, "not a positive number"),
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR is not set"),
])
def test_post_environment(tmp_path, environment, message):
    waves = clock()
    wrdata(tmp_path / "clock_waves.txt", waves)
    write_run(tmp_path, waves)
    failed(post(tmp_path, **environment), message)


# OWN POWER
def test_own_power_by_hand():
    # 500 uA at 1.2 V is 600 uW; the plates take 16.1 pF * 1.44 V^2 * 20 MHz = 463.68 uW of it
    waves = clock()
    found = clock_figures.measure(waves, VDD, supply=supply(waves, swing=300e-6), plate_load=PLATE_PF * 1e-12)
    # The trapezoids over the bench's 3.3 ns samples of a 50 ns sin^2 leave a few nW
    assert found["pvdd_window_uw"] == pytest.approx(600.0, abs=0.01)
    assert found["own_uw"] == pytest.approx(600.0 - 463.68, abs=0.01)


def test_own_power_takes_whole_periods():
    # A current that swings with the clock averages to its mean only over whole periods
    waves = clock()
    steady = clock_figures.measure(waves, VDD, supply=supply(waves), plate_load=PLATE_PF * 1e-12)
    swinging = clock_figures.measure(waves, VDD, supply=supply(waves, swing=400e-6), plate_load=PLATE_PF * 1e-12)
    assert swinging["own_uw"] == pytest.approx(steady["own_uw"], abs=0.01)


@pytest.mark.parametrize("limit", [30.0, 20.0, 10.0])
@pytest.mark.parametrize("step", [-0.01, 0.01], ids=["inside", "past"])
def test_own_power_beside_a_limit(limit, step):
    waves = clock()
    mean = (limit + step + 463.68) * 1e-6 / VDD
    found = clock_figures.measure(waves, VDD, supply=supply(waves, mean=mean), plate_load=PLATE_PF * 1e-12)
    assert found["own_uw"] == pytest.approx(limit + step, abs=1e-4)
    assert (found["own_uw"] > limit) == (step > 0)


@pytest.mark.parametrize("current, load, message", [
    (None, PLATE_PF * 1e-12, "no VDD current"),
    ("short", PLATE_PF * 1e-12, "VDD current: window"),
    ("nan", PLATE_PF * 1e-12, "VDD current: a waveform holds NaN"),
    ("good", None, "plate load must be a positive capacitance"),
    ("good", 0.0, "plate load must be a positive capacitance"),
    ("good", float("nan"), "plate load must be a positive capacitance"),
])
def test_own_power_bad_input(current, load, message):
    waves = clock()
    found = supply(waves)
    if current == "short":
        keep = found["time"] < 300e-9
        found = {name: vector[keep] for name, vector in found.items()}
    elif current == "nan":
        found["ivdd"][100] = np.nan
    with pytest.raises(ClockError, match=message):
        clock_figures.measure(waves, VDD, supply=None if current is None else found, plate_load=load)


@pytest.mark.parametrize("log, message", [
    (None, "can't read the bench's log"),
    ("pvdd_uw = 491\n", "0 plate_load_pf lines"),
    ("plate_load_pf = 16.1\nplate_load_pf = 16.1\n", "2 plate_load_pf lines"),
    ("plate_load_pf = sixteen\n", "not a plate load"),
    ("plate_load_pf = 16.1 pF\n", "not a plate load"),
    ("plate_load_pf = -16.1\n", "not a plate load"),
])
def test_post_plate_load(tmp_path, log, message):
    waves = clock()
    wrdata(tmp_path / "clock_waves.txt", waves)
    write_run(tmp_path, waves)
    if log is None:
        (tmp_path / "run.log").unlink()
    else:
        (tmp_path / "run.log").write_text(log)
    failed(post(tmp_path), message)


def test_post_missing_supply(tmp_path):
    waves = clock()
    wrdata(tmp_path / "clock_waves.txt", waves)
    write_run(tmp_path, waves)
    (tmp_path / "clock_supply.txt").unlink()
    failed(post(tmp_path), "can't read wrdata file")


def test_post_garbled_supply(tmp_path):
    waves = clock()
    wrdata(tmp_path / "clock_waves.txt", waves)
    write_run(tmp_path, waves)
    shutil.copy(CASES / "garbled_waves.txt", tmp_path / "clock_supply.txt")
    failed(post(tmp_path), "garbled wrdata file")


# RUN ENDING INSIDE AN EDGE
def test_run_cut_inside_a_rising_edge():
    waves = clock()
    whole = clock_figures.measure(waves, VDD)
    rise = clock_figures.crossings(waves["time"], waves["ck1"], 0.5 * VDD, True)[-1]
    keep = waves["time"] <= rise + 0.1e-9
    cut = clock_figures.measure({name: vector[keep] for name, vector in waves.items()}, VDD)
    assert cut["freq_mhz"] == pytest.approx(whole["freq_mhz"], rel=1e-9)
    assert cut["dead_min_ns"] == pytest.approx(whole["dead_min_ns"], abs=1e-6)


def test_run_cut_inside_the_last_plate_fall():
    # The last CK2 pulse loses its fall to the end of the run while its gate pulse is whole; that gate pulse is past
    # the window and must not be matched to an earlier plate pulse, which would give a margin of minus a period
    waves = clock()
    whole = clock_figures.measure(waves, VDD)
    fall = clock_figures.crossings(waves["time"], waves["g2"], 0.1 * VDD, False)[-1]
    keep = waves["time"] <= fall + 0.2e-9
    cut = clock_figures.measure({name: vector[keep] for name, vector in waves.items()}, VDD)
    assert cut["nest_off_min_ns"] == pytest.approx(whole["nest_off_min_ns"], abs=1e-6)
    assert cut["nest_off_min_ns"] == pytest.approx(SHAPE["off2"], abs=0.05)
    assert cut["gate_missing"] == 0
