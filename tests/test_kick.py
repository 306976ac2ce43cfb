"""Sampling capacitor kick measurement tests"""

import math

import numpy as np
import pytest

from mautrim.measure import (KickWave, MeasurementError, kick, kick_phases, kick_settling, kicks,
                             read_kick_wave)
from wave_records import GARBLES, edge_shape, figures, garble, run_measure, time_grid, write_record

HEADER = " time                v(join)             v(vref)             v(out)              v(sample)          "
VREF = 0.9
OUT_HIGH = 1.4
OUT_LOW = 0.4
BAND = 0.22e-3
EDGE = 5e-9
START = 40e-6
JOINS = (50e-6, 70e-6)
OPEN = 60e-6
END = 80e-6


def kick_record(tau_high=0.2e-6, tau_low=0.3e-6, first="high", reset=True, seed=1):
    """A record of the kick bench in which v(sample) settles exponentially after each join.

    The capacitor starts from VREF (or from its final value when reset is False) and heads for the
    level of OUT in that phase, with the time constant of that level.
    """
    time = time_grid(seed, JOINS + (OPEN,), START, END, EDGE)
    join = edge_shape(time, JOINS[0], EDGE) - edge_shape(time, OPEN, EDGE) + edge_shape(time, JOINS[1], EDGE)
    levels = [(OUT_HIGH, tau_high), (OUT_LOW, tau_low)]
    if first == "low":
        levels.reverse()

    # OUT at the level of each phase, the capacitor at VREF while it is off
    out = np.where(time < OPEN + 0.1e-6, levels[0][0], levels[1][0])
    sample = np.full_like(time, VREF)
    for (level, tau), start, stop in zip(levels, JOINS, (OPEN, END + 1.0)):
        phase = (time >= start) & (time < stop)
        origin = VREF if reset else level
        sample[phase] = level + (origin - level) * np.exp(-(time[phase] - start) / tau)
        out[phase] = sample[phase]
    return KickWave(time, join, np.full_like(time, VREF), out, sample)


def expected_settle_us(tau, level, band=BAND):
    return tau * math.log(abs(level - VREF) / band) * 1e6


def write_kick_wave(path, wave, header=HEADER):
    return write_record(path, header, (wave.time, wave.join, wave.vref, wave.out, wave.sample))


def replace(wave, **columns):
    fields = {name: getattr(wave, name) for name in ("time", "join", "vref", "out", "sample")}
    fields.update(columns)
    return KickWave(**fields)


# settling after each join

@pytest.mark.parametrize("tau", [0.1e-6, 0.2e-6, 0.4e-6])
def test_settling_reads_tau_log_step(tau):
    result = kick_settling(kick_record(tau_high=tau, tau_low=tau * 1.5))
    high, low = expected_settle_us(tau, OUT_HIGH), expected_settle_us(tau * 1.5, OUT_LOW)
    print(f"tau {tau * 1e6:g} us: high {result.high_us:.4f} us against {high:.4f} us, "
          f"low {result.low_us:.4f} us against {low:.4f} us")
    assert abs(result.high_us - high) < 0.002
    assert abs(result.low_us - low) < 0.002


def test_band_twice_as_wide_shows():
    tau = 0.25e-6
    wave = kick_record(tau_high=tau, seed=2)
    join, end = kick_phases(wave)[0]
    narrow = kick(wave, join, end).settle_us
    wide = kick(wave, join, end, band=2 * BAND).settle_us
    print(f"band {BAND * 1e3:g} mV: {narrow:.4f} us, band {2 * BAND * 1e3:g} mV: {wide:.4f} us")
    assert abs(narrow - expected_settle_us(tau, OUT_HIGH)) < 0.002
    assert abs(wide - expected_settle_us(tau, OUT_HIGH, 2 * BAND)) < 0.002
    assert narrow - wide == pytest.approx(tau * math.log(2) * 1e6, abs=0.002)


@pytest.mark.parametrize("first", ["high", "low"])
@pytest.mark.parametrize("tau_high, tau_low", [(0.4e-6, 0.2e-6), (0.2e-6, 0.4e-6)],
                         ids=["high_slower", "low_slower"])
def test_slower_kick_is_the_row(first, tau_high, tau_low):
    result = kick_settling(kick_record(tau_high=tau_high, tau_low=tau_low, first=first, seed=3))
    high, low = expected_settle_us(tau_high, OUT_HIGH), expected_settle_us(tau_low, OUT_LOW)
    print(f"{first} first, tau high {tau_high * 1e6:g} us, tau low {tau_low * 1e6:g} us: high "
          f"{result.high_us:.4f} us, low {result.low_us:.4f} us, settle {result.settle_us:.4f} us")
    assert abs(result.high_us - high) < 0.002
    assert abs(result.low_us - low) < 0.002
    assert abs(result.settle_us - max(high, low)) < 0.002


def test_kicks_name_their_level_in_time_order():
    found = kicks(kick_record(first="low", seed=4))
    print(", ".join(f"join {entry.join * 1e6:.4f} us final {entry.final:.4f} V" for entry in found))
    assert [entry.join for entry in found] == pytest.approx(list(JOINS), abs=1e-12)
    assert [entry.above_vref for entry in found] == [False, True]
    assert found[0].end == pytest.approx(OPEN, abs=1e-12)
    assert found[1].end == pytest.approx(END, abs=1e-12)
    assert [entry.final for entry in found] == pytest.approx([OUT_LOW, OUT_HIGH], abs=1e-9)


# kicks that cannot be measured

@pytest.mark.parametrize("slow", ["high", "low"])
def test_kick_that_never_settles_fails(slow):
    taus = {"tau_high": 0.2e-6, "tau_low": 0.2e-6, f"tau_{slow}": 5e-6}
    with pytest.raises(MeasurementError, match="still more than 0.22 mV") as failure:
        kick_settling(kick_record(**taus, seed=5))
    print(f"tau {slow} 5 us: {failure.value}")


def test_creep_at_the_end_of_the_phase_fails():
    """A capacitor that comes close and then drifts by 0.5 mV/us is not settled."""
    wave = kick_record(seed=6)
    phase = wave.time >= JOINS[1]
    sample = wave.sample.copy()
    sample[phase] += 0.5e-3 / 1e-6 * (wave.time[phase] - JOINS[1])
    with pytest.raises(MeasurementError, match="still more than") as failure:
        kick_settling(replace(wave, sample=sample))
    print(f"creep of 0.5 mV/us: {failure.value}")


def test_capacitor_left_unreset_fails():
    with pytest.raises(MeasurementError, match="no kick") as failure:
        kick_settling(kick_record(reset=False, seed=7))
    print(f"no reset: {failure.value}")


def test_both_kicks_at_one_level_fail():
    wave = kick_record(seed=8)
    mirrored = np.where(wave.sample < VREF, 2 * VREF - wave.sample, wave.sample)
    with pytest.raises(MeasurementError, match="one kick with OUT above VREF and one below") as failure:
        kick_settling(replace(wave, sample=mirrored))
    print(f"both kicks above VREF: {failure.value}")


def test_switch_that_never_closes_fails():
    wave = kick_record(seed=9)
    with pytest.raises(MeasurementError, match="never closes") as failure:
        kick_settling(replace(wave, join=np.zeros_like(wave.time)))
    print(f"v(join) held low: {failure.value}")


@pytest.mark.parametrize("change, count", [
    (lambda time, join: np.where(time > 65e-6, 0.0, join), 1),
    (lambda time, join: join + edge_shape(time, 44e-6, EDGE) - edge_shape(time, 46e-6, EDGE), 3),
], ids=["one_join", "three_joins"])
def test_wrong_number_of_joins_fails(change, count):
    wave = kick_record(seed=10)
    with pytest.raises(MeasurementError, match=f"expected 2 joins .* found {count}") as failure:
        kick_settling(replace(wave, join=change(wave.time, wave.join)))
    print(f"{count} joins: {failure.value}")


# records that cannot be read

def test_missing_column_fails(tmp_path):
    wave = kick_record(seed=11)
    path = write_record(tmp_path / "kick_wave.txt", " time  v(join)  v(vref)  v(out)",
                        (wave.time, wave.join, wave.vref, wave.out))
    with pytest.raises(MeasurementError, match="header") as failure:
        read_kick_wave(path)
    print(f"no v(sample): {failure.value}")


@pytest.mark.parametrize("kind", GARBLES)
def test_garbled_line_fails(tmp_path, kind):
    change, message = GARBLES[kind]
    path = garble(write_kick_wave(tmp_path / "kick_wave.txt", kick_record(seed=12)), 700, change)
    with pytest.raises(MeasurementError, match=message) as failure:
        read_kick_wave(path)
    print(f"garbled line 701: {failure.value}")


def test_time_going_back_fails(tmp_path):
    wave = kick_record(seed=13)
    time = wave.time.copy()
    time[300], time[301] = time[301], time[300]
    path = write_kick_wave(tmp_path / "kick_wave.txt", replace(wave, time=time))
    with pytest.raises(MeasurementError, match="time does not increase") as failure:
        read_kick_wave(path)
    print(f"two rows swapped: {failure.value}")


@pytest.mark.parametrize("rows, message", [
    (lambda time: time < JOINS[1] + 1e-6, "shorter than"),
    (lambda time: time < JOINS[1] - 1e-6, "expected 2 joins"),
    (lambda time: np.arange(len(time)) < 3, "data rows"),
], ids=["after_second_join", "before_second_join", "three_rows"])
def test_short_record_fails(tmp_path, rows, message):
    wave = kick_record(seed=14)
    kept = rows(wave.time)
    path = write_kick_wave(tmp_path / "kick_wave.txt",
                           replace(wave, **{name: getattr(wave, name)[kept]
                                            for name in ("time", "join", "vref", "out", "sample")}))
    with pytest.raises(MeasurementError, match=message) as failure:
        kick_settling(read_kick_wave(path))
    print(f"record of {kept.sum()} rows up to {wave.time[kept][-1] * 1e6:.3f} us: {failure.value}")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read") as failure:
        read_kick_wave(tmp_path / "kick_wave.txt")
    print(f"no file: {failure.value}")


# command line

def test_command_prints_the_three_figures(tmp_path):
    write_kick_wave(tmp_path / "kick_wave.txt", kick_record(tau_high=0.3e-6, tau_low=0.2e-6, first="low", seed=15))
    result = run_measure(tmp_path, "kick")
    print(result.stdout.strip())
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.strip().split("\n")
    assert [line.split(" = ")[0] for line in lines] == ["kick_high_us", "kick_low_us", "settle_us"]
    values = figures(result.stdout)
    assert abs(values["kick_high_us"] - expected_settle_us(0.3e-6, OUT_HIGH)) < 0.002
    assert abs(values["kick_low_us"] - expected_settle_us(0.2e-6, OUT_LOW)) < 0.002
    assert values["settle_us"] == values["kick_high_us"]


def test_command_fails_on_an_unsettled_kick(tmp_path):
    write_kick_wave(tmp_path / "kick_wave.txt", kick_record(tau_low=5e-6, seed=16))
    result = run_measure(tmp_path, "kick")
    print(result.stdout.strip())
    assert result.returncode != 0
    assert result.stdout.startswith("Error: ")
    assert " = " not in result.stdout


def test_command_fails_on_a_missing_file(tmp_path):
    result = run_measure(tmp_path, "kick")
    print(result.stdout.strip())
    assert result.returncode != 0
    assert result.stdout.startswith("Error: ")
    assert " = " not in result.stdout
