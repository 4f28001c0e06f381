import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pumpgen.netlist import benches as decks
from pumpgen.measure import stress
from pumpgen.measure.stress import StressError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "stress"
PYTHON = ROOT / ".venv" / "bin" / "python"
NETS = ["VDD", "N1", "GA", "CKB", "WA", "VOUT", "GB", "CKA", "WB", "KICK"]


def waves(**levels):
    time = np.linspace(0, 1e-6, 11)
    found = {"time": time}
    for net in NETS:
        found[decks.probe(net)] = np.full_like(time, levels.get(net.lower(), 0.0))
    return found


# DEVICES
def test_every_stage_transistor_is_listed():
    devices = stress.pump_devices(CASES / "pump.yaml")
    names = [name for name, _ in devices]
    assert len(names) == 13
    assert "xfirst.xmswitch" in names and "xsecond.xmdiode" in names
    assert dict(devices)["xsecond.xmswitch"] == {"D": "v(vout)", "G": "v(xdut.gb)", "S": "v(xdut.n1)"}
    assert dict(devices)["xfirst.xmpull_down"] == {"D": "v(xdut.ga)", "G": "v(xdut.ckb)", "S": "0"}


def test_block_transistor_is_listed():
    devices = dict(stress.pump_devices(CASES / "pump.yaml"))
    assert devices["xmreset"] == {"D": "v(vdd)", "G": "v(xdut.n1)", "S": "v(xdut.kick)"}
    assert not any("kick" in name for name in devices)


def test_committed_block_devices():
    names = [name for name, _ in stress.pump_devices(ROOT / "design" / "dickson_pump.yaml")]

    # stage1 has 6 devices, stage2 9 with lift, hold and cascode, the output stage 8, and the block its boot_reset
    assert len(names) == 24
    assert "xmboot_reset" in names and "xstage2.xmcascode" in names
    cascode = dict(stress.pump_devices(ROOT / "design" / "dickson_pump.yaml"))["xstage2.xmcascode"]
    assert cascode == {"D": "v(xdut.gate2)", "G": "v(vdd)", "S": "v(xdut.xstage2.cas)"}


# FIGURES
def test_hand_value():
    devices = stress.pump_devices(CASES / "pump.yaml")
    found, worst = stress.stress(devices, waves(vdd=1.2, n1=2.4, vout=3.6, gb=0.0, kick=3.0))
    assert found["xsecond.xmswitch"] == pytest.approx(3.6)
    assert found["xsecond.xmpull_down"] == pytest.approx(0.0)

    # reset: Vgs 2.4 - 3.0, Vgd 2.4 - 1.2, Vds 1.2 - 3.0
    assert found["xmreset"] == pytest.approx(1.8)
    assert found[worst] == pytest.approx(3.6)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_in_both_orders(first, second):
    devices = [("xa.xm1", {"D": "v(xdut.n1)", "G": "0", "S": "0"}), ("xb.xm1", {"D": "v(vout)", "G": "0", "S": "0"})]
    found, worst = stress.stress(devices, waves(n1=first, vout=second))
    assert worst == ("xb.xm1" if second > first else "xa.xm1")
    assert found[worst] == max(first, second)


@pytest.mark.parametrize("level, passes", [(3.29, True), (3.31, False)])
def test_either_side_of_the_limit(level, passes):
    devices = stress.pump_devices(CASES / "pump.yaml")
    found, worst = stress.stress(devices, waves(vout=level))
    assert (found[worst] <= 3.3) == passes


@pytest.mark.parametrize("level, passes", [(3.29, True), (3.31, False)])
def test_block_transistor_either_side_of_the_limit(level, passes):
    found, worst = stress.stress(stress.pump_devices(CASES / "pump.yaml"), waves(kick=level))
    assert worst == "xmreset"
    assert (found[worst] <= 3.3) == passes


@pytest.mark.parametrize("vector, device", [("v(xdut.gb)", "xsecond"), ("v(xdut.kick)", "xmreset")],
                         ids=["stage_device", "block_transistor"])
def test_device_left_out_fails(vector, device):
    devices = stress.pump_devices(CASES / "pump.yaml")
    partial = waves(vout=2.0)
    del partial[vector]
    with pytest.raises(StressError, match=device):
        stress.stress(devices, partial)


def test_no_devices_fails():
    with pytest.raises(StressError, match="no pump transistor"):
        stress.stress([], waves())


# WAVEFORM FILES
def test_read_named(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(xdut.n1) time v(xdut.vout)\n0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    found = stress.read_named(path)
    assert list(found) == ["time", "v(xdut.n1)", "v(xdut.vout)"]
    assert found["v(xdut.vout)"][-1] == 2.5


@pytest.mark.parametrize("name", ["garbled_waves.txt", "absent.txt"])
def test_unreadable_waves_fail(name):
    with pytest.raises(StressError):
        stress.read_named(CASES / name)


# LIGHT DECK
def test_light_deck_writes_every_net():
    text = decks.light_deck(CASES / "pump.yaml")
    written = [line for line in text.splitlines() if line.startswith("wrdata")][0].split()[2:]
    vectors = {vector for _, terminals in stress.pump_devices(CASES / "pump.yaml") for vector in terminals.values()}
    assert sorted(written) == sorted(vector for vector in vectors if vector != "0")
    assert "v(xdut.kick)" in written


# POST SCRIPT
def light_vectors():
    text = (ROOT / "benches" / "light.sp").read_text()
    return next(line for line in text.splitlines() if line.startswith("wrdata")).split()[2:]


def write_named(path, table):
    names = [name for name in table if name != "time"]
    rows = np.column_stack([vector for name in names for vector in (table["time"], table[name])])
    np.savetxt(path, rows, header=" ".join(f"time {name}" for name in names), comments="")


def light_waves(**first):
    """Every vector of the committed light bench at 0 V but VOUT, which rises to 3.45 V; first moves a first sample."""
    time = np.linspace(0, 6e-6, 61)
    table = {"time": time, **{vector: np.zeros_like(time) for vector in light_vectors()}}
    table["v(vout)"] = np.linspace(0, 3.45, time.size)
    for vector, level in first.items():
        table[vector][0] = level
    return table


def run_light(folder, block="design/dickson_pump.yaml"):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2")
    return subprocess.run([str(PYTHON), "benches/light_figures.py", block], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)


def test_post_script(tmp_path):
    write_named(tmp_path / "light_waves.txt", light_waves())
    done = run_light(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = [line for line in done.stdout.splitlines() if " = " in line]
    assert figures == ["vstress_v = 3.45", "vout_peak_v = 3.45"]
    table = (tmp_path / "stress_devices.txt").read_text().splitlines()
    assert len(table) == 24
    assert "xmboot_reset 0" in table


def test_post_script_fails_on_a_broken_block(tmp_path):
    done = run_light(tmp_path, str(tmp_path / "absent.yaml"))
    assert done.returncode != 0 and not done.stdout
    assert "Traceback" not in done.stderr


@pytest.mark.parametrize("level, passes", [(0.0, True), (0.02, False)])
def test_post_script_checks_the_start_state(tmp_path, level, passes):
    write_named(tmp_path / "light_waves.txt", light_waves(**{"v(xdut.boot)": level}))
    done = run_light(tmp_path)
    assert (done.returncode == 0) == passes, done.stderr
    if passes:
        assert "start v(xdut.boot) 0 V, .ic 0 V" in done.stdout.splitlines()
    else:
        assert not done.stdout and "v(xdut.boot) at 0.02 V" in done.stderr
        assert "Traceback" not in done.stderr
