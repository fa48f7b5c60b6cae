import math
import os
import subprocess
import sys

import pytest

from beard.measure import MeasureError
from beard.noise import band_power, conversion_error_pct, input_noise, read_spectrum

FREQUENCIES = [10 ** (index / 20.0) for index in range(0, 181)]
GAIN = 1e5
POLE_HZ = 1e5
SUPPLY_V = 1.2
LOG_FIGURES = {"ramp_cap_pf": 5.0, "ramp_current_50k_na": 150.0, "ramp_current_1m_na": 7.5,
               "output_50k_v": 0.6001, "output_1m_v": 0.5998, "threshold_50k_mv": 375.0, "threshold_1m_mv": 374.0,
               "pair_thermal_50k_pct": 4.0, "pair_flicker_50k_pct": 86.0,
               "pair_thermal_1m_pct": 8.0, "pair_flicker_1m_pct": 74.0}


def one_pole_spectrum(density, gain=GAIN, pole=POLE_HZ, frequencies=FREQUENCIES):
    # White input noise through a one-pole comparator, as ngspice reports it
    output = [density * gain / math.sqrt(1.0 + (frequency / pole) ** 2) for frequency in frequencies]
    return list(frequencies), output, [density] * len(frequencies)


def one_pole_answer(density, pole=POLE_HZ, low=FREQUENCIES[0], high=FREQUENCIES[-1]):
    return density * math.sqrt(pole * (math.atan(high / pole) - math.atan(low / pole)))


def write_spectrum(path, spectrum):
    lines = ["frequency onoise_spectrum inoise_spectrum"]
    lines += [f"{f:.10e} {o:.10e} {i:.10e}" for f, o, i in zip(*spectrum)]
    path.write_text("\n".join(lines) + "\n")


def write_log(path, figures=LOG_FIGURES, extra=""):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"] * 3
    lines += [f"{name} = {value:.10e}" for name, value in figures.items()]
    path.write_text("\n".join(lines) + "\n" + extra)


def write_run(folder, density_50k=100e-9, density_1m=300e-9):
    write_spectrum(folder / "noise_50k.txt", one_pole_spectrum(density_50k))
    write_spectrum(folder / "noise_1m.txt", one_pole_spectrum(density_1m))
    write_log(folder / "run.log")


def run_module(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(SUPPLY_V))
    return subprocess.run([sys.executable, "-m", "beard.noise"], env=environment, capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def expected_error_pct(noise, current, capacitance, resistance):
    return 100.0 * math.sqrt(2.0) * noise * capacitance / current / (44.96 * capacitance * resistance)


def test_band_power_white_and_flicker():
    print("checking the band integral on white and 1/f densities")
    frequency = FREQUENCIES[20:121]
    white = band_power(frequency, [50e-9] * len(frequency))
    assert white == pytest.approx(50e-9 ** 2 * (frequency[-1] - frequency[0]), rel=2e-3)
    flicker = band_power(frequency, [1e-6 / math.sqrt(value) for value in frequency])
    assert flicker == pytest.approx(1e-12 * math.log(frequency[-1] / frequency[0]), rel=1e-9)


def test_one_pole_input_noise():
    print("checking white noise through one pole against its closed form")
    noise, gain = input_noise(*one_pole_spectrum(100e-9))
    assert gain == pytest.approx(GAIN, rel=1e-9)
    assert noise == pytest.approx(one_pole_answer(100e-9), rel=5e-3)
    assert noise == pytest.approx(39.6e-6, rel=0.01)


def test_wider_pole_gives_more_noise():
    print("checking that four times the bandwidth doubles the noise")
    narrow, _ = input_noise(*one_pole_spectrum(100e-9, pole=1e5))
    wide, _ = input_noise(*one_pole_spectrum(100e-9, pole=4e5))
    assert wide / narrow == pytest.approx(2.0, rel=0.01)


def test_error_known_answer():
    print("checking the conversion error at 50k and 1M")
    # 100 uV at 30 mV/us is 3.33 ns, times sqrt(2) over 11.24 us
    assert conversion_error_pct(100e-6, 150e-9, 5e-12, 50e3) == pytest.approx(0.041937, rel=1e-4)
    assert conversion_error_pct(100e-6, 7.5e-9, 5e-12, 1e6) == pytest.approx(0.041937, rel=1e-4)
    assert conversion_error_pct(200e-6, 150e-9, 5e-12, 50e3) == pytest.approx(0.083874, rel=1e-4)


def test_error_independent_of_ramp_capacitance():
    print("checking that C_r cancels, which a swapped current and capacitance would break")
    first = conversion_error_pct(100e-6, 150e-9, 5e-12, 50e3)
    assert conversion_error_pct(100e-6, 150e-9, 10e-12, 50e3) == pytest.approx(first, rel=1e-12)
    assert conversion_error_pct(100e-6, 300e-9, 5e-12, 50e3) == pytest.approx(first / 2.0, rel=1e-12)


@pytest.mark.parametrize("value", [0.0, -1e-6, float("nan"), None])
def test_error_rejects_bad_inputs(value):
    with pytest.raises(MeasureError):
        conversion_error_pct(value, 150e-9, 5e-12, 50e3)
    with pytest.raises(MeasureError):
        conversion_error_pct(100e-6, value, 5e-12, 50e3)


@pytest.mark.parametrize("order", ["50k_noisier", "1m_noisier"])
def test_figures_follow_their_sensor(tmp_path, order):
    print(f"checking that each figure reads its own spectrum with the {order.replace('_', ' ')}")
    quiet, loud = 100e-9, 300e-9
    first, second = (loud, quiet) if order == "50k_noisier" else (quiet, loud)
    write_run(tmp_path, first, second)
    result = run_module(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["noise_input_50k_uv"] == pytest.approx(one_pole_answer(first) * 1e6, rel=0.01)
    assert values["noise_input_1m_uv"] == pytest.approx(one_pole_answer(second) * 1e6, rel=0.01)
    error_50k = expected_error_pct(one_pole_answer(first), 150e-9, 5e-12, 50e3)
    error_1m = expected_error_pct(one_pole_answer(second), 7.5e-9, 5e-12, 1e6)
    assert values["noise_error_50k_pct"] == pytest.approx(error_50k, rel=0.01)
    assert values["noise_error_1m_pct"] == pytest.approx(error_1m, rel=0.01)
    assert values["noise_error_1m_counts"] == pytest.approx(error_1m / 100.0 * 44.96 * 5e-12 * 1e6 / 250e-9, rel=0.01)
    assert "estimates from a .noise run" in result.stdout


def test_missing_spectrum_fails(tmp_path):
    print("checking a missing spectrum and a missing log")
    write_run(tmp_path)
    (tmp_path / "noise_1m.txt").unlink()
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert "noise_input_1m_uv" not in result.stdout
    write_run(tmp_path)
    (tmp_path / "run.log").unlink()
    assert run_module(tmp_path).returncode != 0


@pytest.mark.parametrize("damage", ["nan", "text", "negative", "header", "truncated"])
def test_garbled_spectrum_fails(tmp_path, damage):
    print(f"checking a spectrum with {damage} damage")
    write_run(tmp_path)
    path = tmp_path / "noise_50k.txt"
    lines = path.read_text().splitlines()
    fields = lines[60].split()
    if damage == "nan":
        fields[1] = "nan"
    elif damage == "text":
        fields[2] = "1.0e-7x"
    elif damage == "negative":
        fields[1] = "-" + fields[1]
    lines[60] = " ".join(fields)
    if damage == "header":
        lines[0] = "frequency inoise_spectrum onoise_spectrum"
    if damage == "truncated":
        lines = lines[:90]
    path.write_text("\n".join(lines) + "\n")
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert "noise_input_50k_uv" not in result.stdout


def test_sweep_inside_bandwidth_fails():
    print("checking a sweep that stops before the comparator rolls off")
    with pytest.raises(MeasureError):
        input_noise(*one_pole_spectrum(100e-9, pole=1e8))


def test_comparator_off_its_trip_point_fails(tmp_path):
    print("checking a railed comparator and an output away from mid-supply")
    with pytest.raises(MeasureError):
        input_noise(*one_pole_spectrum(100e-9, gain=20.0))
    write_run(tmp_path)
    write_log(tmp_path / "run.log", dict(LOG_FIGURES, output_1m_v=1.2))
    assert run_module(tmp_path).returncode != 0


def test_silent_pair_fails(tmp_path):
    print("checking an input pair that makes no flicker noise")
    write_run(tmp_path)
    write_log(tmp_path / "run.log", dict(LOG_FIGURES, pair_flicker_50k_pct=0.0))
    result = run_module(tmp_path)
    assert result.returncode != 0
    assert "silent" in result.stderr


def test_log_faults_fail(tmp_path):
    print("checking a fallback operating point, a missing figure and a figure printed twice")
    write_run(tmp_path)
    write_log(tmp_path / "run.log", extra="Note: Transient op started\n")
    assert run_module(tmp_path).returncode != 0
    write_log(tmp_path / "run.log", {name: value for name, value in LOG_FIGURES.items() if name != "ramp_cap_pf"})
    assert run_module(tmp_path).returncode != 0
    write_log(tmp_path / "run.log", extra="ramp_current_1m_na = 7.6\n")
    assert run_module(tmp_path).returncode != 0


def test_read_spectrum_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_spectrum(tmp_path / "absent.txt")
