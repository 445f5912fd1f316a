"""gm/ID and inverter tables of sg13_lv from ngspice sweeps.

    python -m polyphase.tables [--out build/tables] [--corners tt,ss_cold,ss_hot]
    python -m polyphase.tables --show nmos 0.13 0.2      (look up a built table)
"""

import argparse
import csv
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from polyphase.kit import ROOT, corners, header, spiceinit

CORNERS = ("tt", "ss_cold", "ss_hot")
LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0)
WIDTH_UM = 10.0
STEP_V = 0.01
INVERTER_WN_UM = (0.5, 1.0, 2.0, 4.0, 8.0)
INVERTER_RATIO = (2.0, 3.0)
F_LO = 2.44e9

MOS_COLUMNS = ("l_um", "vgs", "vov", "id_ua_um", "gm_id", "gm_gds", "ft_ghz", "vth")
INVERTER_COLUMNS = ("wn_um", "wp_um", "trip_v", "gain_2g44", "gain_dc",
                    "delay_fo4_ps", "rise_fo4_ps", "cin_ff")


class TableError(RuntimeError):
    pass


def run_deck(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise TableError(f"ngspice failed on {folder / name}.sp, see {name}.log")


def read_columns(path, count):
    """wrdata writes x,y pairs; keep the first x and every y."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or not np.isfinite(data).all():
        raise TableError(f"{path}: expected {count} finite traces")
    return data[:, 0], data[:, 1::2]


# Transistor sweep

def mos_deck(corner, device, length_um):
    polarity = -1 if device == "pmos" else 1
    vdd = corner["vdd"]
    inst = f"@n.xm.nsg13_lv_{device}"
    probes = " ".join(f"{inst}[{key}]" for key in ("ids", "gm", "gds", "cgg", "vth"))
    source = "vdd" if device == "pmos" else "0"
    return f"""sg13_lv_{device} sweep, L = {length_um} um
{header(corner)}
vdd vdd 0 {{vdd}}
vd d 0 {vdd / 2}
vg g 0 0
xm d g {source} {source} sg13_lv_{device} w={WIDTH_UM}u l={length_um}u ng=4
.save {probes}
.control
dc vg {0 if polarity > 0 else vdd} {vdd if polarity > 0 else 0} {STEP_V * polarity}
wrdata sweep.txt {probes}
.endc
.end
"""


def mos_rows(folder, corner, device):
    rows = []
    vdd = corner["vdd"]
    for length in LENGTHS_UM:
        sub = folder / f"{device}_l{length}"
        run_deck(sub, "sweep", mos_deck(corner, device, length))
        vg, traces = read_columns(sub / "sweep.txt", 5)
        ids, gm, gds, cgg, vth = (np.abs(trace) for trace in traces.T)
        vgs = vg if device == "nmos" else vdd - vg
        for i in range(len(vgs)):
            if ids[i] < 1e-9 * WIDTH_UM:
                continue
            rows.append({
                "l_um": length,
                "vgs": round(float(vgs[i]), 4),
                "vov": round(float(vgs[i] - vth[i]), 4),
                "id_ua_um": ids[i] / WIDTH_UM * 1e6,
                "gm_id": gm[i] / ids[i],
                "gm_gds": gm[i] / gds[i] if gds[i] > 0 else math.inf,
                "ft_ghz": gm[i] / (2 * math.pi * cgg[i]) / 1e9 if cgg[i] > 0 else 0.0,
                "vth": vth[i],
            })
    return rows


# Inverter sweep

def inverter_deck(corner, wn, wp):
    inv = f"sg13_lv_nmos w={wn}u l=0.13u ng=1"
    pinv = f"sg13_lv_pmos w={wp}u l=0.13u ng={max(1, round(wp / 2))}"
    loads = "\n".join(
        f"xln{k} o{k} t 0 0 {inv}\nxlp{k} o{k} t vdd vdd {pinv}" for k in range(4))
    return f"""inverter wn = {wn} um, wp = {wp} um
{header(corner)}
vdd vdd 0 {{vdd}}

* dc and ac: one inverter into one of its own size
vin a 0 dc 0 ac 1
xn y a 0 0 {inv}
xp y a vdd vdd {pinv}
xfn z y 0 0 {inv}
xfp z y vdd vdd {pinv}

* delay: fan-out of four, driven by an inverter of its own size
vpulse p 0 pulse(0 {{vdd}} 0.2n 20p 20p 0.5n 1n)
xdn q p 0 0 {inv}
xdp q p vdd vdd {pinv}
xtn t q 0 0 {inv}
xtp t q vdd vdd {pinv}
{loads}

.control
dc vin 0 {corner['vdd']} 0.001
meas dc trip when v(y)=v(a)
let slope = abs(deriv(v(y)))
meas dc gain_dc max slope
set trip_v = "$&trip"
set gain_dc_v = "$&gain_dc"
alter vin dc = $&trip
ac lin 1 {F_LO} {F_LO}
let gain = abs(v(y))
let cin = abs(imag(i(vin)))/(2*pi*{F_LO})
set gain_v = "$&gain"
set cin_v = "$&cin"
tran 0.5p 2.2n
meas tran tphl trig v(q) val={corner['vdd'] / 2} rise=2 targ v(t) val={corner['vdd'] / 2} fall=2
meas tran tplh trig v(q) val={corner['vdd'] / 2} fall=2 targ v(t) val={corner['vdd'] / 2} rise=2
meas tran trise trig v(t) val={0.1 * corner['vdd']} rise=2 targ v(t) val={0.9 * corner['vdd']} rise=2
echo "result $trip_v $gain_v $gain_dc_v $&tphl $&tplh $&trise $cin_v" > result.txt
.endc
.end
"""


def inverter_rows(folder, corner):
    rows = []
    for wn in INVERTER_WN_UM:
        for ratio in INVERTER_RATIO:
            wp = wn * ratio
            sub = folder / f"inverter_{wn}_{wp}"
            run_deck(sub, "inverter", inverter_deck(corner, wn, wp))
            fields = (sub / "result.txt").read_text().split()
            if len(fields) != 8 or fields[0] != "result":
                raise TableError(f"{sub}: unreadable result line")
            trip, gain, gain_dc, tphl, tplh, trise, cin = (float(x) for x in fields[1:])
            rows.append({
                "wn_um": wn, "wp_um": wp, "trip_v": trip, "gain_2g44": gain,
                "gain_dc": gain_dc, "delay_fo4_ps": (tphl + tplh) / 2 * 1e12,
                "rise_fo4_ps": trise * 1e12, "cin_ff": cin * 1e15,
            })
    return rows


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{row[key]:.5g}" if isinstance(row[key], float) else row[key])
                             for key in columns})


def build_corner(out, name):
    corner = corners()[name]
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    for device in ("nmos", "pmos"):
        write_csv(folder / f"{device}.csv", MOS_COLUMNS, mos_rows(folder / "runs", corner, device))
    write_csv(folder / "inverter.csv", INVERTER_COLUMNS, inverter_rows(folder / "runs", corner))
    return name


# Look-up

def load(out, corner, table):
    path = Path(out) / corner / f"{table}.csv"
    if not path.exists():
        raise TableError(f"{path} is missing: run make tables")
    with open(path) as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def at_gm_id(out, corner, device, length_um, gm_id):
    """Row of a transistor table nearest a gm/ID, on the strong-inversion side."""
    rows = [row for row in load(out, corner, device) if abs(row["l_um"] - length_um) < 1e-9]
    if not rows:
        raise TableError(f"no {device} rows at L = {length_um} um")
    return min(rows, key=lambda row: abs(row["gm_id"] - gm_id))


def summary(out, names):
    lines = ["# sg13_lv tables", ""]
    for name in names:
        lines += [f"## {name}", "", "| device | L um | gm/ID | ID/W uA/um | gm/gds | fT GHz | Vov V |",
                  "|---|---|---|---|---|---|---|"]
        for device in ("nmos", "pmos"):
            for length in LENGTHS_UM:
                for target in (8, 12, 16):
                    row = at_gm_id(out, name, device, length, target)
                    lines.append(f"| {device} | {length} | {row['gm_id']:.1f} | {row['id_ua_um']:.1f} "
                                 f"| {row['gm_gds']:.1f} | {row['ft_ghz']:.1f} | {row['vov']:.3f} |")
        lines += ["", "| Wn um | Wp um | trip V | gain at 2.44 GHz | dc gain | FO4 delay ps | FO4 rise ps | Cin fF |",
                  "|---|---|---|---|---|---|---|---|"]
        for row in load(out, name, "inverter"):
            lines.append(f"| {row['wn_um']:g} | {row['wp_um']:g} | {row['trip_v']:.3f} | {row['gain_2g44']:.2f} "
                         f"| {row['gain_dc']:.1f} | {row['delay_fo4_ps']:.1f} | {row['rise_fo4_ps']:.1f} "
                         f"| {row['cin_ff']:.2f} |")
        lines.append("")
    (Path(out) / "summary.md").write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    out = Path(args.out)
    names = args.corners.split(",")
    unknown = [name for name in names if name not in corners()]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for name in pool.map(lambda name: build_corner(out, name), names):
            print(f"tables {name}: {out / name}")
    summary(out, names)
    print(f"summary: {out / 'summary.md'}")


if __name__ == "__main__":
    sys.exit(main())
