import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pumpgen.measure import pump as pump_figures
from pumpgen.measure.pump import PumpError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "pump"
VDD = 1.2
PERIOD = 50e-9


def pump(periods=14, ripple=0.08, level=2.6, draw=60e-6, ripple_at=None):
    """A square CK1, a sawtooth VOUT (linear droop, instant recharge at each CK1 rise) and a VDD current
    that is draw during the high half and zero in the low half. Samples are dense near the edges and in
    every high half, as a simulator's would be where the current flows."""
    edges = np.arange(periods + 1) * PERIOD + 5e-9
    dense = np.concatenate([edge + np.linspace(-1e-9, 1e-9, 401) for edge in edges]
                           + [edge + PERIOD / 2 + np.linspace(-1e-9, 1e-9, 401) for edge in edges]
                           + [edge + np.linspace(0, PERIOD / 2, 120) for edge in edges])
    time = np.unique(np.concatenate([np.linspace(0, edges[-1] + 20e-9, 400), dense, edges, edges + PERIOD / 2]))
    phase = ((time - 5e-9) % PERIOD) / PERIOD
    ck1 = np.where(phase < 0.5, VDD, 0.0)
    ck1[time < 5e-9] = 0.0
    sizes = np.full(periods + 2, ripple)
    if ripple_at is not None:
        sizes[ripple_at[0]] = ripple_at[1]
    count = np.clip(((time - 5e-9) // PERIOD).astype(int) + 1, 0, periods + 1)
    vout = level + sizes[count] / 2 - sizes[count] * phase
    ivdd = -np.where(phase < 0.5, draw, 0.0)
    return {"time": time, "vout": vout, "vdd": np.full_like(time, VDD), "ivdd": ivdd, "ck1": ck1}


# HAND VALUES
def test_hand_values():
    figures = pump_figures.measure(pump(), VDD, 20e-6)
    assert figures["vout_v"] == pytest.approx(2.6, abs=1e-4)
    assert figures["ripple_mv"] == pytest.approx(80, rel=1e-3)
    assert figures["freq_mhz"] == pytest.approx(20, rel=1e-6)
    assert figures["pin_uw"] == pytest.approx(VDD * 30e-6 * 1e6, rel=1e-3)
    assert figures["pin_dc_uw"] == pytest.approx(figures["pin_uw"], rel=1e-9)
    assert figures["pout_uw"] == pytest.approx(2.6 * 20, rel=1e-4)
    assert figures["efficiency_pct"] == pytest.approx(100 * 52 / 36, rel=1e-3)


def test_plain_mean_would_miss():
    waves = pump()
    start, stop = pump_figures.window(waves["time"], waves["ck1"], VDD)
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    plain = np.mean(-waves["ivdd"][inside]) * VDD
    assert abs(plain / (VDD * 30e-6) - 1) > 0.1


# LIMITS AND WORST PICKS
@pytest.mark.parametrize("level, passes", [(2.49, False), (2.51, True)])
def test_vout_either_side_of_the_limit(level, passes):
    assert (pump_figures.measure(pump(level=level), VDD, 20e-6)["vout_v"] >= 2.5) == passes


@pytest.mark.parametrize("ripple, passes", [(0.101, False), (0.099, True)])
def test_ripple_either_side_of_the_limit(ripple, passes):
    assert (pump_figures.measure(pump(ripple=ripple), VDD, 20e-6)["ripple_mv"] <= 100) == passes


@pytest.mark.parametrize("index", [5, 13])
def test_ripple_takes_the_worst_period(index):
    figures = pump_figures.measure(pump(ripple_at=(index, 0.15)), VDD, 20e-6)
    assert figures["ripple_mv"] == pytest.approx(150, rel=2e-3)


# SPICE NUMBERS
@pytest.mark.parametrize("text, value", [("20u", 20e-6), ("1.5meg", 1.5e6), ("2e-5", 2e-5), ("10pF", 10e-12), ("0", 0.0)])
def test_spice_numbers(text, value):
    assert pump_figures.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "twenty", "20 u", "1..2"])
def test_garbled_numbers(text):
    with pytest.raises(PumpError):
        pump_figures.spice_number(text)


# FAILURES
def test_too_few_periods():
    with pytest.raises(PumpError, match="whole periods"):
        pump_figures.measure(pump(periods=6), VDD, 20e-6)


def test_missing_vector():
    waves = pump()
    del waves["ivdd"]
    with pytest.raises(PumpError, match="ivdd"):
        pump_figures.measure(waves, VDD, 20e-6)


def test_no_input_power():
    waves = pump()
    waves["ivdd"] = -waves["ivdd"]
    with pytest.raises(PumpError, match="no efficiency"):
        pump_figures.measure(waves, VDD, 20e-6)


def test_garbled_file():
    with pytest.raises(pump_figures.power.PowerError):
        pump_figures.read(CASES / "garbled_waves.txt")


# START-UP
def ramp(end=3.0):
    time = np.concatenate([np.linspace(0, 100e-9, 11), np.linspace(100.5e-9, 5e-6, 2000)])
    en = np.where(time >= 100e-9, VDD, 0.0)
    en[10] = 0.0
    vout = np.clip((time - 100e-9) / 4e-6, 0, None) * end
    return {"time": time, "en": en, "vout": vout}


def test_startup_hand_value():
    # EN crosses VDD/2 at 100.25 ns, VOUT reaches 2.5 V at 100 ns + 2.5/3 * 4 us
    found = pump_figures.startup(ramp(), VDD)
    assert found["t_on_us"] == pytest.approx((100e-9 + 2.5 / 3 * 4e-6 - 100.25e-9) * 1e6, rel=1e-6)


@pytest.mark.parametrize("end, fails", [(2.49, True), (2.6, False)])
def test_startup_needs_the_target(end, fails):
    if fails:
        with pytest.raises(PumpError, match="never reaches"):
            pump_figures.startup(ramp(end * 4e-6 / 4.9e-6), VDD)
    else:
        assert pump_figures.startup(ramp(end * 4e-6 / 4.9e-6), VDD)["t_on_us"] > 0


def test_startup_needs_en():
    waves = ramp()
    waves["en"] = np.zeros_like(waves["en"])
    with pytest.raises(PumpError, match="EN never"):
        pump_figures.startup(waves, VDD)


# START-UP POST SCRIPT
def startup_waves(**first):
    """Every vector of the committed start-up bench: EN and VOUT as ramp() gives them, the other nodes at 0 V."""
    text = (ROOT / "benches" / "startup.sp").read_text()
    vectors = next(line for line in text.splitlines() if line.startswith("wrdata")).split()[2:]
    waves = ramp()
    table = {"time": waves["time"], **{vector: np.zeros_like(waves["time"]) for vector in vectors}}
    table["v(en)"], table["v(vout)"] = waves["en"], waves["vout"]
    for vector, level in first.items():
        table[vector][0] = level
    return table


def run_startup(folder, table):
    names = [name for name in table if name != "time"]
    rows = np.column_stack([vector for name in names for vector in (table["time"], table[name])])
    np.savetxt(folder / "startup_waves.txt", rows, fmt="%.10e", header=" ".join(f"time {name}" for name in names),
               comments="")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2")
    return subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "benches/startup_figures.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_startup_post_script(tmp_path):
    done = run_startup(tmp_path, startup_waves())
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "start v(xdut.gate3) 0 V, .ic 0 V" in lines
    assert len([line for line in lines if line.startswith("start ")]) == 12
    assert lines[-1] == f"t_on_us = {(100e-9 + 2.5 / 3 * 4e-6 - 100.25e-9) * 1e6:.6g}"


def test_startup_post_script_checks_the_start_state(tmp_path):
    done = run_startup(tmp_path, startup_waves(**{"v(xdut.gate3)": 0.02}))
    assert done.returncode != 0 and not done.stdout
    assert "v(xdut.gate3) at 0.02 V" in done.stderr and "Traceback" not in done.stderr


def test_startup_post_script_names_a_missing_en(tmp_path):
    table = startup_waves()
    del table["v(en)"]
    done = run_startup(tmp_path, table)
    assert done.returncode != 0 and not done.stdout
    assert "v(en)" in done.stderr


# SIGN OF THE DISABLED CURRENT
@pytest.mark.parametrize("deck", ["off.sp", "clock_off.sp"])
def test_off_bench_reads_a_known_load_as_positive(tmp_path, deck):
    # The bench's own measurement lines, with a 1 uA load from VDD to VSS in place of the block
    text = (ROOT / "benches" / deck).read_text().splitlines()
    control = text[text.index(".control"):]
    lines = [text[0], "VDD vdd 0 1.2", "ILEAK vdd 0 1u", ".options abstol=1e-15"] + control
    (tmp_path / "sign.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "sign.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = [line for line in done.stdout.splitlines() if line.startswith("ivdd_na = ")]
    assert found, done.stdout + done.stderr
    assert float(found[0].split(" = ")[1]) == pytest.approx(1000, rel=1e-6)
