"""Image rejection, conversion gain and quadrature phase error from transient records."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

IF_FREQUENCY = 5e6

IRR_FILES = {"wanted": "irr_wanted.dat", "image": "irr_image.dat", "floor": "irr_floor.dat"}
IRR_VECTORS = ("rf_p", "rf_n", "if_ip", "if_in", "if_qp", "if_qn", "f_rf")
SWITCH_VECTORS = ("switch_p", "switch_n")
PHASE_FILE = "phase.dat"
GATE_VECTORS = ("lo0", "lo90", "lo180", "lo270")

# settling after EN or the supply: full swing and within 3 deg of final quadrature
SETTLE_FILES = {"wake": "wake.dat", "startup": "startup.dat"}
SETTLE_TOLERANCE_DEG = 3.0
SETTLE_SWING_SHARE = 0.9
FINAL_PERIODS = 16

# wake, sleep and wake again: EN times and the supply current in sleep
WAKE_VECTORS = GATE_VECTORS + ("idd", "t_wake", "t_sleep", "t_rewake", "f_lo")
SLEEP_READING = 200e-9
SLEEP_PERIODS = 24

# A record may start up to this share of an IF period late: ngspice places
# its first saved point on the first time step at or after tstart.
COHERENCE_TOLERANCE = 1e-4


class MeasureError(Exception):
    pass


def read_wrdata(path, names, optional=()):
    """Vectors by name from an ngspice wrdata file written with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
    if not header:
        raise MeasureError(f"{path}: empty file")
    if len(header) % 2 or header[0::2] != ["time"] * (len(header) // 2):
        raise MeasureError(f"{path}: first line is not a wrdata header of time/vector pairs "
                           "(set wr_vecnames before wrdata)")
    columns = [_vector_name(name) for name in header[1::2]]

    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled sample ({error})") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} columns under a header of {len(header)}")
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise MeasureError(f"{path}: sample that is not a finite number on line {row}")

    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise MeasureError(f"{path}: the vectors do not share one time axis")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time axis is not increasing")

    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path}: missing vectors {', '.join(missing)}")
    record = {"time": time}
    for name in names + tuple(name for name in optional if name in columns):
        record[name] = data[:, 1 + 2 * columns.index(name)]
    return record


def _vector_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def whole_periods(time, frequency, what="record"):
    """Number of whole periods in the record's span; fails unless it is whole."""
    span = time[-1] - time[0]
    periods = span * frequency
    count = round(periods)
    if count < 1:
        raise MeasureError(f"{what} spans {span * 1e9:.3f} ns, shorter than one period "
                           f"of {frequency / 1e6:g} MHz")
    if abs(periods - count) > COHERENCE_TOLERANCE:
        raise MeasureError(f"{what} spans {periods:.6f} periods of {frequency / 1e6:g} MHz, "
                           "not a whole number")
    return count


def _segment_weights(theta):
    """Integrals of (1 - s) and s against exp(-j theta s) over s in [0, 1]."""
    u = -1j * theta
    small = np.abs(theta) < 0.1
    whole = np.empty_like(u)
    ramp = np.empty_like(u)

    big = ~small
    exp_u = np.exp(u[big])
    whole[big] = (exp_u - 1) / u[big]
    ramp[big] = (exp_u * (u[big] - 1) + 1) / u[big] ** 2

    # Series for short segments, where the closed forms cancel.
    us = u[small]
    term = np.ones_like(us)
    whole[small] = 0
    ramp[small] = 0
    for n in range(10):
        whole[small] += term / (n + 1)
        ramp[small] += term / (n + 2)
        term = term * us / (n + 1)
    return whole - ramp, ramp


def tone(time, values, frequency):
    """Complex amplitude at +frequency of a piecewise-linear record over its span.

    A real cosine of amplitude A returns A/2; a complex exponential of
    amplitude A at +frequency returns A.
    """
    step = np.diff(time)
    omega = 2 * math.pi * frequency
    start = np.exp(-1j * omega * time[:-1])
    weight_start, weight_end = _segment_weights(omega * step)
    total = np.sum(step * start * (values[:-1] * weight_start + values[1:] * weight_end))
    return total / (time[-1] - time[0])


def conversion(record, if_frequency=IF_FREQUENCY, name="record"):
    """Pin RF amplitude, I, Q and z = I + jQ at +IF of one run."""
    time = record["time"]
    rf_frequency = np.unique(record["f_rf"])
    if rf_frequency.size != 1 or rf_frequency[0] <= 0:
        raise MeasureError(f"{name}: f_rf is not one positive frequency")
    rf_frequency = float(rf_frequency[0])

    whole_periods(time, if_frequency, name)
    harmonic = rf_frequency / if_frequency
    if abs(harmonic - round(harmonic)) > 1e-6:
        raise MeasureError(f"{name}: RF at {rf_frequency / 1e9:.6f} GHz is not a whole "
                           "multiple of the IF, so the record is not coherent")

    in_phase = record["if_ip"] - record["if_in"]
    quadrature = record["if_qp"] - record["if_qn"]
    result = {
        "f_rf": rf_frequency,
        "rf": abs(tone(time, record["rf_p"] - record["rf_n"], rf_frequency)),
        "i": abs(tone(time, in_phase, if_frequency)),
        "q": abs(tone(time, quadrature, if_frequency)),
        "z": abs(tone(time, in_phase + 1j * quadrature, if_frequency)),
    }
    if all(name in record for name in SWITCH_VECTORS):
        result["switch"] = abs(tone(time, record["switch_p"] - record["switch_n"], rf_frequency))
    return result


def image_rejection(wanted, image, floor=None, if_frequency=IF_FREQUENCY):
    """Figures of the wanted and image runs (and the RF-off run, if given)."""
    wanted_run = conversion(wanted, if_frequency, "wanted run")
    image_run = conversion(image, if_frequency, "image run")

    offset = wanted_run["f_rf"] - image_run["f_rf"]
    if abs(offset - 2 * if_frequency) > 1e-6 * if_frequency:
        raise MeasureError(
            f"wanted RF at {wanted_run['f_rf'] / 1e9:.6f} GHz and image RF at "
            f"{image_run['f_rf'] / 1e9:.6f} GHz are not the LO plus and minus the IF; "
            "are the runs swapped?")
    for name, run in (("wanted", wanted_run), ("image", image_run)):
        if run["rf"] <= 0 or run["z"] <= 0:
            raise MeasureError(f"{name} run has no RF or no IF tone")

    wanted_gain = wanted_run["z"] / wanted_run["rf"]
    image_gain = image_run["z"] / image_run["rf"]
    gain_i = wanted_run["i"] / wanted_run["rf"]
    gain_q = wanted_run["q"] / wanted_run["rf"]
    figures = {
        "irr_db": 20 * math.log10(wanted_gain / image_gain),
        "gain_db": 20 * math.log10(min(gain_i, gain_q)),
        "gain_i_db": 20 * math.log10(gain_i),
        "gain_q_db": 20 * math.log10(gain_q),
    }
    if "switch" in wanted_run:
        switch = min(wanted_run["i"], wanted_run["q"]) / wanted_run["switch"]
        figures["gain_switch_db"] = 20 * math.log10(switch)
        figures["coupling_loss_db"] = figures["gain_switch_db"] - figures["gain_db"]
    if floor is not None:
        # A symmetric circuit can give exactly nothing at +IF with RF off;
        # no figure is printed then.
        floor_run = conversion(floor, if_frequency, "RF-off run")
        if floor_run["z"] > 0:
            figures["irr_floor_db"] = 20 * math.log10(wanted_run["z"] / floor_run["z"])
    return figures


def crossings(time, values, threshold, low, high):
    """Rising and falling crossings of threshold by a signal that swings from below low to above high.

    A crossing counts only once the signal has gone on to the far band, so a
    signal that rings about the threshold without switching has none.
    """
    rising, falling = [], []
    state = None
    candidate = None
    for index in range(1, len(values)):
        previous, value = values[index - 1], values[index]
        if state != "high" and previous < threshold <= value:
            candidate = _interpolate(time, values, index, threshold)
        elif state != "low" and previous >= threshold > value:
            candidate = _interpolate(time, values, index, threshold)
        if value >= high and state != "high":
            if state == "low" and candidate is not None:
                rising.append(candidate)
            state, candidate = "high", None
        elif value <= low and state != "low":
            if state == "high" and candidate is not None:
                falling.append(candidate)
            state, candidate = "low", None
    return np.array(rising), np.array(falling)


def _interpolate(time, values, index, threshold):
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def gate_edges(record, vdd):
    """Rising and falling mid-supply crossings of each gate, each on a 20% to 80% swing."""
    edges = {}
    for name in GATE_VECTORS:
        rising, falling = crossings(record["time"], record[name], vdd / 2, 0.2 * vdd, 0.8 * vdd)
        if rising.size == 0 or falling.size == 0:
            raise MeasureError(f"{name} does not switch between 20% and 80% of {vdd:g} V")
        edges[name] = (rising, falling)
    return edges


def quadrature_from_angles(angles):
    """Quadrature error in degrees from each gate's rising and falling edge angles.

    Angles are taken from an lo0 rising edge. Each gate's pulse centre is held
    against where it belongs: 90 deg for lo0, and a quarter period later for
    each next phase.
    """
    deviation = {}
    for name, nominal in zip(GATE_VECTORS, (90, 180, 270, 360)):
        rise, fall = angles[name]
        centre = rise + ((fall - rise) % 360) / 2
        deviation[name] = _wrap(centre - nominal)

    pairs = []
    for first, second in (("lo0", "lo180"), ("lo90", "lo270")):
        skew = _wrap(deviation[second] - deviation[first])
        if abs(skew) > 45:
            raise MeasureError(f"{first} and {second} are {skew:+.1f} deg from complementary "
                               "(a wrong edge or a swapped gate)")
        pairs.append(deviation[first] + skew / 2)
    return _wrap(pairs[1] - pairs[0])


def quadrature_error(record, vdd):
    """Quadrature phase error in degrees from the mid-supply crossings of the four gates."""
    edges = gate_edges(record, vdd)

    # Whole LO periods between lo0 rising edges. The window opens an eighth of
    # a period early, so that lo180's falling edge, which comes with lo0's
    # rising one, never sits on its boundary.
    reference = edges["lo0"][0]
    periods = reference.size - 2
    if periods < 1:
        raise MeasureError("record holds less than two whole LO periods of lo0")
    period = (reference[-1] - reference[1]) / periods
    start, stop = reference[1] - period / 8, reference[-1] - period / 8

    angles = {}
    for name in GATE_VECTORS:
        rising, falling = edges[name]
        rising = rising[(rising >= start) & (rising < stop)]
        falling = falling[(falling >= start) & (falling < stop)]
        if rising.size != periods or falling.size != periods:
            raise MeasureError(f"{name} has {rising.size} rising and {falling.size} falling "
                               f"edges in {periods} LO periods of lo0")
        angles[name] = (_mean_angle(2 * math.pi * (rising - reference[1]) / period),
                        _mean_angle(2 * math.pi * (falling - reference[1]) / period))

    return {"phase_error_deg": quadrature_from_angles(angles), "f_lo_measured_hz": 1 / period}


def period_figures(record, vdd):
    """Start, quadrature error and smallest gate swing of each lo0 period but the first.

    A period in which a gate has not exactly one rising and one falling edge,
    or whose pairs are not complementary, has no error (NaN).
    """
    time = record["time"]
    edges = gate_edges(record, vdd)
    reference = edges["lo0"][0]
    if reference.size < 3:
        raise MeasureError("record holds less than two whole LO periods of lo0")

    starts = reference[1:-1]
    errors = np.full(starts.size, np.nan)
    swings = np.empty(starts.size)
    for index, (start, stop) in enumerate(zip(reference[1:-1], reference[2:])):
        period = stop - start
        inside = (time >= start) & (time <= stop)
        swings[index] = min(np.ptp(record[name][inside]) for name in GATE_VECTORS)
        angles = {}
        for name in GATE_VECTORS:
            rising, falling = edges[name]
            window = (start - period / 8, stop - period / 8)
            rising = rising[(rising >= window[0]) & (rising < window[1])]
            falling = falling[(falling >= window[0]) & (falling < window[1])]
            if rising.size != 1 or falling.size != 1:
                break
            angles[name] = (360 * (rising[0] - start) / period,
                            360 * (falling[0] - start) / period)
        else:
            try:
                errors[index] = quadrature_from_angles(angles)
            except MeasureError:
                pass
    return starts, errors, swings


def settling_time(record, vdd, start_time, tolerance_deg=SETTLE_TOLERANCE_DEG,
                  swing_share=SETTLE_SWING_SHARE, final_periods=FINAL_PERIODS):
    """Time from start_time until every later LO period is at full swing and in quadrature.

    A period holds when each gate swings at least swing_share of vdd and the
    quadrature error lies within tolerance_deg of its final value, the mean of
    the last final_periods periods.
    """
    starts, errors, swings = period_figures(record, vdd)
    if starts.size < 2 * final_periods:
        raise MeasureError(f"record holds {starts.size} switching LO periods, fewer than "
                           f"the {2 * final_periods} needed to judge settling")

    final = errors[-final_periods:]
    if np.any(np.isnan(final)) or np.any(swings[-final_periods:] < swing_share * vdd):
        raise MeasureError("the gates are not at full swing and in quadrature at the end of "
                           "the record")
    final_error = float(np.mean(final))
    if np.ptp(final) > tolerance_deg:
        raise MeasureError(f"quadrature still moves by {np.ptp(final):.2f} deg over the last "
                           f"{final_periods} periods")

    good = ~np.isnan(errors) & (swings >= swing_share * vdd)
    good[good] = np.abs(errors[good] - final_error) <= tolerance_deg
    bad = np.flatnonzero(~good)
    settled = starts[bad[-1] + 1] if bad.size else starts[0]
    if settled < start_time:
        raise MeasureError(f"the gates were switching in quadrature {1e9 * (start_time - settled):.2f} "
                           "ns before the start")
    return {"settle_ns": 1e9 * (settled - start_time), "final_phase_error_deg": final_error}


def constant(record, name):
    """The one value of a vector that the deck writes as a constant."""
    values = np.unique(record[name])
    if values.size != 1 or not np.isfinite(values[0]):
        raise MeasureError(f"{name} is not one value")
    return float(values[0])


def window(record, start, stop):
    """The samples of a record from start to stop, both included."""
    inside = (record["time"] >= start) & (record["time"] <= stop)
    return {name: values[inside] for name, values in record.items()}


def all_high_time(record, vdd, start, stop):
    """Time between start and stop with all four gates above mid-supply together."""
    part = window(record, start, stop)
    time = part["time"]
    margin = np.min([part[name] for name in GATE_VECTORS], axis=0) - vdd / 2
    total = 0.0
    for index in range(1, time.size):
        before, after = margin[index - 1], margin[index]
        step = time[index] - time[index - 1]
        if before > 0 and after > 0:
            total += step
        elif before > 0 or after > 0:
            # one end high: the high share of a straight segment
            high = max(before, after)
            total += step * high / (high - min(before, after))
    return total


def average(time, values, start, stop):
    """Mean of a piecewise-linear record from start to stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the record from {1e9 * time[0]:.1f} to {1e9 * time[-1]:.1f} ns "
                           f"does not hold {1e9 * start:.1f} to {1e9 * stop:.1f} ns")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2) / (stop - start))


def wake_figures(record, vdd):
    """Both wakes of a wake, sleep and wake again run, its all-high time and its sleep current.

    The first wake runs from t_wake until EN falls at t_sleep, the second
    from t_rewake to the end of the record. The supply current is averaged
    over SLEEP_PERIODS LO periods from SLEEP_READING after EN falls.
    """
    time = record["time"]
    t_wake, t_sleep, t_rewake = (constant(record, name)
                                 for name in ("t_wake", "t_sleep", "t_rewake"))
    frequency = constant(record, "f_lo")
    reading = (t_sleep + SLEEP_READING, t_sleep + SLEEP_READING + SLEEP_PERIODS / frequency)
    if not time[0] <= t_wake < t_sleep < reading[1] <= t_rewake < time[-1]:
        raise MeasureError("EN times are out of order: wake, sleep with its current reading, "
                           "wake again within the record")

    first = settling_time(window(record, time[0], t_sleep), vdd, t_wake)
    second = settling_time(window(record, t_sleep, time[-1]), vdd, t_rewake)
    high_first = all_high_time(record, vdd, t_wake, t_sleep)
    high_second = all_high_time(record, vdd, t_sleep, time[-1])
    return {
        "wake_ns": max(first["settle_ns"], second["settle_ns"]),
        "wake_first_ns": first["settle_ns"],
        "wake_second_ns": second["settle_ns"],
        "all_high_ns": 1e9 * max(high_first, high_second),
        "all_high_first_ns": 1e9 * high_first,
        "all_high_second_ns": 1e9 * high_second,
        "sleep_idd_ua": 1e6 * average(time, record["idd"], *reading),
        "final_phase_error_deg": second["final_phase_error_deg"],
    }


def _mean_angle(radians):
    """Circular mean in degrees."""
    return math.degrees(math.atan2(np.mean(np.sin(radians)), np.mean(np.cos(radians))))


def _wrap(degrees):
    """An angle in degrees folded into (-180, 180]."""
    folded = math.fmod(degrees + 180, 360)
    if folded <= 0:
        folded += 360
    return folded - 180


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m polyphase.measure")
    parser.add_argument("bench", choices=("irr", "phase", *SETTLE_FILES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder holding the run's wrdata files (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None,
                        help="supply for the mid-supply threshold (default: $SIGNOFF_VDD)")
    parser.add_argument("--if-frequency", type=float, default=IF_FREQUENCY)
    arguments = parser.parse_args(argv)

    try:
        if not arguments.dir:
            raise MeasureError("no run folder: set SIGNOFF_DIR or pass --dir")
        folder = Path(arguments.dir)
        if arguments.bench == "irr":
            wanted = read_wrdata(folder / IRR_FILES["wanted"], IRR_VECTORS, SWITCH_VECTORS)
            image = read_wrdata(folder / IRR_FILES["image"], IRR_VECTORS, SWITCH_VECTORS)
            floor_path = folder / IRR_FILES["floor"]
            floor = read_wrdata(floor_path, IRR_VECTORS) if floor_path.exists() else None
            figures = image_rejection(wanted, image, floor, arguments.if_frequency)
        else:
            vdd = arguments.vdd
            if vdd is None:
                if "SIGNOFF_VDD" not in os.environ:
                    raise MeasureError("no supply for the threshold: set SIGNOFF_VDD or pass --vdd")
                vdd = float(os.environ["SIGNOFF_VDD"])
            if arguments.bench == "phase":
                record = read_wrdata(folder / PHASE_FILE, GATE_VECTORS)
                figures = quadrature_error(record, vdd)
            elif arguments.bench == "wake":
                record = read_wrdata(folder / SETTLE_FILES["wake"], WAKE_VECTORS)
                figures = wake_figures(record, vdd)
            else:
                record = read_wrdata(folder / SETTLE_FILES[arguments.bench],
                                     GATE_VECTORS + ("t_start",))
                start = np.unique(record["t_start"])
                if start.size != 1:
                    raise MeasureError("t_start is not one time")
                settled = settling_time(record, vdd, float(start[0]))
                figures = {f"{arguments.bench}_ns": settled["settle_ns"],
                           "final_phase_error_deg": settled["final_phase_error_deg"]}
    except MeasureError as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
