import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pumpgen.measure import power
from pumpgen.measure.power import PowerError

CASES = Path(__file__).parent / "cases" / "power"
CLOCK = 1e-3  # switched-capacitor clock period in s
RESISTOR = 10  # R1 and R2
LOAD = 10e3  # RL


def ngspice(deck, folder, raw):
    run = subprocess.run(["ngspice", "-b", "-r", raw, str(deck)], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / raw


def ascii_raw(vectors, flags="real"):
    lines = ["Title: hand-made plot", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(vectors)}", f"No. Points: {len(next(iter(vectors.values())))}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(vectors)]
    lines.append("Values:")
    for point, row in enumerate(zip(*vectors.values())):
        lines.append(f"{point}\t\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


# WAVEFORMS
def square(periods=4):
    # Edges are repeated time points, so the trapezoid is exact. The high halves are
    # sampled 20 times as densely as the low halves.
    time, value = [], []
    for start in range(periods):
        time += [*np.linspace(start, start + 0.5, 41), start + 0.5, start + 0.75, start + 1]
        value += [1.0] * 41 + [0.0] * 3
    return np.array(time), np.array(value)


def triangle(periods=4):
    # Dense samples around each peak, sparse on the slopes
    time = []
    for start in range(periods):
        time += [start, start + 0.25, *np.linspace(start + 0.45, start + 0.55, 51), start + 0.75]
    time = np.array(time + [periods])
    return time, 1 - 2 * np.abs(time - np.floor(time) - 0.5)


@pytest.mark.parametrize("wave", [square, triangle])
def test_weighted_average(wave):
    time, value = wave()
    start, stop = power.window(time, 1, 4)
    assert (start, stop) == (0, 4)
    assert power.average(time, value, start, stop) == pytest.approx(0.5, rel=1e-9)
    assert abs(power.plain_mean(time, value, start, stop) / 0.5 - 1) > 0.2


@pytest.mark.parametrize("end", [3.25, 3.5, 4.0])
def test_window_phase(end):
    time, value = square()
    start, stop = power.window(time, 1, 2, end)
    assert (start, stop) == (end - 2, end)
    assert power.average(time, value, start, stop) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("end", [None, 4.0])
def test_window_end_given_or_last(end):
    assert power.window(square()[0], 1, 3, end) == (1.0, 4.0)


def test_window_end_before_last():
    assert power.window(square()[0], 1, 3, 3.0) == (0.0, 3.0)


def test_integral_edges_between_samples():
    time, value = triangle()
    assert power.integral(time, value, 0.1, 0.3) == pytest.approx(0.08, rel=1e-9)
    assert power.integral(time, 2 * value, 0.1, 0.3) == pytest.approx(0.16, rel=1e-9)


def test_plain_mean_counts_samples():
    time, value = square(1)
    assert power.plain_mean(time, value, 0, 1) == pytest.approx(41 / 44)


def test_average_power():
    time, pulse = square()
    supply = 1.2 * pulse
    assert power.average_power(time, supply, 3e-3 * pulse, 1, 4) == pytest.approx(1.8e-3, rel=1e-9)
    assert power.average_power(time, supply, 3e-3 * (1 - pulse), 1, 4) == 0


@pytest.mark.parametrize("stop", [2.0, 2 + 1e-7, 2 - 1e-7, 1.0, 1 - 1e-7])
def test_whole_periods(stop):
    power.check_whole_periods(0, stop, 1)


# ERRORS
@pytest.mark.parametrize("start, stop, period", [(0, 2.5, 1), (0, 2.01, 1), (0, 0.5, 1), (0, 0, 1), (2, 0, 1),
                                                 (0, 2, 0), (0, 2, -1)])
def test_not_whole_periods(start, stop, period):
    with pytest.raises(PowerError):
        power.check_whole_periods(start, stop, period)


def test_average_power_part_period():
    time, pulse = square()
    with pytest.raises(PowerError, match="whole number"):
        power.average_power(time, pulse, pulse, 1, 2.5)


@pytest.mark.parametrize("period, periods, end", [(1, 0, None), (1, -1, None), (0, 2, None), (-1, 2, None),
                                                  (1, 5, None), (1, 2, 4.5), (1, 2, 1.5)])
def test_bad_window(period, periods, end):
    with pytest.raises(PowerError):
        power.window(square()[0], period, periods, end)


@pytest.mark.parametrize("start, stop", [(-0.5, 2), (2, 4.5), (-1, 5), (3, 1), (2, 2)])
def test_integral_window_outside(start, stop):
    time, value = square()
    with pytest.raises(PowerError, match="empty or not inside"):
        power.integral(time, value, start, stop)
    with pytest.raises(PowerError, match="empty or not inside"):
        power.plain_mean(time, value, start, stop)


@pytest.mark.parametrize("time, value, message", [
    ([], [], "at least 2 points"),
    ([0.0], [1.0], "at least 2 points"),
    ([0, 1, 2], [1, 2], "lengths differ"),
    ([0, 1], [1, 2, 3], "lengths differ"),
    ([0, 2, 1, 3], [0, 0, 0, 0], "time decreases after point 1"),
    ([0, 1, 2, 3], [0, np.nan, 0, 0], "NaN"),
    ([0, np.nan, 2, 3], [0, 0, 0, 0], "NaN"),
])
def test_bad_vectors(time, value, message):
    with pytest.raises(PowerError, match=message):
        power.integral(time, value, 0, 1)


def test_repeated_time_allowed():
    assert power.integral([0, 1, 1, 2], [0, 0, 1, 1], 0, 2) == 1


def test_average_power_unequal_lengths():
    with pytest.raises(PowerError, match="lengths differ"):
        power.average_power([0, 1, 2], [1, 1, 1], [1, 1], 1, 1)


# RAW FILES
@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    folder = tmp_path_factory.mktemp("divider")
    binary = ngspice(CASES / "rc_divider.cir", folder, "binary.raw")

    text = (CASES / "rc_divider.cir").read_text()
    control = ".control\nset filetype=ascii\nrun\nwrdata printed.txt v(out) i(v1)\n.endc\n.end\n"
    (folder / "ascii.cir").write_text(text.replace(".end\n", control))
    ascii = ngspice(folder / "ascii.cir", folder, "ascii.raw")
    return binary, ascii, folder / "printed.txt"


def test_raw_forms(divider):
    assert divider[0].read_bytes().count(b"\nBinary:\n") == 1
    assert divider[1].read_bytes().count(b"\nValues:\n") == 1


@pytest.mark.parametrize("form", [0, 1], ids=["binary", "ascii"])
def test_raw_divider_values(divider, form):
    found = power.read_raw(divider[form])
    assert list(found) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert found["time"][0] == 0 and found["time"][-1] == pytest.approx(100e-6, rel=1e-12)

    # 1 V and 2 V across 1k over 3k
    assert found["v(out)"][0] == pytest.approx(0.75, rel=1e-12)
    assert found["i(v1)"][0] == pytest.approx(-0.25e-3, rel=1e-12)
    assert found["v(out)"][-1] == pytest.approx(1.5, rel=1e-6)
    assert found["v(out)"].min() < 0.76 and found["v(out)"].max() > 1.49


def test_raw_binary_equals_ascii(divider):
    binary, ascii = power.read_raw(divider[0]), power.read_raw(divider[1])
    assert binary.keys() == ascii.keys()
    for name in binary:
        np.testing.assert_allclose(ascii[name], binary[name], rtol=1e-14, atol=0, err_msg=name)


def test_printed_equals_raw(divider):
    raw = power.read_raw(divider[1])
    printed = power.read_printed(divider[2], ["v(out)", "i(v1)"])
    assert list(printed) == ["time", "v(out)", "i(v1)"]
    for name in printed:
        np.testing.assert_allclose(printed[name], raw[name], rtol=1e-8, atol=0, err_msg=name)
    assert list(power.read_printed(divider[2])) == ["time", 0, 1]


@pytest.mark.parametrize("first", [0, 1], ids=["binary-then-ascii", "ascii-then-binary"])
def test_raw_last_plot(divider, tmp_path, first):
    made = ascii_raw({"time": [0.0, 1.0], "v(x)": [2.0, 3.0]}).encode()
    plots = [divider[0].read_bytes(), made]
    (tmp_path / "two.raw").write_bytes(plots[first] + plots[1 - first])
    found = power.read_raw(tmp_path / "two.raw")
    assert ("v(x)" in found) == (first == 0)
    assert ("v(out)" in found) == (first == 1)


def test_raw_names_lowercased(tmp_path):
    (tmp_path / "upper.raw").write_text(ascii_raw({"TIME": [0.0, 1.0], "V(OUT)": [2.0, 3.0]}))
    found = power.read_raw(tmp_path / "upper.raw")
    assert list(found) == ["time", "v(out)"]
    assert list(found["v(out)"]) == [2.0, 3.0]


def test_raw_garbled():
    with pytest.raises(PowerError, match="garbled.raw: unreadable number"):
        power.read_raw(CASES / "garbled.raw")


def test_raw_truncated(divider, tmp_path):
    data = divider[0].read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-100])
    with pytest.raises(PowerError, match="cut.raw: binary data is truncated"):
        power.read_raw(tmp_path / "cut.raw")


@pytest.mark.parametrize("old, new, message", [
    ("Title: hand-made plot", "Tilte: hand-made plot", "not an ngspice raw file"),
    ("Flags: real", "Flags: complex", "only real data"),
    ("No. Points: 3", "No. Points: 4", "4 points of 2 values"),
    ("No. Points: 3", "No. Points: 2", "2 points of 2 values"),
    ("No. Variables: 2", "No. Variables: 3", "3 variables"),
    ("No. Variables: 2\n", "", "No. Variables"),
    ("\t1\tv(out)\tvoltage", "\t1 v(out)", "garbled variable line"),
    ("\t1\tv(out)\tvoltage", "\t1\ttime\tvoltage", "variables"),
    ("2\t\t2", "3\t\t2", "out of sequence"),
    ("Values:\n", "Values:\n0\t\t1\n", "words follow Values"),
    ("Plotname: Transient Analysis", "Plotname Transient Analysis", "garbled header line"),
])
def test_raw_defects(tmp_path, old, new, message):
    text = ascii_raw({"time": [0.0, 1.0, 2.0], "v(out)": [0.5, 0.6, 0.7]})
    assert old in text
    (tmp_path / "bad.raw").write_text(text.replace(old, new))
    with pytest.raises(PowerError, match=message):
        power.read_raw(tmp_path / "bad.raw")


@pytest.mark.parametrize("content", [b"", b"\x00\x01\x02garbage", b"Title: only a title\n"])
def test_raw_not_raw(tmp_path, content):
    (tmp_path / "bad.raw").write_bytes(content)
    with pytest.raises(PowerError, match="bad.raw"):
        power.read_raw(tmp_path / "bad.raw")


@pytest.mark.parametrize("reader", [power.read_raw, power.read_printed])
def test_missing_file(tmp_path, reader):
    with pytest.raises(PowerError, match="none.raw: can't read"):
        reader(tmp_path / "none.raw")


@pytest.mark.parametrize("content, message", [
    ("0 1 0\n1 2 1\n", "pairs"),
    ("0 1 0 2\n1 2 1\n", "garbled"),
    ("0 1 0 x\n", "garbled"),
    ("", "pairs"),
    ("0 1 1 2\n1 2 2 3\n", "time columns differ"),
])
def test_printed_garbled(tmp_path, content, message):
    (tmp_path / "bad.txt").write_text(content)
    with pytest.raises(PowerError, match=message):
        power.read_printed(tmp_path / "bad.txt")


def test_printed_wrong_names(divider):
    with pytest.raises(PowerError, match="1 names given for 2 vectors"):
        power.read_printed(divider[2], ["v(out)"])


# SWITCHED CAPACITOR AT 1 KHZ
@pytest.fixture(scope="module")
def switched_cap(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switched_cap")
    found = power.read_raw(ngspice(CASES / "switched_cap_1khz.cir", folder, "out.raw"))
    start, stop = power.window(found["time"], CLOCK, 20)
    assert (start, stop) == pytest.approx((0.2, 0.22), rel=1e-12)
    return found, start, stop


def resistor_loss(found, start, stop, mean):
    first = (found["v(vcc)"] - found["v(vr1)"]) / RESISTOR
    second = (found["v(vr2)"] - found["v(vout)"]) / RESISTOR
    return RESISTOR * (mean(found["time"], first**2, start, stop) + mean(found["time"], second**2, start, stop))


def dc_loss(found, start, stop):
    load = power.average(found["time"], found["v(vout)"], start, stop) / LOAD
    output = power.average(found["time"], found["v(vout)"] ** 2, start, stop) / LOAD
    return 1.0 * load - output


def test_switched_cap_output(switched_cap):
    found, start, stop = switched_cap

    # The switched capacitor acts as 1/(f C) = 1k in series with RL
    assert power.average(found["time"], found["v(vout)"], start, stop) == pytest.approx(10 / 11, rel=2e-3)

    supply = power.average_power(found["time"], found["v(vcc)"], -found["i(vcc)"], CLOCK, 20)
    load = power.average(found["time"], found["v(vout)"], start, stop) / LOAD
    assert supply == pytest.approx(load, rel=1e-3)


def test_switched_cap_weighted_loss(switched_cap):
    found, start, stop = switched_cap
    assert resistor_loss(found, start, stop, power.average) == pytest.approx(dc_loss(found, start, stop), rel=0.05)


def test_switched_cap_plain_mean_loss(switched_cap):
    found, start, stop = switched_cap
    assert abs(resistor_loss(found, start, stop, power.plain_mean) / dc_loss(found, start, stop) - 1) > 0.4
