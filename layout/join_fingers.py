"""Join the fingers of each schematic transistor in lo_core's extracted netlist.

Magic extracts every gate finger as a transistor of its own: the drawn core's
676 driver fingers and 160 shorted dummies become 836 instances, where the
schematic holds 328. Each instance costs ngspice about as much as a whole
device, and the kit's models draw their mismatch (dL, dW, delvto, factuo)
once an instance, so the finger-by-finger netlist draws dL and dW about
twice as often as the schematic does. The kit also gives a transistor's
outer fringe capacitance as cfrw/ng, so a finger simulated as a device of
its own carries the fringe of an isolated one-finger device.

This script writes the netlist that signoff/iq_downmixer.toml and
signoff/lo_core.toml sign off (their `extracted` key). It reads Magic's
extraction as `signoff extract` writes it and the schematic of lo_core, and:

- drops each transistor whose four terminals are one net (a shorted dummy,
  which carries no current and joins no two nets);
- groups the other fingers by their nets, model, length and finger width,
  finds the schematic's devices with the same nets and sizes, and when the
  finger counts agree writes one transistor for each schematic device, with
  its finger count and its share of the group's extracted areas and
  perimeters, each taken on its own net (Magic's drain of a finger may be
  the schematic's source), so the kit draws its mismatch once for each
  schematic device, as it does in a schematic run (the layout draws repeated
  units side by side in shared rows of fingers, so no drawn boundary marks
  one unit's fingers);
- keeps every other finger as Magic extracted it, so that a drawing that
  differs from the schematic still reaches the simulation and LVS as drawn.

Every resistor, capacitor and wiring capacitance passes through unchanged.

    python layout/join_fingers.py MAGIC.spice ip/lo_core.sp OUT.spice
"""

import os
import re
import sys
from collections import OrderedDict

TOP = "lo_core"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GEOMETRY = ("as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class JoinError(Exception):
    pass


def number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise JoinError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def spice(value):
    return f"{value:.6g}"


def logical_lines(path):
    """The lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in open(path).read().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise JoinError(f"{path}: a continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(path, found=None):
    """Every .subckt of a file and the files it includes: name -> (ports, body)."""
    found = {} if found is None else found
    current = None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            included = os.path.join(os.path.dirname(path), words[1].strip("'\""))
            read_subcircuits(included, found)
        elif keyword == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def split_instance(line):
    """Name, nets, model and parameters of an X line."""
    words = line.split()
    parameters = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
        else:
            positional.append(word.lower())
    if len(positional) < 2:
        raise JoinError(f"cannot read the instance {line!r}")
    return words[0], positional[:-1], positional[-1], parameters


def mos_key(nets, model, parameters):
    """Nets (drain and source in either order), model, length and finger width."""
    drain, gate, source, bulk = nets
    for name in ("w", "l"):
        if name not in parameters:
            raise JoinError(f"a transistor on {' '.join(nets)} has no {name}")
    fingers = int(round(number(parameters.get("ng", "1"))))
    if "m" in parameters and number(parameters["m"]) != 1:
        raise JoinError(f"a transistor with m = {parameters['m']} on {nets}: only ng is joined")
    width = number(parameters["w"]) / fingers
    length = number(parameters["l"])
    ends = tuple(sorted((drain, source)))
    return (ends, gate, bulk, model, round(length * 1e12), round(width * 1e12)), fingers


def schematic_devices(subcircuits, name=TOP, prefix="", nets=None):
    """Flatten the schematic's transistors with Magic's net names.

    An inner net n of instance xa is xa_n in the extraction; the top cell's
    ports keep their names.
    """
    ports, body = subcircuits[name]
    mapping = dict(zip(ports, nets if nets is not None else ports))
    devices = []

    def net(local):
        if local in mapping:
            return mapping[local]
        return prefix + local

    for line in body:
        if not line[0] in "xX":
            continue
        instance, terminals, model, parameters = split_instance(line)
        terminals = [net(terminal) for terminal in terminals]
        if model in MOS_MODELS:
            devices.append((instance, terminals, model, parameters))
        elif model in subcircuits:
            devices += schematic_devices(subcircuits, model, prefix + instance.lower() + "_",
                                         terminals)
    return devices


def join(extracted_path, schematic_path):
    """The joined netlist's lines and a short account of what was joined."""
    subcircuits = read_subcircuits(schematic_path)
    if TOP not in subcircuits:
        raise JoinError(f"{schematic_path} holds no subcircuit {TOP}")

    planned = OrderedDict()
    for instance, terminals, model, parameters in schematic_devices(subcircuits):
        key, fingers = mos_key(terminals, model, parameters)
        planned.setdefault(key, []).append((instance, terminals, fingers))

    lines = logical_lines(extracted_path)
    header = [line for line in lines if line.lower().startswith(".subckt " + TOP)]
    if len(header) != 1 or not any(line.lower() == ".ends" or line.lower().startswith(".ends ")
                                   for line in lines):
        raise JoinError(f"{extracted_path} holds no single subcircuit {TOP}")

    kept, groups = [], OrderedDict()
    dummies = 0
    inside = False
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt " + TOP):
            inside = True
            continue
        if inside and lower.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        words = lower.split()
        if words[0][0] == "x" and any(model in words for model in MOS_MODELS):
            instance, terminals, model, parameters = split_instance(line)
            if len(terminals) != 4:
                raise JoinError(f"a transistor without four terminals: {line!r}")
            if len(set(terminals)) == 1:
                dummies += 1
                continue
            key, fingers = mos_key(terminals, model, parameters)
            missing = [name for name in GEOMETRY if name not in parameters]
            if missing:
                raise JoinError(f"{instance} has no {', '.join(missing)}")
            geometry = {name: number(parameters[name]) for name in GEOMETRY}
            # areas and perimeters by net: a finger's drain may be the
            # schematic's source
            if terminals[0] == terminals[2]:
                half = ((geometry["ad"] + geometry["as"]) / 2, (geometry["pd"] + geometry["ps"]) / 2)
                sides = {terminals[0]: half}
            else:
                sides = {terminals[0]: (geometry["ad"], geometry["pd"]),
                         terminals[2]: (geometry["as"], geometry["ps"])}
            groups.setdefault(key, []).append((line, fingers, sides))
        else:
            kept.append(line)

    transistors = []
    joined = unmatched = 0
    for key, fingers_found in groups.items():
        total = sum(fingers for _, fingers, _ in fingers_found)
        devices = planned.get(key)
        if devices is None or sum(fingers for _, _, fingers in devices) != total:
            transistors += [line for line, _, _ in fingers_found]
            unmatched += len(fingers_found)
            continue
        (_, gate, bulk, model, length_pm, width_pm) = key
        # the group's area and perimeter on each of its two diffusion nets
        on_net = {}
        for _, _, sides in fingers_found:
            for net, (area, perimeter) in sides.items():
                total_area, total_perimeter = on_net.get(net, (0.0, 0.0))
                on_net[net] = (total_area + area, total_perimeter + perimeter)
        for instance, terminals, fingers in devices:
            share = fingers / total
            drain, _, source, _ = terminals
            sums = {"ad": on_net[drain][0], "pd": on_net[drain][1],
                    "as": on_net[source][0], "ps": on_net[source][1]}
            label = "Xj" + re.sub(r"[^a-z0-9_]", "_", "_".join((terminals[1], instance.lower())))
            transistors.append(
                f"{label}_{len(transistors)} {drain} {gate} {source} {bulk} {model} "
                f"w={spice(width_pm * fingers * 1e-12)} l={spice(length_pm * 1e-12)} ng={fingers} "
                + " ".join(f"{name}={spice(sums[name] * share)}" for name in GEOMETRY)
                + " pre_layout=0")
        joined += len(fingers_found)

    account = (f"{joined} extracted fingers joined into "
               f"{len(transistors) - unmatched} transistors as the schematic draws them, "
               f"{unmatched} kept as extracted, {dummies} shorted dummies dropped")
    out = header + transistors + kept + [".ends " + TOP]
    return out, account


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    extracted_path, schematic_path, out_path = arguments
    try:
        lines, account = join(extracted_path, schematic_path)
    except (OSError, JoinError) as error:
        print(f"join_fingers: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    with open(out_path, "w") as out:
        out.write(f"* {TOP}, generated by layout/join_fingers.py from {extracted_path} "
                  f"(Magic's extraction) and {schematic_path}; not to be edited.\n")
        out.write(f"* {account}\n")
        out.write("\n".join(lines) + "\n")
    print(f"join_fingers: {out_path}: {account}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
