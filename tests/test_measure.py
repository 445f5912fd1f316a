import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from polyphase import measure

ROOT = Path(__file__).resolve().parent.parent
F_LO = 2.44e9
F_IF = 5e6
T_IF = 1 / F_IF
RF_AMPLITUDE = 0.05


def closed_form_irr(gain_ratio, phase_deg):
    phase = math.radians(phase_deg)
    wanted = 1 + 2 * gain_ratio * math.cos(phase) + gain_ratio ** 2
    image = 1 - 2 * gain_ratio * math.cos(phase) + gain_ratio ** 2
    return 10 * math.log10(wanted / image)


def time_axis(span=T_IF, start=60e-9, step=4e-12, seed=1):
    """A non-uniform axis like a transient's, from start to start + span."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.6, 1.4, int(span / step * 1.1))
    time = start + np.concatenate(([0], np.cumsum(steps)))
    time = time[time < start + span]
    return np.append(time, start + span)


def mixer_run(rf_frequency, conversion=0.6, gain_ratio=1.0, phase_deg=0.0, q_sign=1,
              offset=0.0, switch_share=0.9, rf_amplitude=RF_AMPLITUDE, time=None):
    """Ideal mixer with a Q path of relative gain gain_ratio and LO phase error phase_deg.

    I is the low-pass product of RF and cos(wlo t), Q that of RF and
    -sin(wlo t + p), each scaled by conversion (Q also by gain_ratio).
    """
    if time is None:
        time = time_axis()
    rf_phase = 0.3
    intermediate = 2 * math.pi * (rf_frequency - F_LO) * time + rf_phase
    phase = math.radians(phase_deg)
    in_phase = conversion * rf_amplitude * np.cos(intermediate)
    quadrature = q_sign * gain_ratio * conversion * rf_amplitude * np.sin(intermediate - phase)
    rf = rf_amplitude * np.cos(2 * math.pi * rf_frequency * time + rf_phase)
    return {
        "time": time,
        "rf_p": 0.5 * rf, "rf_n": -0.5 * rf,
        "if_ip": 0.25 + offset + 0.5 * in_phase, "if_in": 0.25 - 0.5 * in_phase,
        "if_qp": 0.25 - offset + 0.5 * quadrature, "if_qn": 0.25 - 0.5 * quadrature,
        "switch_p": 0.25 + 0.5 * switch_share * rf, "switch_n": 0.25 - 0.5 * switch_share * rf,
        "f_rf": np.full_like(time, rf_frequency),
    }


def write_wrdata(path, record, names=None):
    """Write a record the way ngspice's wrdata does with wr_vecnames set."""
    names = names or [name for name in record if name != "time"]
    header = "".join(f" {'time':<15} {name:<15}" for name in names)
    columns = []
    for name in names:
        columns += [record["time"], record[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e", header=header, comments="")
    return path


def run_cli(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "polyphase.measure", *arguments],
                          cwd=ROOT, capture_output=True, text=True, env=env)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def write_irr(folder, wanted, image, floor=None):
    write_wrdata(folder / "irr_wanted.dat", wanted)
    write_wrdata(folder / "irr_image.dat", image)
    if floor is not None:
        write_wrdata(folder / "irr_floor.dat", floor)


# image rejection and gain

@pytest.mark.parametrize("gain_ratio, phase_deg", [
    (1.0, 2.0), (1.02, 0.0), (0.97, -1.5), (1.05, 3.0), (0.5, 30.0),
])
def test_image_rejection_matches_closed_form(gain_ratio, phase_deg):
    wanted = mixer_run(F_LO + F_IF, gain_ratio=gain_ratio, phase_deg=phase_deg)
    image = mixer_run(F_LO - F_IF, gain_ratio=gain_ratio, phase_deg=phase_deg)
    result = measure.image_rejection(wanted, image)
    assert result["irr_db"] == pytest.approx(closed_form_irr(gain_ratio, phase_deg), abs=0.01)


def test_swapped_quadrature_sign_gives_negative_rejection():
    wanted = mixer_run(F_LO + F_IF, gain_ratio=1.01, phase_deg=1.0, q_sign=-1)
    image = mixer_run(F_LO - F_IF, gain_ratio=1.01, phase_deg=1.0, q_sign=-1)
    result = measure.image_rejection(wanted, image)
    assert result["irr_db"] == pytest.approx(-closed_form_irr(1.01, 1.0), abs=0.01)
    assert result["irr_db"] < -30


def test_dc_offset_leaves_figures_unchanged():
    clean = measure.image_rejection(mixer_run(F_LO + F_IF, phase_deg=1.0),
                                    mixer_run(F_LO - F_IF, phase_deg=1.0))
    offset = measure.image_rejection(mixer_run(F_LO + F_IF, phase_deg=1.0, offset=0.2),
                                     mixer_run(F_LO - F_IF, phase_deg=1.0, offset=0.2))
    assert offset["irr_db"] == pytest.approx(clean["irr_db"], abs=1e-3)
    assert offset["gain_db"] == pytest.approx(clean["gain_db"], abs=1e-4)


def test_runs_in_the_other_order_fail():
    wanted = mixer_run(F_LO + F_IF, phase_deg=1.0)
    image = mixer_run(F_LO - F_IF, phase_deg=1.0)
    assert measure.image_rejection(wanted, image)["irr_db"] > 30
    with pytest.raises(measure.MeasureError, match="swapped"):
        measure.image_rejection(image, wanted)


def test_gain_from_pins_and_switch_nodes():
    result = measure.image_rejection(mixer_run(F_LO + F_IF, conversion=0.6),
                                     mixer_run(F_LO - F_IF, conversion=0.6))
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.6), abs=0.01)
    assert result["gain_switch_db"] == pytest.approx(20 * math.log10(0.6 / 0.9), abs=0.01)
    assert result["coupling_loss_db"] == pytest.approx(-20 * math.log10(0.9), abs=0.01)


@pytest.mark.parametrize("gain_ratio, lower", [(0.8, "gain_q_db"), (1.25, "gain_i_db")])
def test_gain_is_the_lower_pair(gain_ratio, lower):
    result = measure.image_rejection(mixer_run(F_LO + F_IF, gain_ratio=gain_ratio),
                                     mixer_run(F_LO - F_IF, gain_ratio=gain_ratio))
    assert result["gain_db"] == result[lower]
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.6 * min(1, gain_ratio)), abs=0.01)


def test_floor_from_rf_off_run():
    wanted = mixer_run(F_LO + F_IF, phase_deg=1.0)
    image = mixer_run(F_LO - F_IF, phase_deg=1.0)
    # With RF off, a residue 1e-4 of the wanted output, landing at +5 MHz.
    floor = mixer_run(F_LO + F_IF, conversion=0.6e-4)
    floor["rf_p"] = floor["rf_n"] = np.zeros_like(floor["time"])
    result = measure.image_rejection(wanted, image, floor)
    assert result["irr_floor_db"] == pytest.approx(80, abs=0.01)


def test_floor_that_is_exactly_zero_prints_nothing():
    floor = mixer_run(F_LO + F_IF, rf_amplitude=0.0)
    result = measure.image_rejection(mixer_run(F_LO + F_IF), mixer_run(F_LO - F_IF), floor)
    assert "irr_floor_db" not in result


def test_cli_prints_figures(tmp_path):
    write_irr(tmp_path, mixer_run(F_LO + F_IF, gain_ratio=1.02, phase_deg=2.0),
              mixer_run(F_LO - F_IF, gain_ratio=1.02, phase_deg=2.0))
    result = run_cli("irr", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["irr_db"] == pytest.approx(closed_form_irr(1.02, 2.0), abs=0.01)
    assert printed["gain_db"] == pytest.approx(20 * math.log10(0.6), abs=0.01)
    assert "irr_floor_db" not in printed


def test_cli_swapped_files_fail(tmp_path):
    write_irr(tmp_path, mixer_run(F_LO - F_IF), mixer_run(F_LO + F_IF))
    result = run_cli("irr", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "swapped" in result.stderr
    assert " = " not in result.stdout


# bad input to the image-rejection measurement

def _good(tmp_path):
    write_irr(tmp_path, mixer_run(F_LO + F_IF), mixer_run(F_LO - F_IF))
    return tmp_path / "irr_wanted.dat"


def _missing(tmp_path):
    path = _good(tmp_path)
    path.unlink()


def _empty(tmp_path):
    _good(tmp_path).write_text("")


def _garbled(tmp_path):
    path = _good(tmp_path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")


def _not_a_number(tmp_path):
    record = mixer_run(F_LO + F_IF)
    record["if_qp"][500] = np.nan
    write_irr(tmp_path, record, mixer_run(F_LO - F_IF))


def _short_row(tmp_path):
    path = _good(tmp_path)
    lines = path.read_text().splitlines()
    lines[200] = " ".join(lines[200].split()[:-2])
    path.write_text("\n".join(lines) + "\n")


def _no_header(tmp_path):
    path = _good(tmp_path)
    path.write_text(path.read_text().split("\n", 1)[1])


def _missing_vector(tmp_path):
    record = mixer_run(F_LO + F_IF)
    names = [name for name in record if name not in ("time", "if_qn")]
    write_wrdata(tmp_path / "irr_wanted.dat", record, names)
    write_wrdata(tmp_path / "irr_image.dat", mixer_run(F_LO - F_IF))


def _shorter_than_one_period(tmp_path):
    time = time_axis(span=0.5 * T_IF)
    write_irr(tmp_path, mixer_run(F_LO + F_IF, time=time), mixer_run(F_LO - F_IF, time=time))


def _not_whole_periods(tmp_path):
    time = time_axis(span=1.25 * T_IF)
    write_irr(tmp_path, mixer_run(F_LO + F_IF, time=time), mixer_run(F_LO - F_IF, time=time))


def _time_runs_backwards(tmp_path):
    record = mixer_run(F_LO + F_IF)
    record["time"] = record["time"].copy()
    record["time"][1000:1010] = record["time"][1000:1010][::-1]
    write_irr(tmp_path, record, mixer_run(F_LO - F_IF))


def _rf_not_coherent(tmp_path):
    write_irr(tmp_path, mixer_run(F_LO + F_IF + 1.3e6), mixer_run(F_LO - F_IF))


@pytest.mark.parametrize("spoil", [
    _missing, _empty, _garbled, _not_a_number, _short_row, _no_header, _missing_vector,
    _shorter_than_one_period, _not_whole_periods, _time_runs_backwards, _rf_not_coherent,
])
def test_bad_irr_input_fails(tmp_path, spoil):
    spoil(tmp_path)
    result = run_cli("irr", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert result.stderr.startswith("measure irr: ")
    assert " = " not in result.stdout


def test_no_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_cli("irr", env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# quadrature phase error

VDD = 1.2
EDGE = 20e-12


def square(time, delay, duty=0.5, fall_shift=0.0):
    """Trapezoidal gate wave at F_LO whose edges cross mid-supply at delay and delay + duty T."""
    period = 1 / F_LO
    fall = duty * period + fall_shift
    position = np.mod(time - delay + EDGE / 2, period) - EDGE / 2
    corners = [-EDGE / 2, EDGE / 2, fall - EDGE / 2, fall + EDGE / 2, period - EDGE / 2]
    return VDD * np.interp(position, corners, [0, 1, 1, 0, 0])


def gates(q_delay=0.0, duty=0.5, lo90_fall_shift=0.0, **replace):
    time = np.arange(0, 12 / F_LO, 1e-12)
    period = 1 / F_LO
    record = {
        "time": time,
        "lo0": square(time, 0.1e-9, duty),
        "lo90": square(time, 0.1e-9 + period / 4 + q_delay, duty, fall_shift=lo90_fall_shift),
        "lo180": square(time, 0.1e-9 + period / 2, duty),
        "lo270": square(time, 0.1e-9 + 3 * period / 4 + q_delay, duty),
    }
    record.update({name: value(record) for name, value in replace.items()})
    return record


@pytest.mark.parametrize("q_delay", [0.0, 2e-12, -3e-12, 10e-12])
def test_phase_error_of_known_delay(q_delay):
    result = measure.quadrature_error(gates(q_delay), VDD)
    assert result["phase_error_deg"] == pytest.approx(q_delay * F_LO * 360, abs=0.01)
    assert result["f_lo_measured_hz"] == pytest.approx(F_LO, rel=1e-6)


def test_phase_error_ignores_duty_cycle():
    result = measure.quadrature_error(gates(2e-12, duty=0.42), VDD)
    assert result["phase_error_deg"] == pytest.approx(2e-12 * F_LO * 360, abs=0.01)


def test_phase_error_counts_each_edge_once():
    # Only lo90's falling edge is late, which moves one of the Q pair's four
    # crossings per period.
    result = measure.quadrature_error(gates(lo90_fall_shift=8e-12), VDD)
    assert result["phase_error_deg"] == pytest.approx(8e-12 / 4 * F_LO * 360, abs=0.01)


def test_inverted_gate_fails():
    record = gates(lo90=lambda record: VDD - record["lo90"])
    with pytest.raises(measure.MeasureError, match="complementary"):
        measure.quadrature_error(record, VDD)


def test_swapped_pair_is_far_out():
    record = gates(1e-12, lo90=lambda record: record["lo270"], lo270=lambda record: record["lo90"])
    assert abs(measure.quadrature_error(record, VDD)["phase_error_deg"]) > 170


def test_swapped_i_and_q_is_far_out():
    record = gates(lo0=lambda record: record["lo90"], lo90=lambda record: record["lo0"],
                   lo180=lambda record: record["lo270"], lo270=lambda record: record["lo180"])
    assert abs(measure.quadrature_error(record, VDD)["phase_error_deg"]) > 170


@pytest.mark.parametrize("stuck", [
    lambda record: np.zeros_like(record["time"]),
    lambda record: np.full_like(record["time"], VDD / 2),
    # a chain that does not switch: a small wave about its trip point
    lambda record: VDD / 2 + 0.1 * np.sin(2 * math.pi * F_LO * record["time"]),
])
def test_gate_that_does_not_switch_fails(stuck):
    with pytest.raises(measure.MeasureError, match="does not switch"):
        measure.quadrature_error(gates(lo270=stuck), VDD)


def test_phase_cli(tmp_path):
    write_wrdata(tmp_path / "phase.dat", gates(3e-12), ["lo0", "lo90", "lo180", "lo270"])
    env = dict(os.environ, SIGNOFF_VDD=str(VDD))
    result = run_cli("phase", "--dir", str(tmp_path), env=env)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["phase_error_deg"] == pytest.approx(3e-12 * F_LO * 360, abs=0.01)


def test_phase_cli_without_crossings_fails(tmp_path):
    record = gates(lo0=lambda record: np.full_like(record["time"], 0.05))
    write_wrdata(tmp_path / "phase.dat", record, ["lo0", "lo90", "lo180", "lo270"])
    result = run_cli("phase", "--dir", str(tmp_path), "--vdd", str(VDD))
    assert result.returncode != 0
    assert "lo0 does not switch" in result.stderr
    assert " = " not in result.stdout


def test_phase_cli_missing_file_fails(tmp_path):
    result = run_cli("phase", "--dir", str(tmp_path), "--vdd", str(VDD))
    assert result.returncode != 0
    assert "no such file" in result.stderr


# settling after EN or the supply

def waking_gates(t_on, tau, start_error_deg=20.0, final_error_deg=1.0, swing_tau=0.0,
                 span=60e-9):
    """Gates that start switching at t_on, their Q pair's delay decaying from
    start_error_deg to final_error_deg with time constant tau, and their swing
    growing from 60% to full with time constant swing_tau."""
    time = np.arange(0, span, 2e-12)
    period = 1 / F_LO
    since = np.maximum(time - t_on, 0)
    error = final_error_deg + (start_error_deg - final_error_deg) * np.exp(-since / tau)
    q_delay = error / 360 * period
    swing = 1 - 0.4 * np.exp(-since / swing_tau) if swing_tau else np.ones_like(time)
    record = {"time": time}
    for name, delay in (("lo0", 0.0), ("lo90", period / 4 + q_delay),
                        ("lo180", period / 2), ("lo270", 3 * period / 4 + q_delay)):
        wave = VDD / 2 + (square(time, 0.1e-9 + delay) - VDD / 2) * swing
        record[name] = np.where(time < t_on, 0.0, wave)
    return record, error, swing


def expected_settling(record, error, swing, t_start):
    """Start of the lo0 period after the last period that breaks either bound
    at its midpoint."""
    final = 1.0
    rising, _ = measure.crossings(record["time"], record["lo0"], VDD / 2, 0.2 * VDD, 0.8 * VDD)
    settled = rising[1]
    for start, stop in zip(rising[1:-1], rising[2:]):
        middle = np.searchsorted(record["time"], (start + stop) / 2)
        if abs(error[middle] - final) > 3 or swing[middle] < 0.9:
            settled = stop
    return 1e9 * (settled - t_start)


@pytest.mark.parametrize("tau, swing_tau", [(5e-9, 0.0), (2e-9, 0.0), (1e-9, 6e-9)])
def test_settling_of_known_decay(tau, swing_tau):
    record, error, swing = waking_gates(t_on=10e-9, tau=tau, swing_tau=swing_tau)
    result = measure.settling_time(record, VDD, 5e-9)
    expected = expected_settling(record, error, swing, 5e-9)
    assert result["settle_ns"] == pytest.approx(expected, abs=1e9 / F_LO)
    assert result["final_phase_error_deg"] == pytest.approx(1.0, abs=0.05)


def test_settling_tracks_a_slower_decay():
    fast = measure.settling_time(waking_gates(10e-9, 2e-9)[0], VDD, 5e-9)["settle_ns"]
    slow = measure.settling_time(waking_gates(10e-9, 4e-9)[0], VDD, 5e-9)["settle_ns"]
    # 19 deg decaying to within 3 deg takes tau ln(19/3), so twice the tau
    # adds 1.85 ns
    assert slow - fast == pytest.approx(2e-9 * math.log(19 / 3) * 1e9, abs=2 * 1e9 / F_LO)


def test_settling_that_never_reaches_full_swing_fails():
    record, _, _ = waking_gates(10e-9, 2e-9)
    record["lo90"] = VDD / 2 + 0.8 * (record["lo90"] - VDD / 2)
    with pytest.raises(measure.MeasureError, match="full swing"):
        measure.settling_time(record, VDD, 5e-9)


def test_settling_still_moving_at_the_end_fails():
    record, _, _ = waking_gates(10e-9, 20e-9, start_error_deg=40.0, span=40e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(record, VDD, 5e-9)


def test_gates_switching_before_the_start_fail():
    record, _, _ = waking_gates(1e-9, 0.5e-9)
    with pytest.raises(measure.MeasureError, match="before the start"):
        measure.settling_time(record, VDD, 30e-9)


def test_settling_without_switching_fails():
    record, _, _ = waking_gates(10e-9, 2e-9)
    record["lo0"] = np.zeros_like(record["time"])
    with pytest.raises(measure.MeasureError, match="does not switch"):
        measure.settling_time(record, VDD, 5e-9)


def test_settling_cli(tmp_path):
    record, error, swing = waking_gates(10e-9, 3e-9)
    record["t_start"] = np.full_like(record["time"], 5e-9)
    write_wrdata(tmp_path / "startup.dat", record, ["lo0", "lo90", "lo180", "lo270", "t_start"])
    result = run_cli("startup", "--dir", str(tmp_path), "--vdd", str(VDD))
    assert result.returncode == 0, result.stderr
    value = figures(result.stdout)["startup_ns"]
    assert value == pytest.approx(expected_settling(record, error, swing, 5e-9), abs=1e9 / F_LO)


def test_settling_cli_without_start_fails(tmp_path):
    record, _, _ = waking_gates(10e-9, 3e-9)
    write_wrdata(tmp_path / "startup.dat", record, ["lo0", "lo90", "lo180", "lo270"])
    result = run_cli("startup", "--dir", str(tmp_path), "--vdd", str(VDD))
    assert result.returncode != 0
    assert "t_start" in result.stderr
    assert " = " not in result.stdout


# wake, sleep and wake again

GATE_VECTORS = ("lo0", "lo90", "lo180", "lo270")
WAKE_NAMES = list(GATE_VECTORS) + ["idd", "t_wake", "t_sleep", "t_rewake", "f_lo"]
T_WAKE = 2e-9
T_SLEEP = 42e-9
T_REWAKE = T_SLEEP + 212e-9
IDD_AWAKE = 1e-3


def gate_waves(time, t_on, tau, start_error_deg=20.0, final_error_deg=1.0):
    """The four gates of one wake on a given time axis, as waking_gates draws them."""
    period = 1 / F_LO
    since = np.maximum(time - t_on, 0)
    q_delay = (final_error_deg + (start_error_deg - final_error_deg)
               * np.exp(-since / tau)) / 360 * period
    waves = {}
    for name, delay in (("lo0", 0.0), ("lo90", period / 4 + q_delay),
                        ("lo180", period / 2), ("lo270", 3 * period / 4 + q_delay)):
        waves[name] = np.where(time < t_on, 0.0, square(time, 0.1e-9 + delay))
    return waves


def two_wakes(tau_first=2e-9, tau_second=2e-9, delay_first=3e-9, delay_second=3e-9,
              sleep_idd=(0.3e-6, 2e-15), span_after=40e-9, sleep_step=0.1e-9):
    """A wake, a sleep with the gates low and a second wake, with EN times and supply current.

    The gates start switching delay_first after the first EN rise and
    delay_second after the second. In sleep the current is a ramp: its first
    value at EN's fall and its slope in amperes a second.
    """
    awake = np.arange(0, T_SLEEP, 2e-12)
    asleep = np.arange(T_SLEEP, T_REWAKE, sleep_step)
    again = np.arange(T_REWAKE, T_REWAKE + span_after, 2e-12)
    time = np.concatenate((awake, asleep, again))
    first = gate_waves(time, T_WAKE + delay_first, tau_first)
    second = gate_waves(time, T_REWAKE + delay_second, tau_second)
    sleeping = (time >= T_SLEEP) & (time < T_REWAKE)
    record = {"time": time}
    for name in GATE_VECTORS:
        record[name] = np.where(time < T_SLEEP, first[name],
                                np.where(sleeping, 0.0, second[name]))
    offset, slope = sleep_idd
    record["idd"] = np.where(sleeping, offset + slope * (time - T_SLEEP), IDD_AWAKE)
    for name, value in (("t_wake", T_WAKE), ("t_sleep", T_SLEEP), ("t_rewake", T_REWAKE),
                        ("f_lo", F_LO)):
        record[name] = np.full_like(time, value)
    return record


def one_wake_settling(tau, delay, t_start):
    """The settling time that the single-wake measurement gives the same gates."""
    time = np.arange(0, t_start + delay + 38e-9, 2e-12)
    record = {"time": time, **gate_waves(time, t_start + delay, tau)}
    return measure.settling_time(record, VDD, t_start)["settle_ns"]


@pytest.mark.parametrize("tau_first, tau_second", [(1e-9, 4e-9), (4e-9, 1e-9)])
def test_wake_is_the_worse_of_two(tau_first, tau_second):
    result = measure.wake_figures(two_wakes(tau_first, tau_second), VDD)
    first = one_wake_settling(tau_first, 3e-9, T_WAKE)
    second = one_wake_settling(tau_second, 3e-9, 0.0)
    assert result["wake_first_ns"] == pytest.approx(first, abs=1e9 / F_LO)
    assert result["wake_second_ns"] == pytest.approx(second, abs=1e9 / F_LO)
    assert result["wake_ns"] == max(result["wake_first_ns"], result["wake_second_ns"])
    assert abs(result["wake_first_ns"] - result["wake_second_ns"]) > 3


def test_wake_counts_from_each_en_rise():
    # gates that start 10 ns after EN rises rather than 3 ns
    early = measure.wake_figures(two_wakes(delay_second=3e-9), VDD)
    late = measure.wake_figures(two_wakes(delay_second=10e-9), VDD)
    assert late["wake_second_ns"] - early["wake_second_ns"] == pytest.approx(7, abs=1e9 / F_LO)
    assert late["wake_first_ns"] == early["wake_first_ns"]


def test_sleep_current_of_a_known_ramp():
    # 0.3 uA rising 2 nA/ns: its mean over the reading is the value at the
    # reading's middle, 200 ns plus 12 LO periods after EN falls
    result = measure.wake_figures(two_wakes(sleep_idd=(0.3e-6, 2.0)), VDD)
    middle = 200e-9 + 12 / F_LO
    assert result["sleep_idd_ua"] == pytest.approx(0.3 + 2.0 * middle * 1e6, rel=1e-3)


def test_quadrature_gates_are_never_all_high():
    result = measure.wake_figures(two_wakes(), VDD)
    assert result["all_high_ns"] == 0
    assert result["all_high_first_ns"] == 0
    assert result["all_high_second_ns"] == 0


def high_together(record, start, length):
    """Every gate held at vdd from start for length."""
    hold = (record["time"] >= start) & (record["time"] < start + length)
    for name in GATE_VECTORS:
        record[name] = np.where(hold, VDD, record[name])
    return record


@pytest.mark.parametrize("first, second", [(1.5e-9, 4e-9), (4e-9, 1.5e-9)])
def test_all_high_is_the_worse_wake(first, second):
    record = high_together(two_wakes(), T_WAKE + 1e-9, first)
    record = high_together(record, T_REWAKE + 1e-9, second)
    result = measure.wake_figures(record, VDD)
    assert result["all_high_first_ns"] == pytest.approx(1e9 * first, abs=0.01)
    assert result["all_high_second_ns"] == pytest.approx(1e9 * second, abs=0.01)
    assert result["all_high_ns"] == pytest.approx(1e9 * max(first, second), abs=0.01)


def test_all_high_in_sleep_counts_with_the_second_wake():
    record = high_together(two_wakes(), T_SLEEP + 50e-9, 2e-9)
    assert measure.wake_figures(record, VDD)["all_high_second_ns"] == pytest.approx(2, abs=0.2)


def test_all_high_share_of_a_straight_edge():
    # one sample step from all low to all high and back: the time above
    # mid-supply is half of each edge step
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    record = {"time": time, **{name: np.array([0.0, VDD, VDD, 0.0]) for name in GATE_VECTORS}}
    assert measure.all_high_time(record, VDD, 0.0, 3e-9) == pytest.approx(2e-9, rel=1e-9)


def test_gates_switching_through_sleep_fail():
    record = two_wakes(sleep_step=2e-12)
    after = record["time"] >= T_SLEEP
    for name, wave in gate_waves(record["time"], T_SLEEP, 1e-9).items():
        record[name] = np.where(after, wave, record[name])
    with pytest.raises(measure.MeasureError, match="before the start"):
        measure.wake_figures(record, VDD)


def test_second_wake_short_of_full_swing_fails():
    record = two_wakes()
    again = record["time"] >= T_REWAKE
    record["lo270"] = np.where(again, 0.85 * record["lo270"], record["lo270"])
    with pytest.raises(measure.MeasureError, match="full swing"):
        measure.wake_figures(record, VDD)


def test_wake_with_en_times_out_of_order_fails():
    record = two_wakes()
    record["t_rewake"] = np.full_like(record["time"], T_SLEEP + 100e-9)
    with pytest.raises(measure.MeasureError, match="out of order"):
        measure.wake_figures(record, VDD)


def test_wake_cli(tmp_path):
    record = two_wakes(1e-9, 4e-9, sleep_idd=(0.5e-6, 0.0))
    write_wrdata(tmp_path / "wake.dat", record, WAKE_NAMES)
    result = run_cli("wake", "--dir", str(tmp_path), "--vdd", str(VDD))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["wake_ns"] == pytest.approx(one_wake_settling(4e-9, 3e-9, 0.0),
                                               abs=1e9 / F_LO)
    assert printed["sleep_idd_ua"] == pytest.approx(0.5, rel=1e-3)
    assert printed["all_high_ns"] == 0


@pytest.mark.parametrize("spoil", ["missing_current", "en_not_constant", "no_file"])
def test_bad_wake_input_fails(tmp_path, spoil):
    record = two_wakes()
    names = list(WAKE_NAMES)
    if spoil == "missing_current":
        names.remove("idd")
    elif spoil == "en_not_constant":
        record["t_sleep"] = record["t_sleep"] + record["time"]
    if spoil != "no_file":
        write_wrdata(tmp_path / "wake.dat", record, names)
    result = run_cli("wake", "--dir", str(tmp_path), "--vdd", str(VDD))
    assert result.returncode != 0
    assert result.stderr.startswith("measure wake: ")
    assert " = " not in result.stdout
