"""THD, gain and offset measurement tests"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mautrim.measure import MeasurementError, Waveform, distortion, offset_uv, read_wave

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = 10e3
PERIOD = 1 / FREQUENCY
OMEGA = 2 * math.pi * FREQUENCY


def deck_steps():
    """Steps a period at the thd deck's largest step, read from its tran line."""
    tran = re.search(r"(?m)^tran\s+(\d+)n\s", (ROOT / "benches" / "thd.sp").read_text())
    assert tran, "the thd deck has no tran line with its step in ns"
    return round(PERIOD / (int(tran[1]) * 1e-9))


# the grids below step no coarser than the thd deck does
DECK_STEPS = deck_steps()


def random_grid(periods=4.6, seed=1):
    """Random steps between a 20th of and a whole step of the thd deck."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.05, 1.0, int(periods * DECK_STEPS * 3)) * PERIOD / DECK_STEPS
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= periods * PERIOD]


def curvature_grid(periods=4.6):
    """Steps that shrink and grow with the signal's phase, as ngspice's step control does."""
    time = [0.0]
    while time[-1] < periods * PERIOD:
        time.append(time[-1] + PERIOD / DECK_STEPS * (0.2 + 0.8 * abs(math.cos(OMEGA * time[-1]))))
    return np.array(time)


def sine_wave(time, harmonics=(), amplitude_in=0.05, gain=10.0, phase=0.0):
    """v(inp) as a sine at 0.9 V, and v(out) as gain times it plus harmonics in dBc with their phases."""
    inp = 0.9 + amplitude_in * np.sin(OMEGA * time)
    out = 0.9 + gain * amplitude_in * np.sin(OMEGA * time + phase)
    for order, level_db, harmonic_phase in harmonics:
        out += gain * amplitude_in * 10 ** (level_db / 20) * np.sin(order * OMEGA * time + harmonic_phase)
    return Waveform(time, inp, out)


def write_wave(path, wave, header=" time                v(inp)              v(out)             "):
    """Write the layout of ngspice's wrdata with wr_singlescale, wr_vecnames and numdgt 12."""
    with open(path, "w") as wave_file:
        wave_file.write(header + "\n")
        for row in zip(wave.time, wave.inp, wave.out):
            wave_file.write("".join(f" {value: .12e}" for value in row) + " \n")
    return path


def run_command(folder, *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "mautrim.measure", "thd", *options], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", stdout)}


# known distortion

def test_two_harmonics_read_their_sum():
    wave = sine_wave(random_grid(), [(2, -40, 0.7), (3, -50, -1.1)])
    expected = 10 * math.log10(10 ** -4 + 10 ** -5)
    result = distortion(wave)
    print(f"second -40 dBc, third -50 dBc: {result.thd_db:.4f} dB against {expected:.4f} dB")
    assert abs(result.thd_db - expected) < 0.1


def test_lone_harmonic_at_minus_90():
    wave = sine_wave(random_grid(seed=2), [(7, -90, 0.3)])
    result = distortion(wave)
    print(f"seventh -90 dBc: {result.thd_db:.4f} dB")
    assert abs(result.thd_db + 90) < 0.5


def test_harmonic_above_tenth_is_not_counted():
    wave = sine_wave(random_grid(seed=3), [(3, -60, 0.0), (11, -40, 0.0)])
    result = distortion(wave)
    print(f"third -60 dBc with eleventh -40 dBc: {result.thd_db:.4f} dB")
    assert abs(result.thd_db + 60) < 0.1


@pytest.mark.parametrize("grid", [random_grid, curvature_grid], ids=["random", "curvature"])
def test_pure_sine_floor(grid):
    result = distortion(sine_wave(grid(), phase=0.4))
    print(f"pure sine on the {grid.__name__}: {result.thd_db:.1f} dB")
    assert result.thd_db < -130


def test_floor_from_ngspice_record(tmp_path):
    """A linear stage simulated by ngspice, read through the command."""
    deck = CASES / "thd_wave_rc.sp"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    result = run_command(tmp_path)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    expected_gain = 10 / math.sqrt(1 + (OMEGA * 1e3 * 1e-9) ** 2)
    assert values["thd_db"] < -110
    assert abs(values["gain_vv"] - expected_gain) < 1e-4


# gain

@pytest.mark.parametrize("gain", [10.0, 5.0, 20.0])
def test_gain_reads_the_ratio(gain):
    result = distortion(sine_wave(random_grid(seed=4), gain=gain, phase=-0.35))
    print(f"output {gain:g} times the input: gain_vv {result.gain_vv:.7f}")
    assert abs(result.gain_vv - gain) < 1e-4
    assert (abs(result.gain_vv - 10) < 1e-4) == (gain == 10)


def test_swapped_columns_read_a_tenth():
    wave = sine_wave(random_grid(seed=5), phase=0.2)
    result = distortion(Waveform(wave.time, wave.out, wave.inp))
    print(f"v(inp) and v(out) swapped: gain_vv {result.gain_vv:.7f}")
    assert abs(result.gain_vv - 0.1) < 1e-6


def test_last_periods_are_taken():
    """A start-up transient outside the last four periods must not count."""
    time = random_grid(periods=6.3, seed=6)
    wave = sine_wave(time)
    settled = time > time[-1] - 4.01 * PERIOD
    out = np.where(settled, wave.out, wave.out + 0.2 * np.sign(np.sin(3 * OMEGA * time)))
    result = distortion(Waveform(time, wave.inp, out))
    print(f"distorted start, clean last four periods: {result.thd_db:.1f} dB")
    assert result.thd_db < -130


def test_command_prints_exactly_two_figures(tmp_path):
    write_wave(tmp_path / "thd_wave.txt", sine_wave(random_grid(seed=7), [(2, -40, 0.0), (3, -50, 0.0)]))
    result = run_command(tmp_path)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.strip().split("\n")
    assert [line.split(" = ")[0] for line in lines] == ["thd_db", "gain_vv"]
    values = figures(result.stdout)
    assert abs(values["thd_db"] - 10 * math.log10(1.1e-4)) < 0.1
    assert abs(values["gain_vv"] - 10) < 1e-4


def test_command_options(tmp_path):
    time = random_grid(periods=2.2, seed=8) * 2
    wave = Waveform(time, 0.9 + 0.05 * np.sin(OMEGA / 2 * time), 0.9 - 0.5 * np.sin(OMEGA / 2 * time))
    write_wave(tmp_path / "slow.txt", wave)
    result = run_command(tmp_path, "--wave", "slow.txt", "--freq", "5000", "--periods", "2")
    print(result.stdout.strip())
    assert result.returncode == 0, result.stdout + result.stderr
    assert abs(figures(result.stdout)["gain_vv"] - 10) < 1e-4


# offset

@pytest.mark.parametrize("v_out, expected_uv", [(0.9 + 10 * 1230e-6, 1230.0), (0.9 - 10 * 770e-6, -770.0)])
def test_offset_keeps_its_sign(v_out, expected_uv):
    value = offset_uv(v_out, 0.9)
    print(f"V(OUT) {v_out:.6f} V, V(VREF) 0.9 V: {value:+.3f} uV")
    assert abs(value - expected_uv) < 1e-6


@pytest.mark.parametrize("v_out, v_vref", [(math.nan, 0.9), (0.9, math.inf), ("0.9", 0.9)])
def test_offset_refuses_bad_voltages(v_out, v_vref):
    with pytest.raises(MeasurementError):
        offset_uv(v_out, v_vref)


def test_offset_at_a_gain_of_20_halves_the_output_step():
    v_out = 0.9 + 20 * 615e-6
    print(f"V(OUT) {v_out:.6f} V at a gain of 20")
    assert offset_uv(v_out, 0.9, gain=20.0) == pytest.approx(615.0, abs=1e-6)
    assert offset_uv(v_out, 0.9) == pytest.approx(1230.0, abs=1e-6)


@pytest.mark.parametrize("gain", [1.0, 15.0, -10.0])
def test_offset_refuses_a_gain_the_divider_lacks(gain):
    with pytest.raises(MeasurementError):
        offset_uv(1.0, 0.9, gain=gain)


# garbled records

def _good_rows():
    wave = sine_wave(random_grid(seed=9))
    return [f" {t: .12e}  {a: .12e}  {b: .12e} " for t, a, b in zip(wave.time, wave.inp, wave.out)]


HEADER = " time                v(inp)              v(out)             "


def _garbled(kind):
    rows = _good_rows()
    middle = len(rows) // 2
    if kind == "empty":
        return ""
    if kind == "header only":
        return HEADER + "\n"
    if kind == "swapped header":
        return " time  v(out)  v(inp)\n" + "\n".join(rows) + "\n"
    if kind == "no header":
        return "\n".join(rows) + "\n"
    if kind == "extra column":
        return HEADER + " v(a)\n" + "\n".join(rows) + "\n"
    if kind == "non-numeric":
        rows[middle] = rows[middle].replace("e-", "x-", 1)
    if kind == "short row":
        rows[middle] = " ".join(rows[middle].split()[:2])
    if kind == "nan":
        rows[middle] = rows[middle].split()[0] + " nan " + rows[middle].split()[2]
    if kind == "inf":
        rows[middle] = " ".join(rows[middle].split()[:2]) + " inf"
    if kind == "repeated time":
        rows[middle] = rows[middle - 1]
    if kind == "time going back":
        rows[middle], rows[middle + 1] = rows[middle + 1], rows[middle]
    if kind == "too short":
        rows = rows[-len(rows) // 2:]
    return HEADER + "\n" + "\n".join(rows) + "\n"


GARBLED = ["empty", "header only", "swapped header", "no header", "extra column", "non-numeric", "short row", "nan",
           "inf", "repeated time", "time going back", "too short"]


@pytest.mark.parametrize("kind", GARBLED)
def test_garbled_record_raises(tmp_path, kind):
    path = tmp_path / "thd_wave.txt"
    path.write_text(_garbled(kind))
    with pytest.raises(MeasurementError) as caught:
        distortion(read_wave(path))
    print(f"{kind}: {caught.value}")


@pytest.mark.parametrize("kind", GARBLED + ["missing"])
def test_garbled_record_fails_the_command(tmp_path, kind):
    if kind != "missing":
        (tmp_path / "thd_wave.txt").write_text(_garbled(kind))
    result = run_command(tmp_path)
    print(f"{kind}: exit {result.returncode}, {result.stdout.strip()}")
    assert result.returncode != 0
    assert re.search(r"(?m)^Error: ", result.stdout)
    assert "thd_db" not in result.stdout and "gain_vv" not in result.stdout


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError):
        read_wave(tmp_path / "thd_wave.txt")


@pytest.mark.parametrize("frequency, periods", [(0.0, 4), (-10e3, 4), (10e3, 0), (10e3, 2.5)])
def test_bad_settings_raise(frequency, periods):
    with pytest.raises(MeasurementError):
        distortion(sine_wave(random_grid(seed=10)), frequency, periods)
