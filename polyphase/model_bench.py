"""The model bench: the model's image rejection at one corner and sample, fed from block decks."""

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from polyphase import measure, model

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# The configuration's cells, whose definitions signoff takes out of a deck,
# in the order of the irr bench's netlist; lo_core is its extraction.
CELLS = ("lo_core", "bias_enable", "lo_buffer", "iq_mixer")
DRAWN = ("lo_core",)

F_LO = 2.44e9
LO_EMF = 0.4
RF_SOURCE_OHM = 50.0
PHASES = (0, 90, 180, 270)
DRIVER_COPIES = 4
HIGH_COPIES = (3, 4)
# LO periods of the drivers deck, settling and recorded. After 40 periods
# every driver was within 0.1 deg of its phase after 72 (tt, sample 1).
DRIVER_PERIODS = (44, 4)
DRAWS = 2000
DRAW_SEED = 1
DRAWS_FILE = "model_draws.csv"

# The deck's own figures and the errors of an ngspice log.
FIGURE = re.compile(r"^\s*(\S.*?) = (\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|^Undefined parameter|Too (few|many) parameters")
SPARE_PARAMETERS = ".param " + " ".join(f"signoff_spare{n}=0" for n in range(100))


class BenchError(Exception):
    pass


# Decks as signoff assembles them

def deck_lines(path, parents=()):
    """A deck's lines as signoff reads them: includes read in; title, comments, continuations and .end out."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such deck")
    lines = [line.strip() for line in path.read_text().split("\n")]
    if not parents and not lines[0].startswith("."):
        lines = lines[1:]
    text = "\n".join(re.sub(r"\s+(\$\s|;).*", "", line) for line in lines if line and line[0] != "*")
    for line in text.replace("\n+", " ").split("\n"):
        include = re.match(r"""\.(inc\w*|lib)\s+['"]?([^'"\s]+)""", line, re.I)
        if not include:
            if line.lower() not in ("", ".end"):
                yield line
            continue
        if include[1].lower() == "lib":
            raise BenchError(f"{path}: '{line}': the header loads the models, not the deck")
        name = os.path.expandvars(include[2])
        other = path.parent / name if (path.parent / name).exists() else ROOT / name
        if other not in (*parents, path):
            yield from deck_lines(other, (*parents, path))


def without_cells(lines, cells):
    """The lines outside the definitions of the given subcircuits."""
    kept, inside = [], []
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1:
            inside.append(words[1].lower())
        if not any(name in cells for name in inside):
            kept.append(line)
        if first == ".ends" and inside:
            inside.pop()
    return kept


def flat_nodes(deck, cells):
    """Inner nodes of an extracted cell's instance: x1.xcore.x2.n becomes x1.xcore.x2_n."""
    for cell in cells:
        for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}(?!\S)", deck):
            deck = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                          lambda match: match[1] + match[2].replace(".", "_"), deck)
    return deck


def assemble(deck, header, netlist, parameters):
    """A run deck: the header, the row's parameters, the netlist, the deck, and the parameters again.

    This is the order in which signoff writes a bench's run, so a deck run
    here draws its mismatch exactly as it would there.
    """
    body = "\n".join(without_cells(list(deck_lines(deck)), CELLS))
    body = flat_nodes(body, DRAWN)
    repeated = [f".param {name}={value}" for name, value in parameters.items()]
    return "".join([
        header if header.endswith("\n") else header + "\n",
        *(line + "\n" for line in repeated if not line.startswith(".param vdd=")),
        f'.include "{netlist}"\n',
        body + "\n",
        *(line + "\n" for line in repeated),
        SPARE_PARAMETERS + "\n",
        ".end\n",
    ])


# ngspice runs

@dataclasses.dataclass
class Run:
    name: str
    folder: Path
    process: subprocess.Popen
    cpu_seconds: float = 0.0
    log: str = ""


def start(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
    return Run(name, folder, process)


def finish(run):
    """Wait for a run; its log's figures, or BenchError on any ngspice error."""
    _, status, usage = os.wait4(run.process.pid, 0)
    run.process.returncode = os.waitstatus_to_exitcode(status)
    run.cpu_seconds = usage.ru_utime + usage.ru_stime
    run.log = (run.folder / f"{run.name}.log").read_text(errors="replace")
    print(f"model: {run.name} deck, {run.cpu_seconds:.1f} CPU-s", file=sys.stderr)
    errors = [line.strip() for line in run.log.split("\n") if ERROR.search(line)]
    if errors or run.process.returncode:
        cause = errors[0] if errors else f"exit code {run.process.returncode}"
        raise BenchError(f"{run.name} deck failed: {cause[:200]}; see {run.folder / run.name}.log")
    figures = {}
    for line in run.log.split("\n"):
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return figures


def need(figures, names, deck):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"{deck} deck printed no {', '.join(missing)}")
    return [figures[name] for name in names]


# Records

def span(record, names, start, stop):
    """The named vectors from start to stop, the ends interpolated."""
    time = record["time"]
    # a window computed from the LO period may miss the saved ends by rounding
    slack = 1e-6 * stop
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise BenchError(f"the record from {1e9 * time[0]:.3f} to {1e9 * time[-1]:.3f} ns "
                         f"does not hold {1e9 * start:.3f} to {1e9 * stop:.3f} ns")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return points, {name: np.interp(points, time, record[name]) for name in names}


def whole_periods(record, frequency, start=None, stop=None):
    """The span of whole periods of frequency from start, within start to stop."""
    time = record["time"]
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    periods = math.floor((stop - start) * frequency + 1e-6)
    if periods < 1:
        raise BenchError(f"the record holds less than one period of {frequency / 1e9:g} GHz")
    return start, start + periods / frequency


def phasors(record, names, frequency, start=None, stop=None, harmonic=1):
    """Complex amplitude at a harmonic of frequency of each named vector, over whole periods from start."""
    points, values = span(record, names, *whole_periods(record, frequency, start, stop))
    return {name: 2 * measure.tone(points, values[name], harmonic * frequency) for name in names}


def phase_difference(later, earlier):
    """Phase of later less that of earlier, in degrees within (-180, 180]."""
    return float(np.angle(later / earlier, deg=True))


def wrap(degrees):
    return (np.asarray(degrees) + 180) % 360 - 180


def check_switching(gates, vdd):
    """A gate that does not swing has no phase to speak of."""
    for name, value in gates.items():
        if abs(value) < 0.3 * vdd:
            raise BenchError(f"{name} swings {1e3 * abs(value):.0f} mV at the LO, short of a gate that switches")


def driver_phases(outputs, gates, ampm_deg_per_db=0.0, harmonics=None):
    """Each driver's phase from its filter output to its gate, less what the model gives it itself.

    outputs and gates are complex amplitudes at f_lo in the order 0, 90,
    180, 270; harmonics, if given, are the third harmonics at the limiters'
    inputs. The model moves each gate by the AM-PM of its input level about
    the mean of the four and by the crossing shift of its third harmonic, so
    both come off here and the rest is the driver's own phase (deg).
    """
    outputs = np.asarray(outputs, dtype=complex)
    if outputs.shape != (4,) or len(gates) != 4:
        raise BenchError("a driver phase needs four filter outputs and four gates")
    delays = np.array([phase_difference(gate, output) for output, gate in zip(outputs, gates)])
    delays = delays[0] + wrap(delays - delays[0])
    level_db = 20 * np.log10(np.abs(outputs))
    delays -= ampm_deg_per_db * (level_db - level_db.mean())
    if harmonics is not None:
        delays += np.degrees([model.crossing_shift(one, three) for one, three in zip(outputs, harmonics)])
    return delays


def driver_skew(outputs, gates, ampm_deg_per_db=0.0, harmonics=None):
    """The four drivers' own phases less their mean (deg)."""
    delays = driver_phases(outputs, gates, ampm_deg_per_db, harmonics)
    return tuple(float(value) for value in delays - delays.mean())


def third_harmonic(time, values, frequency):
    """Complex a3/a1 of a record over whole periods, its phase referred to the fundamental's.

    For a1 cos(wt + p1) + a3 cos(3wt + p3) this is a3/a1 exp(j(p3 - 3 p1)),
    which a shift in time leaves alone.
    """
    record = {"time": time, "x": values}
    first = phasors(record, ("x",), frequency)["x"]
    third = phasors(record, ("x",), frequency, harmonic=3)["x"]
    if abs(first) == 0:
        raise BenchError("the filter input has no fundamental")
    return complex(third * np.conj(first) ** 3 / abs(first) ** 4)


LO_VECTORS = tuple(f"o{phase}" for phase in PHASES) + tuple(f"lo{phase}" for phase in PHASES) + ("lo_i_p", "lo_i_n")


def lo_inputs(record, frequency, vdd, ampm_deg_per_db=0.0, harmonic_gain=0.0):
    """Driver skew and the buffer's a3/a1 from a whole-circuit record of the filter and the gates.

    harmonic_gain is the drivers' linear gain at 3 f_lo over that at f_lo,
    which carries each filter output's third harmonic to its limiter.
    """
    outputs = [f"o{phase}" for phase in PHASES]
    gates = [f"lo{phase}" for phase in PHASES]
    values = phasors(record, outputs + gates, frequency)
    thirds = phasors(record, outputs, frequency, harmonic=3)
    check_switching({name: values[name] for name in gates}, vdd)
    skew = driver_skew([values[name] for name in outputs], [values[name] for name in gates], ampm_deg_per_db,
                       [harmonic_gain * thirds[name] for name in outputs])
    a3 = third_harmonic(record["time"], record["lo_i_p"] - record["lo_i_n"], frequency)
    return skew, a3


def driver_vectors(copies=DRIVER_COPIES):
    return tuple(f"{kind}{phase}_{copy}" for copy in range(1, copies + 1)
                 for kind in ("o", "lo") for phase in PHASES)


def driver_statistics(record, frequency, start, stop, vdd, high=HIGH_COPIES, copies=DRIVER_COPIES):
    """AM-PM, random phase and mean skew of many drivers, some driven harder than the others.

    high names the copies driven at the higher level. The AM-PM is the gate
    phase gained per dB of filter output between the two groups. Each
    driver's own phase, without its AM-PM about the mean level of all, is
    held against the mean of its phase position: the spread is the random
    phase, and the positions' means, less their own mean, are the
    systematic skew.
    """
    values = phasors(record, driver_vectors(copies), frequency, start, stop)
    outputs = np.array([[values[f"o{phase}_{copy}"] for phase in PHASES] for copy in range(1, copies + 1)])
    gates = np.array([[values[f"lo{phase}_{copy}"] for phase in PHASES] for copy in range(1, copies + 1)])
    for copy in range(copies):
        check_switching({f"lo{phase}_{copy + 1}": gate for phase, gate in zip(PHASES, gates[copy])}, vdd)

    delays = np.angle(gates / outputs, deg=True)
    delays = delays[0, 0] + wrap(delays - delays[0, 0])
    level_db = 20 * np.log10(np.abs(outputs))
    harder = np.isin(np.arange(1, copies + 1), high)
    if harder.all() or not harder.any():
        raise BenchError("the drivers deck needs copies at both levels")
    step_db = level_db[harder].mean(axis=0) - level_db[~harder].mean(axis=0)
    if np.any(step_db <= 0.1):
        raise BenchError("the harder driven copies' filter outputs are not larger")
    ampm = float(np.mean((delays[harder].mean(axis=0) - delays[~harder].mean(axis=0)) / step_db))

    own = delays - ampm * (level_db - level_db.mean())
    position_mean = own.mean(axis=0)
    residual = own - position_mean
    # the position means and the slope take five degrees of freedom
    sigma = math.sqrt(np.sum(residual ** 2) / (4 * copies - 5))
    return {
        "ampm_deg_per_db": ampm,
        "sigma_deg": sigma,
        "skew_deg": tuple(float(value) for value in position_mean - position_mean.mean()),
        "level_step_db": float(np.mean(step_db)),
    }


NOISE_SOURCE = ("onoise_rrf_p", "onoise_rrf_n")
NOISE_RHIGH = re.compile(r"^onoise_n\.xmixer\.xbias_[pn]\.nr1_body thermal noise$")


def noise_figure(figures):
    """Noise figure estimate and the rhigh bias resistors' share from a .noise printout (V/sqrt(Hz))."""
    total, *source = need(figures, ("onoise_spectrum", *NOISE_SOURCE), "noise")
    rhigh = [value for name, value in figures.items() if NOISE_RHIGH.match(name)]
    if len(rhigh) != 2 or min(rhigh) <= 0:
        raise BenchError("the mixer's rhigh bias resistors show no thermal noise in the .noise run")
    source_squared = sum(value ** 2 for value in source)
    if source_squared <= 0 or total <= 0:
        raise BenchError("the .noise run gives no output noise from the RF source")
    return {
        "nf_est_db": 10 * math.log10(total ** 2 / source_squared),
        "noise_est_output_nv": 1e9 * total,
        "noise_est_rhigh_nv": 1e9 * math.sqrt(sum(value ** 2 for value in rhigh)),
        "noise_est_source_nv": 1e9 * math.sqrt(source_squared),
    }


# The bench

def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = os.environ["SIGNOFF_VDD"]
        process = os.environ["SIGNOFF_PROCESS"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, OSError) as error:
        raise BenchError(f"not run by signoff: {error}") from None
    corner = {"process": process, "temp": temp}
    for part in ("res", "cap"):
        value = os.environ.get(f"SIGNOFF_{part.upper()}", "typ")
        if value != "typ":
            corner[part] = value
    seed = os.environ.get("SIGNOFF_SEED", "")
    return {
        "folder": folder, "header": header, "netlist": netlist, "vdd": vdd, "corner": corner,
        "seed": int(seed) if seed else None,
        "f_lo": float(os.environ.get("SIGNOFF_F_LO", F_LO)),
        "lo_emf": float(os.environ.get("SIGNOFF_LO_EMF", LO_EMF)),
    }


def check_netlist(text):
    """The netlist must hold the irr bench's cells in its order, or the decks draw other samples."""
    found = [name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)]
    top = [name for name in found if name in CELLS]
    if top != list(CELLS):
        raise BenchError(f"the netlist holds {', '.join(top) or 'none'} of the cells "
                         f"{', '.join(CELLS)}, not in that order")


# Where the model's inputs come from. Every deck includes the same header and
# netlist; only the irr deck matches the irr bench's netlist in content and
# order, so every input that follows one sample's draws comes from it.
#
#   filter elements and wiring         the netlist itself (model.read_filter)
#   transistor image rejection         irr deck, seeded runs
#   driver skew, buffer a3/a1          irr deck's wanted run; model_lo without a seed
#   AM-PM, random phase, mean skew     model_drivers, sixteen drivers of this run's draws
#   source impedance, driver load,     model_ports, at this run's draws, which move
#   harmonic gain, switch resistance   them by little
#   noise figure estimate              model_noise

def run_bench(settings):
    folder, vdd, f_lo = settings["folder"], float(settings["vdd"]), settings["f_lo"]
    text = settings["netlist"].read_text()
    check_netlist(text)
    try:
        filter_ = model.read_filter(text)
    except model.ModelError as error:
        raise BenchError(f"the filter in the netlist: {error}") from None

    def deck(name, parameters=None):
        parameters = {"vdd": settings["vdd"], "f_lo": f_lo, **(parameters or {})}
        return assemble(BENCHES / f"{name}.sp", settings["header"], settings["netlist"], parameters)

    # The transistor irr run, or the short whole-circuit run without mismatch,
    # goes beside the block decks.
    seeded = settings["seed"] is not None
    if seeded:
        # exactly the irr bench's run at this f_lo
        circuit = start(folder / "irr", "irr", assemble(BENCHES / "irr.sp", settings["header"],
                                                        settings["netlist"],
                                                        {"vdd": settings["vdd"], "f_lo": f_lo}))
    else:
        circuit = start(folder / "lo", "model_lo", deck("model_lo", {"lo_emf": settings["lo_emf"]}))

    try:
        ports = finish(start(folder / "ports", "model_ports", deck("model_ports", {"lo_emf": settings["lo_emf"]})))
        (source_re, source_im, load_re, load_im, switch_ohm, drive_amp, cm,
         square_re, square_im, square3_re, square3_im) = need(
            ports, ("source_re", "source_im", "load_re", "load_im", "switch_ohm", "drive_amp", "filter_cm",
                    "square_re", "square_im", "square3_re", "square3_im"), "ports")
        source_ohm = complex(source_re, source_im)
        load_siemens = complex(load_re, load_im)
        harmonic_gain = complex(square3_re, square3_im) / complex(square_re, square_im)

        # the source impedance per side as a resistor with a capacitor across it
        admittance = 1 / source_ohm
        source_c = admittance.imag / (2 * math.pi * f_lo)
        if admittance.real <= 0 or source_c <= 0:
            raise BenchError(f"the buffer's source impedance {source_ohm:.1f} ohm is not a resistor "
                             "with a capacitor across it")
        driver_parameters = {"drive_amp": drive_amp, "source_r": 1 / admittance.real,
                             "source_c": source_c, "cm_level": cm}
        settle, record = DRIVER_PERIODS
        driver_parameters |= {"settle_periods": settle, "record_periods": record}
        finish(start(folder / "drivers", "model_drivers", deck("model_drivers", driver_parameters)))
        # ngspice ends the run at its stop time written to six digits, so the
        # window is taken back from the record's own end
        record_data = read(folder / "drivers" / "drivers.dat", driver_vectors())
        end = record_data["time"][-1]
        drivers = driver_statistics(record_data, f_lo, end - record / f_lo, end, vdd)

        noise = noise_figure(finish(start(folder / "noise", "model_noise", deck("model_noise"))))
    except BaseException:
        circuit.process.kill()
        circuit.process.wait()
        raise

    finish(circuit)
    figures = {}
    if seeded:
        wanted = read(folder / "irr" / measure.IRR_FILES["wanted"], measure.IRR_VECTORS + LO_VECTORS,
                      measure.SWITCH_VECTORS)
        image = read(folder / "irr" / measure.IRR_FILES["image"], measure.IRR_VECTORS, measure.SWITCH_VECTORS)
        try:
            transistor = measure.image_rejection(wanted, image)["irr_db"]
        except measure.MeasureError as error:
            raise BenchError(f"irr run: {error}") from None
    else:
        wanted = read(folder / "lo" / "model_lo.dat", LO_VECTORS)
    skew, a3 = lo_inputs(wanted, f_lo, vdd, drivers["ampm_deg_per_db"], harmonic_gain)

    measured = model.Measured(
        f_lo=f_lo, source_ohm=source_ohm, load_siemens=load_siemens, buffer_a3=a3,
        switch_ohm=switch_ohm, rf_source_ohm=RF_SOURCE_OHM, driver_skew_deg=skew,
        driver_ampm_deg_per_db=drivers["ampm_deg_per_db"],
        driver_sigma_deg=drivers["sigma_deg"] if seeded else 0.0, driver_harmonic_gain=harmonic_gain)
    corner = settings["corner"]
    prediction = model.predict(filter_, corner, measured)
    without_harmonic = model.predict(filter_, corner, measured, harmonic=False)

    # The draws take the drivers' random phase on top of the drivers deck's
    # mean skew, not on top of this sample's skew, which holds one such draw.
    systematic = dataclasses.replace(measured, driver_skew_deg=drivers["skew_deg"])
    rejection, phase_error = model.draws(filter_, corner, systematic, DRAWS, DRAW_SEED)
    if not np.all(np.isfinite(rejection)):
        raise BenchError("a draw of the model gives no image rejection")
    with open(folder / DRAWS_FILE, "w") as handle:
        handle.write("phase_error_deg,irr_db\n")
        handle.writelines(f"{phase:.6g},{irr:.6g}\n" for phase, irr in zip(phase_error, rejection))

    if seeded:
        figures["irr_error_db"] = prediction["irr_db"] - transistor
        figures["irr_transistor_db"] = transistor
    figures |= {
        "irr_p5_db": float(np.percentile(rejection, 5)),
        "model_irr_db": prediction["irr_db"],
        "model_phase_error_deg": prediction["phase_error_deg"],
        "model_irr_no_harmonic_db": without_harmonic["irr_db"],
        **noise,
        "source_re_ohm": source_ohm.real,
        "source_im_ohm": source_ohm.imag,
        "load_re_us": 1e6 * load_siemens.real,
        "load_im_us": 1e6 * load_siemens.imag,
        "switch_ohm": switch_ohm,
        "buffer_hd3_dbc": 20 * math.log10(abs(a3)),
        "buffer_hd3_phase_deg": math.degrees(np.angle(a3)),
        **{f"driver_skew_{phase}_deg": value for phase, value in zip(PHASES, skew)},
        **{f"driver_mean_skew_{phase}_deg": value for phase, value in zip(PHASES, drivers["skew_deg"])},
        "driver_sigma_deg": measured.driver_sigma_deg,
        "driver_ampm_deg_per_db": drivers["ampm_deg_per_db"],
        "driver_harmonic_gain_db": 20 * math.log10(abs(harmonic_gain)),
        "driver_harmonic_phase_deg": math.degrees(np.angle(harmonic_gain)),
    }
    return figures


def read(path, names, optional=()):
    try:
        return measure.read_wrdata(path, tuple(names), tuple(optional))
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def main():
    try:
        figures = run_bench(environment())
    except (BenchError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
