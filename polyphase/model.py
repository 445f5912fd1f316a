"""Image-rejection model of the LO path, from the filter's netlist and the kit's passives."""

import ast
import math
import re
from collections import defaultdict
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np
import scipy.sparse
import scipy.sparse.linalg

from polyphase import kit

INPUTS = ("i_p", "i_n", "cm")
OUTPUTS = ("o0", "o90", "o180", "o270")
GROUND = "0"
SOURCES = {"source_p": 0.5, "source_n": -0.5}


class ModelError(Exception):
    pass


# Netlist

@dataclass(frozen=True)
class Part:
    """One kit device of a filter element: an rsil unit or a cap_cmim."""
    device: str
    w: float
    l: float
    bends: float = 0.0
    bulk: str = GROUND


@dataclass(frozen=True)
class Element:
    """An rsil chain ("resistor") or a cap_cmim behind its series rsil ("capacitor").

    nets runs from one node through the inner nets to the other, with one
    part between each two.
    """
    kind: str
    nets: tuple
    parts: tuple

    @property
    def nodes(self):
        return self.nets[0], self.nets[-1]


@dataclass
class Filter:
    elements: list
    wiring: list
    outputs: tuple


@dataclass
class _Device:
    name: str
    model: str
    nets: tuple
    params: dict


@dataclass
class _Subckt:
    name: str
    ports: tuple
    lines: list = field(default_factory=list)


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = r"(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?"
LITERAL = re.compile(rf"(?<![\w.])({NUMBER})(meg|[tgkmunpfa])?[a-z]*(?![\w.])", re.I)


def spice_number(text):
    """A SPICE number such as 27.8u, 55m or 1.5e-15."""
    match = re.fullmatch(rf"([+-]?{NUMBER})(meg|[tgkmunpfa])?[a-z]*", text.strip(), re.I)
    if not match:
        raise ModelError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def _logical_lines(text):
    """(line number, lower-case text) of each card, continuations joined and comments dropped."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$", line, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise ModelError(f"line {number}: continuation with nothing to continue")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:].strip())
        else:
            cards.append((number, line))
    return cards


def _words(card):
    """Words of a card, with name = value written as one word and quoted or braced values kept whole."""
    card = re.sub(r"\s*=\s*", "=", card)
    words, word, depth, quote = [], "", 0, False
    for character in card:
        if character == "'":
            quote = not quote
        elif not quote and character in "({":
            depth += 1
        elif not quote and character in ")}":
            depth -= 1
        if character.isspace() and depth == 0 and not quote:
            if word:
                words.append(word)
            word = ""
        else:
            word += character
    if quote or depth:
        raise ModelError(f"unbalanced quote or bracket in {card!r}")
    return words + ([word] if word else [])


def _subckts(text):
    subckts, current = {}, None
    for number, card in _logical_lines(text):
        words = card.split()
        if words[0] == ".subckt":
            if current is not None:
                raise ModelError(f"line {number}: .subckt inside subckt {current.name}")
            if len(words) < 2:
                raise ModelError(f"line {number}: .subckt without a name")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = _Subckt(words[1], ports)
        elif words[0] == ".ends":
            if current is None:
                raise ModelError(f"line {number}: .ends outside a subckt")
            subckts[current.name] = current
            current = None
        elif current is not None:
            current.lines.append((number, card))
    if current is not None:
        raise ModelError(f"subckt {current.name} has no .ends")
    return subckts


def _flatten(subckt, subckts, nets, prefix, devices, wires, trail=()):
    """Devices and wiring of one subckt instance, nets named as in a flat extraction."""
    if subckt.name in trail:
        raise ModelError(f"subckt {subckt.name} instantiates itself")

    def net(name):
        if name in ("0", "gnd"):
            return GROUND
        return nets.get(name, prefix + name)

    for number, card in subckt.lines:
        words = _words(card)
        name = words[0]
        if name.startswith("."):
            continue
        if name[0] in "cr":
            if len(words) < 4:
                raise ModelError(f"line {number}: {name} needs two nets and a value")
            value = words[3].split("=")[-1]
            try:
                value = spice_number(value.strip("{}'"))
            except ModelError:
                raise ModelError(f"line {number}: {name} has no numeric value ({words[3]})") from None
            wires.append((name[0], net(words[1]), net(words[2]), value, prefix + name))
            continue

        terminals = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if name[0] != "x" or len(terminals) < 2:
            devices.append(_Device(prefix + name, name[0], tuple(net(word) for word in terminals), params))
            continue
        model, terminals = terminals[-1], terminals[:-1]
        if model in subckts:
            inner = subckts[model]
            if len(terminals) != len(inner.ports):
                raise ModelError(f"line {number}: {name} gives {len(terminals)} nets to {model}, "
                                 f"which has {len(inner.ports)} ports")
            ports = {port: net(word) for port, word in zip(inner.ports, terminals)}
            _flatten(inner, subckts, ports, f"{prefix}{name}_", devices, wires, trail + (subckt.name,))
        else:
            devices.append(_Device(prefix + name, model, tuple(net(word) for word in terminals), params))


def _part(device, bulk):
    def size(key, default=None):
        if key not in device.params:
            if default is None:
                raise ModelError(f"{device.name}: {device.model} without {key}=")
            return default
        return spice_number(device.params[key])

    if size("m", 1.0) != 1.0:
        raise ModelError(f"{device.name}: m= is not modelled")
    return Part(device.model, size("w"), size("l"), size("b", 0.0), bulk)


def read_filter(text):
    """The polyphase filter of subckt lo_core, found by connectivity."""
    if not isinstance(text, str) or not text.strip():
        raise ModelError("empty netlist")
    subckts = _subckts(text)
    if "lo_core" not in subckts:
        raise ModelError("netlist has no subckt lo_core")
    core = subckts["lo_core"]
    missing = [port for port in INPUTS if port not in core.ports]
    if missing:
        raise ModelError(f"subckt lo_core has no port {', '.join(missing)}")

    # Every port but the inputs is an AC ground to the filter.
    devices, wires = [], []
    ports = {port: port if port in INPUTS else GROUND for port in core.ports}
    _flatten(core, subckts, ports, "", devices, wires)

    # filter devices from the inputs to the outputs
    passives = [device for device in devices if device.model in ("rsil", "cap_cmim")]
    for device in passives:
        if len(device.nets) != (3 if device.model == "rsil" else 2):
            raise ModelError(f"{device.name}: {device.model} with {len(device.nets)} nets")
    passives = [device for device in passives if device.nets[0] != device.nets[1]]
    by_net = defaultdict(list)
    for device in passives:
        for net in device.nets[:2]:
            by_net[net].append(device)
    stops = {GROUND, *OUTPUTS}
    reached, names, nets, queue = [], set(), set(INPUTS), list(INPUTS)
    while queue:
        net = queue.pop()
        if net in stops:
            continue
        for device in by_net[net]:
            if device.name not in names:
                names.add(device.name)
                reached.append(device)
                for other in device.nets[:2]:
                    if other not in nets:
                        nets.add(other)
                        queue.append(other)

    outputs = tuple(output for output in OUTPUTS if output in nets)
    if len(outputs) < len(OUTPUTS):
        missing = [output for output in OUTPUTS if output not in outputs]
        raise ModelError(f"the filter does not reach {', '.join(missing)}")

    # nodes and inner nets
    degree = defaultdict(list)
    for device in reached:
        for net in device.nets[:2]:
            degree[net].append(device)
    ends = set(INPUTS) | stops
    for net, touching in degree.items():
        if len(touching) == 1 and net not in ends:
            raise ModelError(f"broken chain: net {net} ends at {touching[0].name}")
    nodes = {net for net, touching in degree.items() if len(touching) != 2 or net in ends}

    def bulk(device):
        return device.nets[2] if device.nets[2] in nets else GROUND

    # walk each element from node to node
    elements, walked = [], set()
    for start in sorted(nodes):
        for first in degree[start]:
            if first.name in walked:
                continue
            path, chain, net, device = [start], [], start, first
            while True:
                walked.add(device.name)
                chain.append(device)
                net = device.nets[1] if device.nets[0] == net else device.nets[0]
                path.append(net)
                if net in nodes:
                    break
                device = next(other for other in degree[net] if other is not device)
            models = [device.model for device in chain]
            if models.count("cap_cmim") == 0:
                kind = "resistor"
            elif models.count("cap_cmim") == 1 and "cap_cmim" in (models[0], models[-1]) and len(models) > 1:
                kind = "capacitor"
            else:
                raise ModelError(f"cannot complete the filter: {' - '.join(models)} from {path[0]} to {path[-1]}")
            parts = tuple(_part(device, bulk(device) if device.model == "rsil" else GROUND) for device in chain)
            elements.append(Element(kind, tuple(path), parts))
    left = [device.name for device in reached if device.name not in walked]
    if left:
        raise ModelError(f"cannot complete the filter: {', '.join(left)} form a loop of inner nets")

    return Filter(elements, _wiring(nets - {GROUND}, devices, wires), outputs)


def _wiring(nets, devices, wires):
    """Capacitors on the filter's nets, with floating metal kept and every other net at AC ground.

    Floating metal (a net that only wiring touches, such as a dummy's plate)
    is solved for; the extraction's 1e15 ohm resistors that give it a DC path
    are left out.
    """
    touched = {net for device in devices for net in device.nets}
    floating = {net for wire in wires for net in wire[1:3]} - touched - {GROUND}
    for kind, first, second, value, name in wires:
        if kind == "r" and (first in nets or second in nets):
            raise ModelError(f"{name}: a resistor on filter net {first if first in nets else second} "
                             "is not modelled")

    neighbours = defaultdict(set)
    for kind, first, second, value, name in wires:
        if kind == "c":
            neighbours[first].add(second)
            neighbours[second].add(first)
    kept, queue = set(), list(nets)
    while queue:
        for other in neighbours[queue.pop()] & floating - kept:
            kept.add(other)
            queue.append(other)

    solved = set(nets) | kept
    wiring = []
    for kind, first, second, value, name in wires:
        if kind != "c" or not (first in solved or second in solved):
            continue
        first = first if first in solved else GROUND
        second = second if second in solved else GROUND
        if first != second:
            wiring.append((first, second, value))
    return wiring


def read_filter_file(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such netlist")
    return read_filter(path.read_text())


# Kit

def _evaluate(expression, names):
    """A kit expression, with SPICE numbers and the names given."""
    text = expression.strip().strip("'{}").lower()
    text = re.sub(r"\(([^()?]+)\?([^():]+):([^()]+)\)", r"((\2) if (\1) else (\3))", text)
    text = LITERAL.sub(lambda match: repr(spice_number(match[0])), text)
    try:
        tree = ast.parse(text, mode="eval").body
    except SyntaxError:
        raise ModelError(f"cannot read kit expression {expression!r}") from None

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise ModelError(f"kit expression {expression!r} names unknown {node.id}")
            return float(names[node.id])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp):
            operations = {ast.Add: np.add, ast.Sub: np.subtract, ast.Mult: np.multiply,
                          ast.Div: np.divide, ast.Pow: np.power}
            if type(node.op) in operations:
                return float(operations[type(node.op)](value(node.left), value(node.right)))
        if isinstance(node, ast.Compare) and len(node.ops) == 1:
            comparisons = {ast.Gt: np.greater, ast.Lt: np.less, ast.GtE: np.greater_equal,
                           ast.LtE: np.less_equal, ast.Eq: np.equal, ast.NotEq: np.not_equal}
            if type(node.ops[0]) in comparisons:
                return float(comparisons[type(node.ops[0])](value(node.left), value(node.comparators[0])))
        if isinstance(node, ast.IfExp):
            return value(node.body) if value(node.test) else value(node.orelse)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in ("sqrt", "exp"):
            return float(getattr(np, node.func.id)(value(node.args[0])))
        raise ModelError(f"cannot evaluate kit expression {expression!r}")

    return value(tree)


def _models_folder():
    try:
        return kit.pdk_root() / "libs.tech" / "ngspice" / "models"
    except RuntimeError as error:
        raise ModelError(str(error)) from None


def _kit_cards(path):
    if not path.is_file():
        raise ModelError(f"{path}: kit file missing")
    return _logical_lines(path.read_text(errors="replace"))


def _library_section(path, section):
    """Parameters of one .lib section of a corner file."""
    cards, inside, found = _kit_cards(path), False, False
    params = {}
    for number, card in cards:
        words = card.split()
        if words[0] == ".lib" and len(words) == 2:
            inside = words[1] == section
            found = found or inside
        elif words[0] == ".endl":
            inside = False
        elif inside and words[0] == ".param":
            for word in _words(card)[1:]:
                name, expression = word.split("=", 1)
                params[name] = _evaluate(expression, params)
    if not found:
        raise ModelError(f"{path.name} has no section .lib {section}")
    return params


def _subckt_cards(path, name):
    """Parameter assignments, instance cards and model cards of one kit subckt."""
    cards = _kit_cards(path)
    start = next((index for index, (number, card) in enumerate(cards)
                  if card.split()[:2] == [".subckt", name]), None)
    if start is None:
        raise ModelError(f"{path.name} has no subckt {name}")
    params, instances, models = {}, {}, {}
    for number, card in cards[start + 1:]:
        words = _words(card)
        if words[0] == ".ends":
            return params, instances, models
        if words[0] == ".param":
            params.update(word.split("=", 1) for word in words[1:])
        elif words[0] == ".model":
            models[words[1]] = dict(word.split("=", 1) for word in _words(" ".join(words[3:]).strip("()")))
        elif not words[0].startswith("."):
            instances[words[0]] = words
    raise ModelError(f"{path.name}: subckt {name} has no .ends")


def _card_values(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def _draw(expression, names):
    """Mean, spread and kind of a kit gauss() or agauss() draw."""
    match = re.fullmatch(r"'?(a?gauss)\(([^,]+),([^,]+),(.+)\)'?", expression.replace(" ", ""))
    if not match:
        raise ModelError(f"kit draw {expression!r} is not a gauss() or agauss()")
    return match[1], _evaluate(match[2], names), _evaluate(match[3], names), _evaluate(match[4], names)


def _sample(draw, normal):
    """ngspice's gauss(nominal, relative, sigma) or agauss(nominal, absolute, sigma) for one normal draw."""
    kind, nominal, spread, sigma = draw
    if sigma == 0:
        return nominal
    return nominal + (nominal * spread if kind == "gauss" else spread) * normal / sigma


@dataclass(frozen=True)
class ResistorUnit:
    """One rsil as the kit's r3_cmc draws it: contact, body, contact, and a capacitance to the
    substrate at each end of the body."""
    body_ohm: float
    contact_ohm: float
    substrate_farad: float


@dataclass(frozen=True)
class Capacitor:
    farad: float
    plate_ohm: float


@dataclass
class Values:
    """Kit values of each part of each filter element, in the filter's order."""
    parts: list


# r3_cmc.va's defaults for what the kit's card leaves out
R3_DEFAULTS = {"rsh": 100.0, "xw": 0.0, "xl": 0.0, "rc": 0.0, "ca": 0.0, "cp": 0.0, "tc1": 0.0, "tc2": 0.0,
               "tc1rc": 0.0, "tc2rc": 0.0, "tnom": 27.0, "smm_rsh": 0.0, "smm_w": 0.0, "smm_l": 0.0}


class PassiveKit:
    """rsil and cap_cmim of the kit at one corner."""

    def __init__(self, models, process, res_section, cap_section, temperature):
        self.temperature = temperature
        if not any(card.split()[:2] == [".lib", f"mos_{process}"]
                   for number, card in _kit_cards(models / "cornerMOSlv.lib")):
            raise ModelError(f"cornerMOSlv.lib has no process corner {process!r}")

        # rsil sheet resistance: .lib res_typ, res_wcs or res_bcs of cornerRES.lib
        self.rsh = _library_section(models / "cornerRES.lib", res_section)["rsh_rsil"]

        # rsil geometry, temperature coefficients and mismatch sigmas (smm_rsh,
        # smm_w, smm_l): subckt rsil of resistors_mod.lib and its r3_cmc card
        params, instances, cards = _subckt_cards(models / "resistors_mod.lib", "rsil")
        self.rsil_params = params
        self.rsil_instance = _card_values(instances["nr1"])
        model = [word for word in instances["nr1"] if "=" not in word][-1]
        self.rsil_card = cards[model]

        # rsil mismatch draws (nsmm_rsh, nsmm_w, nsmm_l): subckt rsil of resistors_mod_mismatch.lib
        params, instances, cards = _subckt_cards(models / "resistors_mod_mismatch.lib", "rsil")
        names = {name: _evaluate(expression, {}) for name, expression in params.items() if name == "mm_ok"}
        mismatch = _card_values(instances["nr1"])
        self.rsil_draws = {name: _draw(mismatch[f"nsmm_{name}"], names) for name in ("rsh", "w", "l")}

        # cap_cmim area capacitance: .lib cap_typ, cap_wcs or cap_bcs of cornerCAP.lib
        self.carea = _library_section(models / "cornerCAP.lib", cap_section)["cap_carea"]

        # cap_cmim plate resistance, sidewall capacitance and temperature
        # coefficients: subckt cap_cmim and .model cmim_core of capacitors_mod.lib
        params, instances, _ = _subckt_cards(models / "capacitors_mod.lib", "cap_cmim")
        self.cap_params = params
        self.plate_ohm = _evaluate(_card_values(instances["r1"])["r"], {})
        self.cap_instance = _card_values(instances["c1"])
        cards = {card.split()[1]: card for number, card in _kit_cards(models / "capacitors_mod.lib")
                 if card.startswith(".model")}
        if "cmim_core" not in cards:
            raise ModelError("capacitors_mod.lib has no model cmim_core")
        words = _words(cards["cmim_core"])
        self.cap_card = dict(word.split("=", 1) for word in _words(" ".join(words[3:]).strip("()")))

        # cap_cmim mismatch draw (cap_carea_mm and its scale): subckt cap_cmim of capacitors_mod_mismatch.lib
        params, instances, _ = _subckt_cards(models / "capacitors_mod_mismatch.lib", "cap_cmim")
        names = {"mm_ok": _evaluate(params["mm_ok"], {})}
        self.cap_draw = _draw(params["cap_carea_mm"], names)
        self.cap_scale = _card_values(instances["c1"])["scale"]
        self._geometry = {}

    def _rsil_geometry(self, w, l, bends):
        """Instance values of one rsil unit, as subckt rsil of resistors_mod.lib computes them."""
        key = (w, l, bends)
        if key not in self._geometry:
            names, given = {}, {"w": w, "l": l, "b": bends}
            for name, expression in self.rsil_params.items():
                names[name] = given[name] if name in given else _evaluate(expression, names)
            instance = {name: _evaluate(expression, names) for name, expression in self.rsil_instance.items()
                        if name in ("l", "w", "a1", "a2", "p1", "p2", "c1", "c2")}
            names["rsh_rsil"] = self.rsh
            if "rsh" not in self.rsil_card:
                raise ModelError("the kit's rsil card has no rsh")
            card = {name: _evaluate(self.rsil_card[name], names) if name in self.rsil_card else default
                    for name, default in R3_DEFAULTS.items()}
            self._geometry[key] = instance, card
        return self._geometry[key]

    def resistor_unit(self, part, normals=None):
        """An rsil unit from the r3_cmc equations (r3_cmc.va, initializeInstance).

        The body's depletion factor (1 - df sqrt(dp)) divides out at zero bias,
        so the small-signal body is rsh leff / weff.
        """
        instance, card = self._rsil_geometry(part.w, part.l, part.bends)
        w_um, l_um = 1e6 * instance["w"], 1e6 * instance["l"]
        weff_um, leff_um = w_um + card["xw"], l_um + card["xl"]
        delta_rsh = 1.0
        if normals is not None:
            # The kit's draws are gauss(1, 1, 1): each unit sits one sigma
            # off on top of its random draw, as a sampled run puts it.
            rsh_draw, w_draw, l_draw = (_sample(self.rsil_draws[name], normal)
                                        for name, normal in zip(("rsh", "w", "l"), normals))
            weff_um += w_draw * card["smm_w"] / math.sqrt(l_um)
            leff_um += l_draw * card["smm_l"] / math.sqrt(w_um)
            delta_rsh = math.exp(0.01 * rsh_draw * card["smm_rsh"] / math.sqrt(l_um * w_um))

        delta_t = self.temperature - card["tnom"]
        body = card["rsh"] * delta_rsh * leff_um / weff_um * (1 + delta_t * (card["tc1"] + delta_t * card["tc2"]))
        contact = card["rc"] / instance["c1"] * (1 + delta_t * (card["tc1rc"] + delta_t * card["tc2rc"]))
        substrate = card["ca"] * 1e12 * instance["a1"] + card["cp"] * 1e6 * instance["p1"]
        return ResistorUnit(body, contact, substrate)

    def capacitor(self, part, normal=None):
        """A cap_cmim: cmim_core's area and sidewall capacitance with its temperature terms."""
        names = {name: _evaluate(expression, {}) for name, expression in self.cap_params.items()
                 if name == "sf"}
        names.update(w=part.w, l=part.l)
        length = _evaluate(self.cap_instance["l"], names)
        width = _evaluate(self.cap_instance["w"], names)
        card = {name: _evaluate(self.cap_card[name], {"cap_carea": self.carea})
                for name in ("cj", "cjsw", "tc1", "tc2", "tnom")}
        farad = card["cj"] * length * width + 2 * card["cjsw"] * (length + width)
        delta_t = self.temperature - card["tnom"]
        farad *= 1 + delta_t * (card["tc1"] + delta_t * card["tc2"])
        if normal is not None:
            names["cap_carea_mm"] = _sample(self.cap_draw, normal)
            farad *= _evaluate(self.cap_scale, names)
        return Capacitor(farad, self.plate_ohm)


@lru_cache(maxsize=16)
def _passive_kit(models, process, res_section, cap_section, temperature):
    return PassiveKit(Path(models), process, res_section, cap_section, temperature)


def _corner(corner):
    """A corner of the locked limits by name, or a dict as they write it."""
    if isinstance(corner, str):
        corners = kit.corners()
        if corner not in corners:
            raise ModelError(f"no corner {corner}; the limits name {', '.join(corners)}")
        corner = corners[corner]
    if not isinstance(corner, dict) or "process" not in corner or "temp" not in corner:
        raise ModelError(f"corner {corner!r} needs a process and a temp")
    return corner


def passive_values(filter, corner, draw=None):
    """Ohm and farad of every part at a corner; with a numpy Generator, one mismatch sample."""
    corner = _corner(corner)
    passives = _passive_kit(str(_models_folder()), str(corner["process"]), f"res_{corner.get('res', 'typ')}",
                            f"cap_{corner.get('cap', 'typ')}", float(corner["temp"]))

    parts = []
    for element in filter.elements:
        values = []
        for part in element.parts:
            if part.device == "rsil":
                normals = None if draw is None else draw.standard_normal(3)
                values.append(passives.resistor_unit(part, normals))
            else:
                values.append(passives.capacitor(part, None if draw is None else draw.standard_normal()))
        parts.append(tuple(values))
    return Values(parts)


# Filter

def g2(omega, r1, c1, r2, c2):
    """Second-order polyphase transfer function G2 (Explicit Analysis of RC Polyphase Filter for
    I, Q Signal Generation and Image Rejection, Section IV, eq. 4)."""
    numerator = (1 + omega * r1 * c1) * (1 + omega * r2 * c2)
    denominator = 1 - omega ** 2 * r1 * c1 * r2 * c2 + 1j * omega * (c1 * r1 + c2 * r2 + 2 * r1 * c2)
    return numerator / denominator


def _solve(branches, shorts, known):
    """Node voltages of a network of admittances, with some nodes held at known voltages."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second in shorts:
        parent[root(first)] = root(second)
    held = {}
    for node, voltage in known.items():
        if held.get(root(node), voltage) != voltage:
            raise ModelError(f"a short joins {node} to another node held at another voltage")
        held[root(node)] = voltage

    nodes = {root(node) for first, second, admittance in branches for node in (first, second)}
    unknown = sorted(nodes - set(held))
    index = {node: position for position, node in enumerate(unknown)}
    rows, columns, entries = [], [], []
    drive = np.zeros(len(unknown), complex)
    for first, second, admittance in branches:
        first, second = root(first), root(second)
        if first == second:
            continue
        for node, other in ((first, second), (second, first)):
            if node in index:
                rows.append(index[node])
                columns.append(index[node])
                entries.append(admittance)
                if other in index:
                    rows.append(index[node])
                    columns.append(index[other])
                    entries.append(-admittance)
                else:
                    drive[index[node]] += admittance * held[other]
    matrix = scipy.sparse.csc_matrix((entries, (rows, columns)), shape=(len(unknown),) * 2)
    with np.errstate(all="ignore"):
        solution = scipy.sparse.linalg.spsolve(matrix, drive)
    solution = np.atleast_1d(solution)
    if not np.all(np.isfinite(solution)):
        raise ModelError("the filter's admittance matrix is singular")
    voltages = {node: solution[index[node]] for node in unknown}
    voltages.update(held)
    return lambda node: voltages[root(node)]


def filter_outputs(filter, values, frequency, source_ohm, load_siemens):
    """Output phasors for 1 V across i_p and i_n, each side behind source_ohm, cm at AC ground."""
    omega = 2 * math.pi * frequency
    branches, shorts = [], []

    def resistance(first, second, ohm):
        if ohm == 0:
            shorts.append((first, second))
        else:
            branches.append((first, second, 1 / ohm))

    def capacitance(first, second, farad):
        if farad:
            branches.append((first, second, 1j * omega * farad))

    if len(values.parts) != len(filter.elements):
        raise ModelError(f"{len(values.parts)} element values for {len(filter.elements)} elements")
    for number, (element, parts) in enumerate(zip(filter.elements, values.parts)):
        for position, (part, value) in enumerate(zip(element.parts, parts)):
            near, far = element.nets[position], element.nets[position + 1]
            inner = f"{number}.{position}"
            if part.device == "rsil":
                resistance(near, inner + ".near", value.contact_ohm)
                capacitance(inner + ".near", part.bulk, value.substrate_farad)
                resistance(inner + ".near", inner + ".far", value.body_ohm)
                capacitance(inner + ".far", part.bulk, value.substrate_farad)
                resistance(inner + ".far", far, value.contact_ohm)
            else:
                resistance(near, inner + ".plate", value.plate_ohm)
                capacitance(inner + ".plate", far, value.farad)

    # wiring, driver loads and the buffer
    for first, second, farad in filter.wiring:
        capacitance(first, second, farad)
    for output in filter.outputs:
        branches.append((output, GROUND, complex(load_siemens)))
    resistance("source_p", "i_p", complex(source_ohm))
    resistance("source_n", "i_n", complex(source_ohm))

    voltage = _solve(branches, shorts, {GROUND: 0.0, "cm": 0.0, **SOURCES})
    return {output: complex(voltage(output)) for output in OUTPUTS}


# Drivers, mixer and image rejection

@dataclass(kw_only=True)
class Measured:
    """Simulated inputs of one corner and sample.

    Phases are phasor angles in degrees, so a delay is negative: driver_skew_deg
    is each driver's gate phase less its filter output's phase, less the mean
    of the four, and driver_ampm_deg_per_db is the gate phase gained per dB of
    input, positive when a larger input switches earlier. buffer_a3 is a3/a1
    of the differential filter input with the phase arg(X3) - 3 arg(X1), which
    a time shift leaves unchanged. driver_harmonic_gain is the drivers' linear
    gain at 3 f_lo over that at f_lo, ahead of the stage that limits.
    """
    f_lo: float
    source_ohm: complex
    load_siemens: complex
    buffer_a3: complex
    switch_ohm: float
    rf_source_ohm: float = 50.0
    driver_skew_deg: tuple = (0.0, 0.0, 0.0, 0.0)
    driver_ampm_deg_per_db: float
    driver_sigma_deg: float = 0.0
    driver_harmonic_gain: complex = 1.0

    def __post_init__(self):
        for name in ("f_lo", "switch_ohm", "rf_source_ohm", "driver_ampm_deg_per_db", "driver_sigma_deg"):
            setattr(self, name, float(getattr(self, name)))
        for name in ("source_ohm", "load_siemens", "buffer_a3", "driver_harmonic_gain"):
            setattr(self, name, complex(getattr(self, name)))
        self.driver_skew_deg = tuple(float(skew) for skew in self.driver_skew_deg)
        numbers = [getattr(self, name) for name in self.__dataclass_fields__ if name != "driver_skew_deg"]
        if len(self.driver_skew_deg) != 4 or not all(np.isfinite(number) for number in
                                                     numbers + list(self.driver_skew_deg)):
            raise ModelError(f"measured inputs are not four skews and finite numbers: {self}")
        if self.f_lo <= 0 or self.switch_ohm <= 0 or self.rf_source_ohm < 0 or self.driver_sigma_deg < 0:
            raise ModelError(f"measured inputs out of range: {self}")


def at_harmonic(admittance, harmonic):
    """An admittance at a harmonic of f_lo, as a conductance with a capacitance beside it."""
    return admittance.real + 1j * harmonic * admittance.imag


def crossing_shift(fundamental, third):
    """Delay, in radians of the fundamental, of the zero crossings that a third harmonic gives.

    Near a crossing cos(x) + r cos(3x + psi) is zero at x = pi/2 + r sin(psi),
    and the rising crossing moves by the same amount.
    """
    ratio = abs(third) / abs(fundamental)
    psi = np.angle(third) - 3 * np.angle(fundamental)
    return ratio * math.sin(psi)


def _wrap(radians):
    return (radians + math.pi) % (2 * math.pi) - math.pi


def quadrature_error(phases):
    """Q pair's lag behind the I pair, less 90 degrees, from the four phases in radians."""
    in_phase = np.angle(np.exp(1j * phases[0]) + np.exp(1j * (phases[2] - math.pi)))
    quadrature = np.angle(np.exp(1j * phases[1]) + np.exp(1j * (phases[3] - math.pi)))
    return _wrap(in_phase - quadrature - math.pi / 2)


def shared_source_factor(switch_ohm, rf_source_ohm):
    """k of a small LO quadrature error p reaching the IF as k p (design review finding 4)."""
    return 1 + 4 / math.pi * rf_source_ohm / (rf_source_ohm + switch_ohm)


def mixer_imbalance(p, switch_ohm, rf_source_ohm):
    """IF gain ratio g and phase error e of the two 50% quads on one RF node, LO error p in radians.

    Each switch node sees the RF EMF behind rf_source_ohm and, through one
    on switch of each quad, the I and Q IF voltages times their square waves
    s_I and s_Q. With the IF capacitors drawing no average current, each IF
    voltage is the switch node voltage correlated with its square wave:

        (1 - beta) v_I - beta c v_Q = alpha <s_I v_rf>
        (1 - beta) v_Q - beta c v_I = alpha <s_Q v_rf>

    with alpha = R_sw / (R_sw + 2 R_s), beta = R_s / (R_sw + 2 R_s) and
    c = <s_I s_Q> = (2/pi) arcsin(sin p), the correlation of two square waves
    p off quadrature. The 8.5 pF coupling capacitors are a short at RF. e
    carries the sign of p, and for small p it is k p with
    k = 1 + (4/pi) R_s / (R_s + R_sw).
    """
    beta = rf_source_ohm / (switch_ohm + 2 * rf_source_ohm)
    c = 2 / math.pi * math.asin(math.sin(p))
    epsilon = beta * c / (1 - beta)

    # IF of a tone e^(j theta): v = (1, epsilon; epsilon, 1) u up to a common
    # factor, with u = (cos theta, sin(theta + p)) from each quad alone
    lo = np.array([[1.0, 0.0], [math.sin(p), math.cos(p)]])
    coupling = np.array([[1.0, epsilon], [epsilon, 1.0]])
    transfer = coupling @ lo
    in_phase = transfer[0, 0] - 1j * transfer[0, 1]
    quadrature = transfer[1, 0] - 1j * transfer[1, 1]
    ratio = quadrature / in_phase
    return abs(ratio), _wrap(np.angle(ratio) + math.pi / 2)


def image_rejection_db(g, e):
    """Image rejection from the Q/I gain ratio g and the phase error e in radians."""
    wanted = 1 + 2 * g * math.cos(e) + g ** 2
    image = 1 - 2 * g * math.cos(e) + g ** 2
    if image <= 0 or wanted <= 0:
        raise ModelError(f"image rejection is unbounded at g = {g}, e = {math.degrees(e)} deg")
    return 10 * math.log10(wanted / image)


def predict(filter, corner, measured, values=None, harmonic=True, driver_phase_deg=(0.0, 0.0, 0.0, 0.0)):
    """Image rejection and gate quadrature error of one corner and sample."""
    if values is None:
        values = passive_values(filter, corner)
    f_lo = measured.f_lo
    fundamental = filter_outputs(filter, values, f_lo, measured.source_ohm, measured.load_siemens)
    fundamental = np.array([fundamental[output] for output in OUTPUTS])
    if np.any(fundamental == 0):
        raise ModelError("a filter output carries nothing at f_lo")

    # third harmonic through the cascade
    # It leaves the filter turning the filter's way at 3 f_lo, so against the
    # third power of each phase it is a negative sequence, and its crossing
    # shifts in the I and Q pairs take opposite signs.
    shift = np.zeros(4)
    if harmonic and measured.buffer_a3:
        source = 1 / at_harmonic(1 / measured.source_ohm, 3) if measured.source_ohm else 0
        third = filter_outputs(filter, values, 3 * f_lo, source, at_harmonic(measured.load_siemens, 3))
        third = measured.buffer_a3 * measured.driver_harmonic_gain * np.array([third[output] for output in OUTPUTS])
        shift = np.array([crossing_shift(one, three) for one, three in zip(fundamental, third)])

    # limiting drivers
    amplitude_db = 20 * np.log10(np.abs(fundamental))
    driver_deg = (np.array(measured.driver_skew_deg)
                  + measured.driver_ampm_deg_per_db * (amplitude_db - amplitude_db.mean())
                  + np.array(driver_phase_deg))
    gates = np.angle(fundamental) - shift + np.radians(driver_deg)
    p = quadrature_error(gates)

    # mixer
    g, e = mixer_imbalance(p, measured.switch_ohm, measured.rf_source_ohm)
    in_phase = fundamental[0] - fundamental[2]
    quadrature = fundamental[1] - fundamental[3]
    return {
        "irr_db": image_rejection_db(g, e),
        "phase_error_deg": math.degrees(p),
        "filter_phase_error_deg": math.degrees(quadrature_error(np.angle(fundamental))),
        "harmonic_phase_error_deg": math.degrees(_wrap(quadrature_error(np.angle(fundamental) - shift)
                                                       - quadrature_error(np.angle(fundamental)))),
        "amplitude_ratio_db": 20 * math.log10(abs(quadrature) / abs(in_phase)),
        "driver_input_gain": float(np.abs(fundamental).mean()),
        "if_phase_error_deg": math.degrees(e),
        "gain_ratio": float(g),
        "k": float(e / p) if p else shared_source_factor(measured.switch_ohm, measured.rf_source_ohm),
    }


def draws(filter, corner, measured, count, seed):
    """Image rejection and quadrature error over count draws of rsil and cap_cmim mismatch and each driver's random phase."""
    if count < 1:
        raise ModelError(f"the model's draws need at least one draw, not {count}")
    generator = np.random.default_rng(seed)
    rejection, phase_error = np.empty(count), np.empty(count)
    for draw in range(count):
        values = passive_values(filter, corner, generator)
        phases = generator.normal(0.0, measured.driver_sigma_deg, 4) if measured.driver_sigma_deg else np.zeros(4)
        prediction = predict(filter, corner, measured, values, driver_phase_deg=phases)
        rejection[draw], phase_error[draw] = prediction["irr_db"], prediction["phase_error_deg"]
    return rejection, phase_error


def irr_draws(filter, corner, measured, count, seed):
    """Image rejection over count draws of rsil and cap_cmim mismatch and each driver's random phase."""
    return draws(filter, corner, measured, count, seed)[0]
