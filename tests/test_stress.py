import os
from pathlib import Path

import numpy as np
import pytest

from pumpgen import stress
from pumpgen.stress import StressError

CASES = Path(__file__).parent / "cases" / "stress"
NETS = ["vdd", "n1", "ga", "ckb", "wa", "vout", "gb", "cka", "wb"]


def waves(**levels):
    time = np.linspace(0, 1e-6, 11)
    found = {"time": time}
    for net in NETS:
        found[stress.probe(net)] = np.full_like(time, levels.get(net, 0.0))
    return found


def test_every_stage_transistor_is_listed():
    devices = stress.pump_devices(CASES / "pump.yaml")
    names = [name for name, _ in devices]
    assert len(names) == 12
    assert "xfirst.xmswitch" in names and "xsecond.xmdiode" in names
    assert dict(devices)["xsecond.xmswitch"] == {"D": "VOUT", "G": "GB", "S": "N1"}


def test_hand_value():
    devices = stress.pump_devices(CASES / "pump.yaml")
    found, worst = stress.stress(devices, waves(vdd=1.2, n1=2.4, vout=3.6, gb=0.0))
    assert found["xsecond.xmswitch"] == pytest.approx(3.6)
    assert found["xsecond.xmpull_down"] == pytest.approx(0.0)
    assert found[worst] == pytest.approx(3.6)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_in_both_orders(first, second):
    devices = [("xa.xm1", {"D": "N1", "G": "VSS", "S": "VSS"}), ("xb.xm1", {"D": "VOUT", "G": "VSS", "S": "VSS"})]
    found, worst = stress.stress(devices, waves(n1=first, vout=second))
    assert worst == ("xb.xm1" if second > first else "xa.xm1")
    assert found[worst] == max(first, second)


@pytest.mark.parametrize("level, passes", [(3.29, True), (3.31, False)])
def test_either_side_of_the_row(level, passes):
    devices = stress.pump_devices(CASES / "pump.yaml")
    found, worst = stress.stress(devices, waves(vout=level))
    assert (found[worst] <= 3.3) == passes


def test_device_left_out_fails():
    devices = stress.pump_devices(CASES / "pump.yaml")
    partial = waves(vout=2.0)
    del partial["v(xdut.gb)"]
    with pytest.raises(StressError, match="xsecond"):
        stress.stress(devices, partial)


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


# POST SCRIPT
def test_post_script(tmp_path):
    import subprocess
    import sys

    table = waves(vout=3.4, n1=2.4, vdd=1.2)
    table["v(vout)"] = np.linspace(0, 3.45, 11)
    names = [name for name in table if name != "time"]
    header = " ".join(f"time {name}" for name in names)
    rows = np.column_stack([vector for name in names for vector in (table["time"], table[name])])
    np.savetxt(tmp_path / "light_waves.txt", rows, header=header, comments="")
    root = Path(__file__).parent.parent
    done = subprocess.run([sys.executable, "benches/light_figures.py", str(CASES / "pump.yaml")], cwd=root,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["vstress_v = 3.45", "vout_peak_v = 3.45"]
    assert len((tmp_path / "stress_devices.txt").read_text().splitlines()) == 12


def test_post_script_fails_on_a_broken_block(tmp_path):
    import subprocess
    import sys

    root = Path(__file__).parent.parent
    done = subprocess.run([sys.executable, "benches/light_figures.py", str(tmp_path / "absent.yaml")], cwd=root,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and not done.stdout
    assert "Traceback" not in done.stderr


def test_ports_are_probed_at_the_bench_level():
    assert stress.probe("VOUT") == "v(vout)"
    assert stress.probe("VSS") == "0"
    assert stress.probe("N1") == "v(xdut.n1)"


def test_light_deck_writes_every_net():
    text = stress.light_deck(CASES / "pump.yaml")
    written = [line for line in text.splitlines() if line.startswith("wrdata")][0].split()[2:]
    nets = {net for _, terminals in stress.pump_devices(CASES / "pump.yaml") for net in terminals.values()}
    assert sorted(written) == sorted(stress.probe(net) for net in nets if net != "VSS")


def test_committed_light_bench_is_generated(monkeypatch):
    root = Path(__file__).parent.parent
    monkeypatch.chdir(root)
    assert (root / "benches" / "light.sp").read_text() == stress.light_deck("design/dickson_pump.yaml")
