import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pumpgen.measure import stress
from pumpgen.netlist import flat

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("block_run", ROOT / "benches" / "block_run.py")
block_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(block_run)

SWITCH = "@n.xdut.xstage1.xmswitch.nsg13_hv_pmos[ids]"
NAMES = {SWITCH: ["@n.xdut.x0.nsg13_hv_pmos[ids]", "@n.xdut.x1.nsg13_hv_pmos[ids]"],
         "v(xdut.xstage2.cas)": ["v(xdut.xstage2_cas)"]}


def test_rewrite_names_the_flat_vectors():
    deck = f"save v(vout) {SWITCH}\nwrdata w.txt v(vout) {SWITCH} v(xdut.xstage2.cas)\n.ic v(xdut.n1)=1\n"
    lines = block_run.rewrite(deck, NAMES).splitlines()
    assert lines[0] == "save v(vout) @n.xdut.x0.nsg13_hv_pmos[ids] @n.xdut.x1.nsg13_hv_pmos[ids]"
    assert lines[1].endswith("@n.xdut.x1.nsg13_hv_pmos[ids] v(xdut.xstage2_cas)")
    assert lines[2] == ".ic v(xdut.n1)=1"


def write_waves(path, columns):
    time = np.array([0.0, 1e-9, 3e-9])
    header = " ".join(f"time {name}" for name in columns)
    rows = [" ".join(f"{time[index]:.6e} {values[index]:.6e}" for values in columns.values()) for index in range(3)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_restore_sums_fingers(tmp_path):
    # By hand: 2 uA in x0 and 0.5 uA in x1 carry 2.5 uA; the kit's ids is a magnitude, so both read positive
    write_waves(tmp_path / "w.txt", {"v(vout)": [3.0, 3.1, 3.2], "@n.xdut.x0.nsg13_hv_pmos[ids]": [2e-6] * 3,
                                     "@n.xdut.x1.nsg13_hv_pmos[ids]": [0.5e-6] * 3, "v(xdut.xstage2_cas)": [1.0] * 3})
    block_run.restore(tmp_path / "w.txt", ["v(vout)", SWITCH, "v(xdut.xstage2.cas)"], NAMES)
    waves = stress.read_named(tmp_path / "w.txt")
    assert waves[SWITCH] == pytest.approx([2.5e-6] * 3)
    assert waves["v(xdut.xstage2.cas)"] == pytest.approx([1.0] * 3)
    assert waves["v(vout)"] == pytest.approx([3.0, 3.1, 3.2])


def test_restore_fails_on_a_missing_finger(tmp_path):
    write_waves(tmp_path / "w.txt", {"v(vout)": [3.0, 3.1, 3.2], "@n.xdut.x0.nsg13_hv_pmos[ids]": [2e-6] * 3})
    with pytest.raises(KeyError):
        block_run.restore(tmp_path / "w.txt", ["v(vout)", SWITCH], NAMES)


def test_restore_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "w.txt").write_text("time v(vout)\n0 3.0\n1e-9 three\n")
    with pytest.raises(stress.StressError):
        block_run.restore(tmp_path / "w.txt", ["v(vout)"], {})


def test_switch_of_the_block_found_in_a_flat_netlist(tmp_path):
    kind, (drain, gate, source), width = block_run.schematic_device("design/dickson_pump.yaml", "stage1", "switch")
    assert (kind, drain, gate, source) == ("sg13_hv_pmos", "N1", "GATE1", "VDD")
    half = width / 2
    (tmp_path / "pump.spice").write_text(
        ".subckt dickson_pump VDD VSS EN VOUT\n"
        f"X0 n1 gate1 VDD well1 sg13_hv_pmos w={half} l=0.45u\nX1 VDD gate1 n1 well1 sg13_hv_pmos w={half} l=0.45u\n.ends\n")
    names = block_run.flat_names(f"save {SWITCH}\n", "design/dickson_pump.yaml",
                                 flat.read(tmp_path / "pump.spice", "dickson_pump"))
    assert names[SWITCH] == ["@n.xdut.x0.nsg13_hv_pmos[ids]", "@n.xdut.x1.nsg13_hv_pmos[ids]"]


def test_unknown_stage_device_fails():
    with pytest.raises(flat.FlatError, match="no device"):
        block_run.schematic_device("design/dickson_pump.yaml", "stage1", "nokit_switch")


def test_run_without_signoff_environment_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "block_run.py"), "benches/load.sp", "true"],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR not set" in result.stderr


def test_run_with_a_missing_deck_fails(tmp_path):
    env = {**os.environ, "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "block_run.py"), "benches/nokit.sp", "true"],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no deck" in result.stderr
