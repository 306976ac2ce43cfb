"""Gain switching measurement tests"""

import math
import re

import numpy as np
import pytest

from mautrim.measure import MeasurementError, SwitchWave, read_switch_wave, switching
from wave_records import GARBLES, edge_shape, figures, garble, run_measure, time_grid, write_record

HEADER = " time                v(gain)             v(inp)              v(vref)             v(out)             "
VDD = 1.8
VREF = 0.9
STEP = 0.02
EDGE = 5e-9
BAND = 1e-3
EVENTS = {"inp_up": 40e-6, "gain_up": 50e-6, "inp_down": 60e-6, "inp_back": 70e-6, "gain_down": 80e-6}
END = 90e-6

# A fall with a time constant of 0.8 us comes within 1 mV after 4.3 us (by hand), so a record cut
# at 84 us ends with OUT still about 5 mV off the mean of its last 2 us.
SLOW_FALL = 0.8e-6
CUT = 84e-6


def switch_record(tau_up=0.4e-6, tau_down=0.25e-6, tau_inp=0.3e-6, gain10=9.97, gain20=19.89,
                  offset=3e-3, seed=1):
    """A record of the switch bench in which OUT settles exponentially after every event.

    OUT heads for VREF + gain (INP - VREF + offset), with the time constant of the event.
    """
    time = time_grid(seed, EVENTS.values(), 0.0, END, EDGE)
    inp_shape = (edge_shape(time, EVENTS["inp_up"], EDGE) - edge_shape(time, EVENTS["inp_down"], EDGE)
                 + edge_shape(time, EVENTS["inp_back"], EDGE))
    inp = VREF - STEP + 2 * STEP * inp_shape
    gain = VDD * (edge_shape(time, EVENTS["gain_up"], EDGE) - edge_shape(time, EVENTS["gain_down"], EDGE))

    # settle OUT phase by phase
    phases = [(0.0, -STEP, gain10, tau_inp), (EVENTS["inp_up"], STEP, gain10, tau_inp),
              (EVENTS["gain_up"], STEP, gain20, tau_up), (EVENTS["inp_down"], -STEP, gain20, tau_inp),
              (EVENTS["inp_back"], STEP, gain20, tau_inp), (EVENTS["gain_down"], STEP, gain10, tau_down)]
    out = np.full_like(time, VREF + gain10 * (-STEP + offset))
    level = out[0]
    for start, inp_level, closed_gain, tau in phases:
        final = VREF + closed_gain * (inp_level + offset)
        after = time >= start
        out[after] = final + (level - final) * np.exp(-(time[after] - start) / tau)
        level = final
    return SwitchWave(time, gain, inp, np.full_like(time, VREF), out)


def expected_settle_us(tau, step):
    return tau * math.log(abs(step) / BAND) * 1e6


def write_switch_wave(path, wave, header=HEADER):
    return write_record(path, header, (wave.time, wave.gain, wave.inp, wave.vref, wave.out))


# settling after the toggles

def test_settling_reads_tau_log_step():
    tau_up, tau_down, offset = 0.4e-6, 0.25e-6, 3e-3
    result = switching(switch_record(tau_up=tau_up, tau_down=tau_down, offset=offset))
    step = (19.89 - 9.97) * (STEP + offset)
    up, down = expected_settle_us(tau_up, step), expected_settle_us(tau_down, step)
    print(f"up {result.settle_up_us:.4f} us against {up:.4f} us, down {result.settle_down_us:.4f} us "
          f"against {down:.4f} us")
    assert abs(result.settle_up_us - up) < 0.005
    assert abs(result.settle_down_us - down) < 0.005


@pytest.mark.parametrize("tau_up, tau_down", [(0.6e-6, 0.2e-6), (0.2e-6, 0.6e-6)],
                         ids=["up_slower", "down_slower"])
def test_slower_toggle_is_the_row(tau_up, tau_down):
    result = switching(switch_record(tau_up=tau_up, tau_down=tau_down, seed=2))
    step = (19.89 - 9.97) * (STEP + 3e-3)
    slower = expected_settle_us(max(tau_up, tau_down), step)
    print(f"tau up {tau_up * 1e6:g} us, tau down {tau_down * 1e6:g} us: up {result.settle_up_us:.4f} us, "
          f"down {result.settle_down_us:.4f} us, settle {result.settle_us:.4f} us against {slower:.4f} us")
    assert abs(result.settle_us - slower) < 0.005
    assert (result.settle_up_us > result.settle_down_us) == (tau_up > tau_down)


def test_inp_steps_do_not_count_as_toggles():
    """Slow INP steps must leave both settling times alone."""
    result = switching(switch_record(tau_inp=0.9e-6, seed=3))
    step = (19.89 - 9.97) * (STEP + 3e-3)
    print(f"INP steps with a 0.9 us time constant: up {result.settle_up_us:.4f} us, "
          f"down {result.settle_down_us:.4f} us")
    assert abs(result.settle_up_us - expected_settle_us(0.4e-6, step)) < 0.005
    assert abs(result.settle_down_us - expected_settle_us(0.25e-6, step)) < 0.005


# DC gains

@pytest.mark.parametrize("offset", [3e-3, -5e-3, 0.0])
def test_gains_cancel_the_offset(offset):
    result = switching(switch_record(gain10=9.97, gain20=19.89, offset=offset, seed=5))
    print(f"offset {offset * 1e3:g} mV: gain10 {result.gain10_vv:.6f}, gain20 {result.gain20_vv:.6f}")
    assert abs(result.gain10_vv - 9.97) < 1e-5
    assert abs(result.gain20_vv - 19.89) < 1e-5


def test_swapped_decode_reads_swapped_gains():
    result = switching(switch_record(gain10=19.9, gain20=9.97, seed=6))
    print(f"gains exchanged: gain10 {result.gain10_vv:.6f}, gain20 {result.gain20_vv:.6f}")
    assert abs(result.gain10_vv - 19.9) < 1e-5
    assert abs(result.gain20_vv - 9.97) < 1e-5


# records that cannot be measured

def test_unsettled_phase_fails():
    with pytest.raises(MeasurementError, match=r"after GAIN rises at 50\.0000 us: OUT is still more than 1 mV .* "
                                               r"from 50\.0000 us to 60\.0000 us, so it never settles") as failure:
        switching(switch_record(tau_up=8e-6, seed=4))
    print(f"tau up 8 us: {failure.value}")


def test_gain_that_never_toggles_fails():
    wave = switch_record(seed=7)
    flat = SwitchWave(wave.time, np.zeros_like(wave.time), wave.inp, wave.vref, wave.out)
    with pytest.raises(MeasurementError, match="never toggles") as failure:
        switching(flat)
    print(f"GAIN held low: {failure.value}")


def test_gain_that_never_falls_fails():
    wave = switch_record(seed=8)
    held = SwitchWave(wave.time, np.where(wave.time > EVENTS["gain_up"], VDD, wave.gain), wave.inp,
                      wave.vref, wave.out)
    with pytest.raises(MeasurementError, match="expected the edges") as failure:
        switching(held)
    print(f"GAIN held high after its rise: {failure.value}")


def test_missing_column_fails(tmp_path):
    wave = switch_record(seed=9)
    path = write_record(tmp_path / "switch_wave.txt", " time  v(gain)  v(inp)  v(out)",
                        (wave.time, wave.gain, wave.inp, wave.out))
    with pytest.raises(MeasurementError, match="header") as failure:
        read_switch_wave(path)
    print(f"no v(vref): {failure.value}")


@pytest.mark.parametrize("kind", GARBLES)
def test_garbled_line_fails(tmp_path, kind):
    change, message = GARBLES[kind]
    path = garble(write_switch_wave(tmp_path / "switch_wave.txt", switch_record(seed=10)), 500, change)
    with pytest.raises(MeasurementError, match=message) as failure:
        read_switch_wave(path)
    print(f"garbled line 501: {failure.value}")


def test_time_going_back_fails(tmp_path):
    wave = switch_record(seed=11)
    time = wave.time.copy()
    time[300], time[301] = time[301], time[300]
    path = write_switch_wave(tmp_path / "switch_wave.txt", SwitchWave(time, wave.gain, wave.inp, wave.vref, wave.out))
    with pytest.raises(MeasurementError, match="time does not increase") as failure:
        read_switch_wave(path)
    print(f"two rows swapped: {failure.value}")


@pytest.mark.parametrize("rows, message", [
    (lambda time: time < EVENTS["gain_down"] + 1e-6, "shorter than"),
    (lambda time: time < EVENTS["inp_back"] - 5e-6, "expected the edges"),
    (lambda time: np.arange(len(time)) < 3, "data rows"),
], ids=["after_fall", "before_fall", "three_rows"])
def test_short_record_fails(tmp_path, rows, message):
    wave = switch_record(seed=12)
    kept = rows(wave.time)
    columns = (wave.time, wave.gain, wave.inp, wave.vref, wave.out)
    path = write_switch_wave(tmp_path / "switch_wave.txt", SwitchWave(*(values[kept] for values in columns)))
    with pytest.raises(MeasurementError, match=message) as failure:
        switching(read_switch_wave(path))
    print(f"record of {kept.sum()} rows up to {wave.time[kept][-1] * 1e6:.3f} us: {failure.value}")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read") as failure:
        read_switch_wave(tmp_path / "switch_wave.txt")
    print(f"no file: {failure.value}")


# command line

def test_command_prints_the_five_figures(tmp_path):
    write_switch_wave(tmp_path / "switch_wave.txt", switch_record(tau_up=0.5e-6, tau_down=0.3e-6, seed=13))
    result = run_measure(tmp_path, "switch")
    print(result.stdout.strip())
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.strip().split("\n")
    assert [line.split(" = ")[0] for line in lines] == [
        "settle_up_us", "settle_down_us", "settle_us", "gain10_vv", "gain20_vv"]
    values = figures(result.stdout)
    step = (19.89 - 9.97) * (STEP + 3e-3)
    assert abs(values["settle_up_us"] - expected_settle_us(0.5e-6, step)) < 0.005
    assert abs(values["settle_down_us"] - expected_settle_us(0.3e-6, step)) < 0.005
    assert values["settle_us"] == values["settle_up_us"]
    assert abs(values["gain10_vv"] - 9.97) < 1e-5
    assert abs(values["gain20_vv"] - 19.89) < 1e-5


def assert_fall_never_settles(folder, phase_end):
    """The command on the record in folder fails on the fall's phase, which ends at phase_end, and prints no figure."""
    result = run_measure(folder, "switch")
    print(result.stdout.strip())
    assert result.returncode != 0
    assert re.fullmatch(r"Error: after GAIN falls at 80\.0000 us: OUT is still more than 1 mV .* "
                        rf"from 80\.0000 us to {re.escape(phase_end)} us, so it never settles", result.stdout.strip())
    assert " = " not in result.stdout


def test_command_fails_on_an_unsettled_phase(tmp_path):
    write_switch_wave(tmp_path / "switch_wave.txt", switch_record(tau_down=8e-6, seed=14))
    assert_fall_never_settles(tmp_path, "90.0000")


# records cut short of the bench's end

def cut_record(wave, end):
    """The record up to end, with a last row at end interpolated as the simulator's last step would land."""
    kept = wave.time < end
    columns = [np.append(values[kept], np.interp(end, wave.time, values))
               for values in (wave.time, wave.gain, wave.inp, wave.vref, wave.out)]
    return SwitchWave(*columns)


def test_slow_fall_measures_on_the_full_record(tmp_path):
    write_switch_wave(tmp_path / "switch_wave.txt", switch_record(tau_down=SLOW_FALL, seed=15))
    result = run_measure(tmp_path, "switch")
    print(result.stdout.strip())
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    step = (19.89 - 9.97) * (STEP + 3e-3)
    assert abs(values["settle_down_us"] - expected_settle_us(SLOW_FALL, step)) < 0.01
    assert values["settle_us"] == values["settle_down_us"]


def test_slow_fall_cut_at_84us_fails(tmp_path):
    wave = cut_record(switch_record(tau_down=SLOW_FALL, seed=15), CUT)
    write_switch_wave(tmp_path / "switch_wave.txt", wave)
    print(f"record cut at {wave.time[-1] * 1e6:.4f} us")
    assert_fall_never_settles(tmp_path, "84.0000")


def test_settled_fall_cut_at_84us_measures(tmp_path):
    """A fall that has settled by 82 us leaves the cut record a settled window."""
    write_switch_wave(tmp_path / "switch_wave.txt", cut_record(switch_record(seed=16), CUT))
    result = run_measure(tmp_path, "switch")
    print(result.stdout.strip())
    assert result.returncode == 0, result.stdout + result.stderr
    step = (19.89 - 9.97) * (STEP + 3e-3)
    assert abs(figures(result.stdout)["settle_down_us"] - expected_settle_us(0.25e-6, step)) < 0.005


def test_command_fails_on_a_missing_file(tmp_path):
    result = run_measure(tmp_path, "switch")
    print(result.stdout.strip())
    assert result.returncode != 0
    assert result.stdout.startswith("Error: ")
    assert " = " not in result.stdout
