import math
from pathlib import Path

import numpy as np
import pytest

from polyphase import model, model_bench
from polyphase.model_bench import BenchError

CASES = Path(__file__).parent / "cases" / "model_bench"
ROOT = Path(__file__).resolve().parent.parent
F_LO = 2.44e9
VDD = 1.2
POSITIONS = np.array([0.0, -90.0, -180.0, -270.0])


def uneven_time(start, stop, points, seed=3):
    """A time axis with uneven steps, as ngspice writes one."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points - 1)
    return start + (stop - start) * np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps)))


def cosine(time, amplitude, degrees, frequency=F_LO):
    return amplitude * np.cos(2 * math.pi * frequency * time + np.radians(degrees))


def lo_record(delays, periods=40, start=0.0, levels=(0.05,) * 4, thirds=(0,) * 4):
    """Filter outputs a quarter period apart and gates behind them by the given delays (deg).

    thirds are each output's third harmonic as a complex share of its fundamental.
    """
    time = uneven_time(start, start + periods / F_LO, 200 * periods)
    record = {"time": time}
    for phase, position, delay, level, third in zip((0, 90, 180, 270), POSITIONS, delays, levels, thirds):
        record[f"o{phase}"] = (0.72 + cosine(time, level, position)
                               + cosine(time, level * abs(third), 3 * position + np.degrees(np.angle(third)),
                                        3 * F_LO))
        record[f"lo{phase}"] = 0.6 + cosine(time, 0.6, position + delay)
    record["lo_i_p"] = 0.72 + cosine(time, 0.1, 20)
    record["lo_i_n"] = 0.72 - cosine(time, 0.1, 20)
    return record


# driver skew

@pytest.mark.parametrize("skew", [(1.5, -0.5, 0.25, -1.25), (-1.25, 0.25, -0.5, 1.5)])
def test_skew_of_known_delays(skew):
    delays = -40 + np.array(skew)
    found, _ = model_bench.lo_inputs(lo_record(delays), F_LO, VDD)
    assert found == pytest.approx(np.array(skew) - np.mean(skew), abs=1e-4)


def test_skew_across_the_wrap():
    # an inverting driver: delays about 180 deg, on both sides of the wrap
    skew = np.array([0.75, -1.0, 2.0, -1.75])
    found, _ = model_bench.lo_inputs(lo_record(180 + skew), F_LO, VDD)
    assert found == pytest.approx(skew - skew.mean(), abs=1e-4)


def test_skew_without_the_amplitude_term():
    # the Q outputs 1 dB above the I outputs, and a larger input switches earlier
    skew = np.array([0.5, -0.25, -0.75, 0.5])
    levels = 0.05 * 10 ** (np.array([0, 1, 0, 1]) / 20)
    own = 3.0 * (np.array([0, 1, 0, 1]) - 0.5)
    record = lo_record(-40 + skew + own, levels=levels)
    found, _ = model_bench.lo_inputs(record, F_LO, VDD, ampm_deg_per_db=3.0)
    assert found == pytest.approx(skew - skew.mean(), abs=1e-3)
    unaware, _ = model_bench.lo_inputs(record, F_LO, VDD)
    assert unaware == pytest.approx(skew - skew.mean() + own, abs=1e-3)


def test_skew_without_the_harmonic_shift():
    # -40 dBc of third harmonic at 90 deg on o0 and o180 only: their crossings
    # come 0.573 deg late, which the model adds itself
    thirds = [0.01j, 0, 0.01j, 0]
    shift = np.degrees(0.01) * np.array([1, 0, 1, 0])
    skew = np.array([0.25, 0.5, -0.5, -0.25])
    record = lo_record(-40 + skew - shift, thirds=thirds)
    found, _ = model_bench.lo_inputs(record, F_LO, VDD, harmonic_gain=1.0)
    assert found == pytest.approx(skew - skew.mean(), abs=2e-3)
    found, _ = model_bench.lo_inputs(record, F_LO, VDD, harmonic_gain=0.0)
    assert found == pytest.approx(skew - shift - np.mean(skew - shift), abs=2e-3)


def test_skew_sign_is_a_lead():
    # a gate ahead of the others reads positive
    found = model_bench.driver_skew([1, -1j, -1, 1j], [1, -1j * np.exp(0.02j), -1, 1j])
    assert found[1] > 0 and found[0] < 0


def test_skew_needs_switching_gates():
    record = lo_record(np.zeros(4))
    record["lo90"] = 0.6 + 0.3 * (record["lo90"] - 0.6) / 0.6
    with pytest.raises(BenchError, match="lo90"):
        model_bench.lo_inputs(record, F_LO, VDD)


# third harmonic

@pytest.mark.parametrize("start", [0.0, 37e-12])
@pytest.mark.parametrize("periods", [30, 30.4])
def test_third_harmonic_of_a_known_waveform(start, periods):
    # a record of 30.4 periods holds 91 whole periods of the harmonic, and
    # only 30 of the fundamental count
    ratio = 10 ** (-50 / 20)
    time = uneven_time(start, start + periods / F_LO, 12000)
    phase1, phase3 = 17.0, 63.0
    # a shift in time moves p1 and p3 together, 3 to 1
    shift = 360 * F_LO * start
    values = cosine(time, 0.2, phase1 - shift) + cosine(time, 0.2 * ratio, phase3 - 3 * shift, 3 * F_LO)
    found = model_bench.third_harmonic(time, values, F_LO)
    assert abs(found) == pytest.approx(ratio, rel=1e-3)
    assert math.degrees(np.angle(found)) == pytest.approx(phase3 - 3 * phase1, abs=0.05)


def test_third_harmonic_from_the_filter_input():
    record = lo_record(np.zeros(4))
    third = cosine(record["time"], 0.002, 45, 3 * F_LO)
    record["lo_i_p"] = record["lo_i_p"] + third / 2
    record["lo_i_n"] = record["lo_i_n"] - third / 2
    _, a3 = model_bench.lo_inputs(record, F_LO, VDD)
    # fundamental 0.2 at 20 deg, third 0.002 at 45 deg: 0.01 at 45 - 60 deg
    assert abs(a3) == pytest.approx(0.01, rel=1e-3)
    assert math.degrees(np.angle(a3)) == pytest.approx(-15, abs=0.05)


def test_no_whole_period():
    time = np.linspace(0, 0.5 / F_LO, 50)
    with pytest.raises(BenchError, match="less than one period"):
        model_bench.third_harmonic(time, np.cos(2 * math.pi * F_LO * time), F_LO)


# many drivers at two levels

def driver_record(random, skew, ampm, step_db=2.0, copies=4):
    """Eight periods of four copies; copies 3 and 4 are driven step_db harder."""
    start, stop = 40 / F_LO, 48 / F_LO
    time = uneven_time(start, stop, 1600)
    record = {"time": time}
    for copy in range(1, copies + 1):
        above = step_db * ((copy > 2) - 0.5)
        level = 0.05 * 10 ** (above / 20)
        for position, (phase, offset) in enumerate(zip((0, 90, 180, 270), POSITIONS)):
            delay = -60 + skew[position] + random[copy - 1][position] + ampm * above
            record[f"o{phase}_{copy}"] = 0.7 + cosine(time, level, offset)
            record[f"lo{phase}_{copy}"] = 0.6 + cosine(time, 0.6, offset + delay)
    return record, start, stop


# random parts that average out in each level group of each position
RANDOM = np.array([[1.0, -0.5, 0.3, 0.0],
                   [-1.0, 0.5, -0.3, 0.0],
                   [0.4, 1.5, 0.6, -1.0],
                   [-0.4, -1.5, -0.6, 1.0]])


def test_driver_statistics():
    skew = np.array([0.3, -0.1, 0.2, -0.4])
    record, start, stop = driver_record(RANDOM, skew, ampm=-2.5)
    found = model_bench.driver_statistics(record, F_LO, start, stop, VDD)
    assert found["ampm_deg_per_db"] == pytest.approx(-2.5, abs=1e-4)
    assert found["level_step_db"] == pytest.approx(2.0, abs=1e-4)
    assert found["sigma_deg"] == pytest.approx(math.sqrt(np.sum(RANDOM ** 2) / 11), abs=1e-4)
    assert found["skew_deg"] == pytest.approx(skew - skew.mean(), abs=1e-3)


def test_driver_statistics_in_the_other_order():
    random = -RANDOM[:, ::-1]
    skew = np.array([-0.4, 0.2, -0.1, 0.3])
    record, start, stop = driver_record(random, skew, ampm=1.5)
    found = model_bench.driver_statistics(record, F_LO, start, stop, VDD)
    assert found["ampm_deg_per_db"] == pytest.approx(1.5, abs=1e-4)
    assert found["sigma_deg"] == pytest.approx(math.sqrt(np.sum(random ** 2) / 11), abs=1e-4)
    assert found["skew_deg"] == pytest.approx(skew - skew.mean(), abs=1e-3)


def test_driver_statistics_need_two_levels():
    record, start, stop = driver_record(np.zeros((4, 4)), np.zeros(4), ampm=0, step_db=0)
    with pytest.raises(BenchError, match="not larger"):
        model_bench.driver_statistics(record, F_LO, start, stop, VDD)
    record, start, stop = driver_record(np.zeros((4, 4)), np.zeros(4), ampm=0)
    with pytest.raises(BenchError, match="both levels"):
        model_bench.driver_statistics(record, F_LO, start, stop, VDD, high=(1, 2, 3, 4))


def test_driver_record_outside_the_run():
    record, start, stop = driver_record(np.zeros((4, 4)), np.zeros(4), ampm=0)
    with pytest.raises(BenchError, match="does not hold"):
        model_bench.driver_statistics(record, F_LO, start, stop + 2 / F_LO, VDD)


# records that can't be read

def test_missing_record():
    with pytest.raises(BenchError, match="no such file"):
        model_bench.read(CASES / "absent.dat", ("o0",))


def test_record_without_its_vectors():
    with pytest.raises(BenchError, match="missing vectors"):
        model_bench.read(CASES / "missing_vectors.dat", model_bench.LO_VECTORS)


def test_garbled_record():
    with pytest.raises(BenchError, match="garbled"):
        model_bench.read(CASES / "garbled.dat", ("o0", "o90"))


# noise

def noise_printout(**changes):
    figures = {
        "onoise_spectrum": 6e-9,
        "onoise_rrf_p": 3e-10,
        "onoise_rrf_n": 4e-10,
        "onoise_n.xmixer.xbias_p.nr1_body thermal noise": 2e-9,
        "onoise_n.xmixer.xbias_n.nr1_body thermal noise": 2e-9,
    }
    figures.update(changes)
    return {name: value for name, value in figures.items() if value is not None}


def test_noise_figure():
    found = model_bench.noise_figure(noise_printout())
    assert found["nf_est_db"] == pytest.approx(10 * math.log10(36 / 0.25))
    assert found["noise_est_rhigh_nv"] == pytest.approx(math.sqrt(8))


@pytest.mark.parametrize("name", ["onoise_n.xmixer.xbias_p.nr1_body thermal noise",
                                  "onoise_n.xmixer.xbias_n.nr1_body thermal noise"])
@pytest.mark.parametrize("value", [0.0, None])
def test_noise_without_rhigh_thermal_noise(name, value):
    with pytest.raises(BenchError, match="rhigh"):
        model_bench.noise_figure(noise_printout(**{name: value}))


def test_noise_without_the_source():
    with pytest.raises(BenchError, match="onoise_rrf_n"):
        model_bench.noise_figure(noise_printout(onoise_rrf_n=None))


# the model's draws

def test_draws_are_the_models():
    schematic = model.read_filter("\n".join((ROOT / "ip" / name).read_text()
                                            for name in ("lo_core.sp", "ppf2.sp", "lo_driver.sp")))
    corner = {"process": "tt", "temp": 27}
    measured = model.Measured(f_lo=F_LO, source_ohm=120 - 50j, load_siemens=2.5e-4 + 5e-4j, buffer_a3=0.001j,
                              switch_ohm=75, driver_ampm_deg_per_db=3.5, driver_sigma_deg=0.6,
                              driver_skew_deg=(0.1, -0.2, 0.3, -0.2))
    rejection, phase_error = model.draws(schematic, corner, measured, 8, 5)
    assert rejection == pytest.approx(model.irr_draws(schematic, corner, measured, 8, 5), abs=1e-9)
    assert np.ptp(phase_error) > 0.1
    # a larger error, a lower rejection
    assert np.corrcoef(np.abs(phase_error), rejection)[0, 1] < -0.5


# decks as signoff assembles them

def test_assembled_deck():
    text = model_bench.assemble(CASES / "deck" / "top.sp", "* tt\n.param vdd=1.2\n", "/some/cells.spice",
                                {"vdd": "1.2", "f_lo": 2.4e9})
    lines = text.split("\n")
    assert lines[:4] == ["* tt", ".param vdd=1.2", ".param f_lo=2400000000.0", '.include "/some/cells.spice"']
    assert "top deck of the assembly test" not in text
    assert "comment" not in text
    # the configuration's cell goes, with its inner subcircuit; another stays
    assert ".subckt lo_core" not in text and "r2 x y" not in text
    assert ".subckt helper a b" in lines and "r3 a b 1k" in lines
    assert ".param f_lo=2.44e9" in lines
    assert ".save v(xcore.xdrive0_n) v(a)  v(b)" in lines
    assert lines[-5:] == [".param vdd=1.2", ".param f_lo=2400000000.0", model_bench.SPARE_PARAMETERS, ".end", ""]
    assert text.count(".end\n") == 1


def test_irr_deck_keeps_its_records():
    text = model_bench.assemble(ROOT / "benches" / "irr.sp", "* tt\n", "cells.spice", {"vdd": "1.2", "f_lo": 2.44e9})
    for name in ("irr_wanted.dat", "irr_image.dat"):
        line = next(line for line in text.split("\n") if line.startswith(f"wrdata {name}"))
        columns = line.split()[2:]
        assert columns[:9] == ["rf_p", "rf_n", "if_ip", "if_in", "if_qp", "if_qn", "switch_p", "switch_n", "f_rf"]
        assert tuple(columns[9:]) == model_bench.LO_VECTORS
    assert not any(line.startswith(".subckt lo_core") for line in text.split("\n"))


def test_deck_that_loads_models():
    with pytest.raises(BenchError, match="header loads the models"):
        list(model_bench.deck_lines(CASES / "deck" / "with_lib.sp"))


def test_missing_deck():
    with pytest.raises(BenchError, match="no such deck"):
        list(model_bench.deck_lines(CASES / "deck" / "absent.sp"))


def test_netlist_order():
    text = "\n".join(f".subckt {name} a b\n.ends {name}" for name in model_bench.CELLS)
    model_bench.check_netlist(text)
    swapped = "\n".join(f".subckt {name} a b\n.ends {name}" for name in reversed(model_bench.CELLS))
    with pytest.raises(BenchError, match="not in that order"):
        model_bench.check_netlist(swapped)
    with pytest.raises(BenchError, match="not in that order"):
        model_bench.check_netlist(".subckt lo_core a b\n.ends lo_core")
