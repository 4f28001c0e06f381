import copy
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import yaml

from pumpgen.netlist import schematic, sizing
from pumpgen.measure import clock as clock_figures

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "clock" / "no_nesting.yaml"
BENCH = ROOT / "benches" / "clock.sp"
KIT = "ihp-sg13g2"
CORNERS = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerCAP.lib", "cap_typ")]
VDD = 1.2
NEST_MIN_NS = 0.5  # gate inside its plate at both edges
TIMEOUT = 300  # s for one ngspice run, about five times its usual length
TERMINALS = "DGSB"


class RewireError(Exception):
    """A rewiring case that no longer fits its sizing file."""


# REWIRING
def rewire(found, changes, was):
    """A copy of a row sizing with some device terminals moved to other nets."""
    if set(changes) != set(was):
        raise RewireError(f"rewire and was name different devices: {', '.join(sorted(set(changes) ^ set(was)))}")
    found = copy.deepcopy(found)
    for name, terminals in changes.items():
        if name not in found["devices"]:
            raise RewireError(f"{found['cell']} has no device {name}")
        nets = found["devices"][name]["nets"]
        for terminal, net in terminals.items():
            if terminal not in TERMINALS:
                raise RewireError(f"{name}: no terminal {terminal}, a MOS has {', '.join(TERMINALS)}")
            if terminal not in was[name]:
                raise RewireError(f"{name}.{terminal}: the case gives no old net")
            old = was[name][terminal]
            index = TERMINALS.index(terminal)
            if nets[index] != old:
                raise RewireError(f"{name}.{terminal} is on {nets[index]}, not on {old} as the case expects")
            nets[index] = net
    return found


def no_nesting(found):
    case = yaml.safe_load(CASE.read_text())
    assert case["cell"] == found["cell"]
    return rewire(found, case["rewire"], case["was"])


def test_rewire_refuses_a_stale_case():
    found = sizing.read(ROOT / "design" / "clock_driver.yaml")
    with pytest.raises(RewireError, match="has no device gate3_sense_p"):
        rewire(found, {"gate3_sense_p": {"G": "VSS"}}, {"gate3_sense_p": {"G": "SB1"}})
    with pytest.raises(RewireError, match="gate1_sense_p.G is on SB1, not on SB2"):
        rewire(found, {"gate1_sense_p": {"G": "VSS"}}, {"gate1_sense_p": {"G": "SB2"}})
    assert found["devices"]["gate1_sense_p"]["nets"][1] == "SB1"


# BENCH
def models():
    return Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice"


def deck(driver, source):
    # Signoff normally adds the corner and supply to the bench, so they are written in here
    title, rest = BENCH.read_text().split("\n", 1)
    oscillator = sizing.read(ROOT / "design" / "oscillator.yaml")
    lines = [title]
    lines += [f".lib {models() / 'models' / library} {section}" for library, section in CORNERS]
    lines += [".temp 27", f".param vdd={VDD:g}"]
    cells = schematic.spice(oscillator, "design/oscillator.yaml") + schematic.spice(driver, source)
    return "\n".join(lines) + "\n" + cells + rest


def simulate(text, folder):
    folder.mkdir()
    shutil.copy(models() / ".spiceinit", folder)
    (folder / "clock.sp").write_text(text)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "clock.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise AssertionError(f"{folder.name}: ngspice still running after {TIMEOUT} s") from None
    waves = folder / "clock_waves.txt"
    if done.returncode or not waves.is_file():
        state = "written" if waves.is_file() else "missing"
        log = done.stdout[-2000:] + done.stderr[-2000:]
        raise AssertionError(f"{folder.name}: ngspice exit {done.returncode}, waveforms {state}\n{log}")
    return clock_figures.measure(clock_figures.read(waves), VDD)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    drawn = sizing.read(ROOT / "design" / "clock_driver.yaml")
    decks = {
        "drawn": deck(drawn, "design/clock_driver.yaml"),
        "no_nesting": deck(no_nesting(drawn), "design/clock_driver.yaml rewired by no_nesting.yaml"),
    }
    top = tmp_path_factory.mktemp("clock_nesting")

    # Both runs go in parallel, one ngspice thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(simulate, text, top / name) for name, text in decks.items()}
        return {name: run.result() for name, run in runs.items()}


def show(name, found):
    print(f"\n{name}: " + ", ".join(f"{key} = {value:.3f}" for key, value in found.items()))


# NESTING
def test_drawn_design_nests(figures):
    show("drawn", figures["drawn"])
    assert figures["drawn"]["nest_min_ns"] >= NEST_MIN_NS


def test_no_nesting_overlaps(figures):
    show("no_nesting", figures["no_nesting"])
    assert figures["no_nesting"]["nest_on_min_ns"] < 0
