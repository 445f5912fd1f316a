"""Share of the core's quadrature sigma that each device group carries."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/iq_downmixer.toml"
BENCH = Path("benches/core.sp")
SOURCES = [Path("ip/lo_core.sp"), Path("ip/ppf2.sp"), Path("ip/lo_driver.sp")]
FIGURE = "phase_error_deg"
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rsil", "rhigh", "rppd", "cap_cmim"}

# Each group keeps the mismatch of the kit devices that it names, by the
# subcircuit that holds them ("" is the bench's top level) and a pattern on
# the instance name; every other kit device gets mm_ok=0. A device that no
# group names, or that two name, stops the run.
GROUPS = {
    "filter": {"ppf2": r".*", "ppf2_r": r".*"},
    "gain stage 1": {"lo_driver": r"x(mn1|mp1)(_\w+)?"},
    "gain stage 2": {"lo_driver": r"x(mn2|mp2)(_\w+)?"},
    "gain stage 3": {"lo_driver": r"x(mn3|mp3)(_\w+)?"},
    "first inverter and replica": {"lo_driver": r"x(inv1_[np]|trip_[np]|footer|pullup)(_\w+)?"},
    "output inverters": {"lo_driver": r"xinv[23]_[np](_\w+)?"},
    "driver passives": {"lo_driver": r"x(couple|bias)_\w+"},
    "power-down devices": {"lo_driver": r"x(pd_[np]|sleep\w*)"},
    "bench devices": {"": r".*"},
}
ALL = "all devices"


class SplitError(Exception):
    pass


def kit_devices(text):
    """(subcircuit, instance, line number) of each kit device in a netlist."""
    subcircuit = ""
    for number, line in enumerate(text.splitlines()):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            subcircuit = words[1].lower()
        elif keyword == ".ends":
            subcircuit = ""
        elif keyword.startswith("x"):
            names = [word.lower() for word in words[1:] if "=" not in word]
            if names and names[-1] in KIT_DEVICES:
                yield subcircuit, keyword, number


def owner(subcircuit, instance):
    """The one group that names a device."""
    owners = [name for name, members in GROUPS.items()
              if subcircuit in members and re.fullmatch(members[subcircuit], instance)]
    if len(owners) != 1:
        where = f"{instance} in {subcircuit or 'the bench'}"
        raise SplitError(f"{where} belongs to {len(owners)} groups ({', '.join(owners)}); "
                         "extend GROUPS in polyphase/split.py")
    return owners[0]


def switch_off(text, group):
    """The netlist with mm_ok=0 on every kit device outside group."""
    lines = text.splitlines()
    for subcircuit, instance, number in kit_devices(text):
        if group != ALL and owner(subcircuit, instance) != group:
            lines[number] += " mm_ok=0"
    return "\n".join(lines) + "\n"


def folder_name(group):
    return group.replace(" ", "_").replace("-", "_")


def write_copies(group, folder):
    """Copies of the core, its bench and a scratch configuration for one group."""
    netlists = folder / "netlist"
    netlists.mkdir(parents=True, exist_ok=True)
    for source in SOURCES + [BENCH]:
        text = (ROOT / source).read_text()
        (netlists / source.name).write_text(switch_off(text, group))

    config = netlists / "split.toml"
    config.write_text(
        f'include = "{CONFIG}"\n'
        f'name = "split-{folder_name(group)}"\n\n'
        "[[cell]]\n"
        'name = "lo_core"\n'
        f'schematic = "{(netlists / "lo_core.sp").relative_to(ROOT)}"\n\n'
        "[[bench]]\n"
        'name = "split"\n'
        f'deck = "{(netlists / BENCH.name).relative_to(ROOT)}"\n\n'
        "[[spec]]\n"
        'name = "split_phase"\n'
        f'figure = "split.{FIGURE}"\n'
        "min = -90\n"
        "max = 90\n"
        'unit = "deg"\n'
        'about = "core quadrature error with the mismatch of one device group"\n'
        "samples = 20\n"
        'statistic = "3sigma"\n')
    return config


def sample_values(runs, samples):
    """The figure of each sample's run log; a missing sample or figure fails."""
    values = []
    for sample in range(1, samples + 1):
        log = runs / "spec" / "split" / f"tt_sample_{sample}" / "run.log"
        if not log.is_file():
            raise SplitError(f"{log}: no run log, so sample {sample} did not simulate")
        found = re.findall(rf"^{FIGURE} = (\S+)$", log.read_text(), re.MULTILINE)
        if len(found) != 1:
            raise SplitError(f"{log}: {len(found)} values of {FIGURE}")
        try:
            value = float(found[0])
        except ValueError:
            raise SplitError(f"{log}: {FIGURE} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise SplitError(f"{log}: {FIGURE} = {found[0]}")
        values.append(value)
    return np.array(values)


def run_group(group, out, samples, cores, again=True):
    folder = out / folder_name(group)
    runs = folder / "runs"
    if not again:
        return sample_values(runs, samples)

    config = write_copies(group, folder)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "split", "--corner", "tt",
               "--samples", str(samples), "-j", str(cores), "--out", str(runs.relative_to(ROOT))]
    with open(folder / "signoff.log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    values = sample_values(runs, samples)

    # signoff refuses a row whose samples all agree; here that is a group
    # with no share, so it stands when every run gave its figure
    if status.returncode != 0:
        refused = "gave the same" in (folder / "signoff.log").read_text()
        if not (refused and np.ptp(values) == 0):
            raise SplitError(f"{' '.join(command)} exited with {status.returncode}; "
                             f"see {folder / 'signoff.log'}")
    return values


def table(results):
    """Markdown table: each group's mean, sigma and share of the whole variance."""
    whole = results[ALL]
    variance = np.var(whole, ddof=1)
    rows = ["| Group | Mean (deg) | Sigma (deg) | Share of the variance |",
            "|---|---|---|---|"]
    for group, values in results.items():
        sigma = np.std(values, ddof=1)
        share = sigma ** 2 / variance if variance > 0 else math.nan
        rows.append(f"| {group} | {np.mean(values):+.3f} | {sigma:.3f} | {share:.2f} |")
    groups = [values for group, values in results.items() if group != ALL]
    if len(groups) == len(GROUPS):
        total = math.sqrt(sum(np.var(values, ddof=1) for values in groups))
        rows.append(f"| root sum of squares of the groups | | {total:.3f} | "
                    f"{total ** 2 / variance:.2f} |")
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m polyphase.split")
    parser.add_argument("--out", type=Path, default=Path("build/signoff/mismatch-split"))
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("-j", "--cores", type=int, default=4)
    parser.add_argument("--group", action="append", choices=[ALL, *GROUPS],
                        help="run only these groups (default: every group and all devices)")
    parser.add_argument("--table-only", action="store_true",
                        help="write the table again from the runs already in --out")
    arguments = parser.parse_args(argv)
    out = (ROOT / arguments.out).resolve()
    groups = arguments.group or [ALL, *GROUPS]
    if ALL not in groups:
        groups.insert(0, ALL)

    try:
        # name every device before any run
        for source in SOURCES + [BENCH]:
            for subcircuit, instance, _ in kit_devices((ROOT / source).read_text()):
                owner(subcircuit, instance)

        results = {}
        for group in groups:
            print(f"split: {group}", flush=True)
            results[group] = run_group(group, out, arguments.samples, arguments.cores,
                                       again=not arguments.table_only)
    except SplitError as error:
        print(f"split: {error}", file=sys.stderr)
        return 1

    values = out / "split.csv"
    with open(values, "w") as handle:
        handle.write("group," + ",".join(f"sample_{n}" for n in range(1, arguments.samples + 1))
                     + "\n")
        for group, samples in results.items():
            handle.write(f"{group}," + ",".join(f"{value:.6g}" for value in samples) + "\n")
    summary = table(results)
    (out / "split.md").write_text(summary)
    print(summary, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
