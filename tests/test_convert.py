import subprocess
import sys

import pytest

from beard import convert, gain_stage, spice

RAW = """Title: * gain stage offset
Date: Tue Dec 22 22:24:37  2026
Plotname: DC transfer characteristic
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttemp-sweep\ttemperature
\t1\tv(out)\tvoltage
\t2\tv(tap)\tvoltage
\t3\tv(xdivider.n2)\tvoltage
\t4\tv(n.xdivider.x0.nsg13_lv_pmos#gp)\tvoltage
Values:
 0\t2.700000e+01
\t3.700000e-01
\t3.700000e-02
\t7.400000e-02
\t3.700000e-02
 1\t0.000000e+00
\t3.350000e-01
\t3.350000e-02
\t6.700000e-02
\t3.350000e-02
"""


def finished():
    """A real child that has already ended cleanly, in place of an ngspice run."""
    return subprocess.Popen(["true"])


def test_raw_last_point(tmp_path):
    print("an ASCII raw file gives the last point of each vector")
    path = tmp_path / "threshold.raw"
    path.write_text(RAW)
    values = spice.read_raw(path)
    assert values["v(out)"] == pytest.approx(0.335)
    assert values["temp-sweep"] == pytest.approx(0.0)
    assert values["v(xdivider.n2)"] == pytest.approx(0.067)


def test_raw_truncated_or_missing_fails(tmp_path):
    print("a truncated or missing raw file fails")
    path = tmp_path / "threshold.raw"
    path.write_text(RAW.rsplit("\t", 2)[0] + "\n")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(path)
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "absent.raw")
    path.write_text("Title: nothing\n")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(path)


def test_start_voltages_map_the_string(tmp_path):
    print("the threshold solve's string nodes map onto the converter")
    path = tmp_path / "threshold.raw"
    path.write_text(RAW)
    nodes = spice.read_raw(path)
    nodes.update({"v(xdivider.n3)": 0.1, "v(xdivider.x7.1)": 0.067})
    start = gain_stage.start_voltages(0.3351, nodes)
    assert start["xafe.vth"] == pytest.approx(0.3351)
    assert start["xafe.vref"] == pytest.approx(0.335)
    assert start["xafe.tap"] == pytest.approx(0.0335)
    assert start["xafe.xdiv.n2"] == pytest.approx(0.067)
    assert start["xafe.xdiv.x7.1"] == pytest.approx(0.067)
    assert start["xafe.ramp"] == 0.0 and start["xafe.cs"] == 0.0
    assert not any("#" in name for name in start)
    with pytest.raises(spice.SimulationError):
        gain_stage.start_voltages(0.3351, {"v(out)": 0.335, "v(tap)": 0.0335})


def test_clock_edges():
    print("the controller clock runs at 4 MHz from its first edge")
    lines = convert.clock_edges(1.1e-6).splitlines()
    assert lines[0] == "0 0s"
    times = [float(line.split()[0]) for line in lines[1:]]
    states = [line.split()[1] for line in lines[1:]]
    assert times[0] == pytest.approx(convert.CLOCK_FIRST_EDGE)
    assert states[:4] == ["1s", "0s", "1s", "0s"]
    assert all(later - earlier == pytest.approx(convert.CLOCK_PERIOD / 2) for earlier, later in zip(times, times[1:]))
    assert times[-2] < 1.1e-6 <= times[-2] + convert.CLOCK_PERIOD


def test_transient_operating_point_fails(tmp_path):
    print("a conversion that fell back to a transient operating point is void")
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Transient op started\n"
                                      "Note: Transient op finished successfully\nTotal analysis time (seconds) = 20\n")
    with pytest.raises(spice.SimulationError):
        spice.finish(tmp_path, finished())
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\nTotal analysis time (seconds) = 20\n")
    log = spice.finish(tmp_path, finished())
    assert 0.0 <= spice.cpu_seconds(log) < 1.0


def test_reversed_cosimulation_fails(tmp_path):
    print("d_cosim running behind the controller is an error")
    (tmp_path / "run.log").write_text("Error: time reversal (1.78e-05->1.77e-05) in Icarus Shim VPI!\n")
    with pytest.raises(spice.SimulationError):
        spice.finish(tmp_path, finished())


def test_cpu_time_comes_from_the_process(tmp_path):
    print("the CPU time is the child's own, not ngspice's elapsed analysis time")
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 20\n")
    process = subprocess.Popen([sys.executable, "-c", "sum(range(3000000))"])
    seconds = spice.cpu_seconds(spice.finish(tmp_path, process))
    assert 0.01 < seconds < 10.0
    with pytest.raises(spice.SimulationError):
        spice.cpu_seconds("Total analysis time (seconds) = 20\n")
