# ---------------------------------------------------------------------------
# netlist.py   Kit MOS devices of an ngspice deck, flattened
# ---------------------------------------------------------------------------

import re
from pathlib import Path
from typing import NamedTuple

from veslo import GROUND, MeasurementError

KIT_MOS = {
    "sg13_lv_nmos": "lv",
    "sg13_lv_pmos": "lv",
    "sg13_hv_nmos": "hv",
    "sg13_hv_pmos": "hv",
}
KIT_OTHER = {"cap_cmim", "rppd", "rsil", "rhigh", "isolbox"}
TERMINALS = "dgsb"


class Mos(NamedTuple):
    name: str
    model: str
    nodes: dict

    @property
    def kind(self):
        return KIT_MOS[self.model]


class Instance(NamedTuple):
    name: str
    nodes: list
    subcircuit: str


class Subcircuit(NamedTuple):
    ports: list
    instances: list


# ---------------------------------------------------------------------------
# Flattening
# ---------------------------------------------------------------------------

class Netlist:
    """Subcircuit calls of a deck, named as ngspice names them in a raw file."""

    def __init__(self, deck):
        self.deck = Path(deck)
        self.subcircuits = {}
        self.top = []
        self.global_nodes = set()
        self._parse(_logical_lines(self.deck, has_title=True, including=()))

    def mos_devices(self):
        devices = []
        self._expand(self.top, "", {}, (), devices)
        return devices

    def _parse(self, lines):
        current = None
        for path, line in lines:
            words = re.sub(r"\s*=\s*", "=", line).lower().split()
            keyword = words[0]

            if keyword == ".subckt":
                if len(words) < 2 or words[1] in self.subcircuits:
                    raise MeasurementError(f"{path}: bad or repeated subcircuit line: {line}")
                if current is not None:
                    raise MeasurementError(f"{path}: .subckt {words[1]} is nested in {current}")
                current = words[1]
                self.subcircuits[current] = Subcircuit(_before_parameters(words[2:]), [])
            elif keyword == ".ends":
                if current is None:
                    raise MeasurementError(f"{path}: .ends outside a subcircuit")
                current = None
            elif keyword == ".global":
                self.global_nodes.update(words[1:])
            elif keyword.startswith("x"):
                fields = _before_parameters(words[1:])
                if not fields:
                    raise MeasurementError(f"{path}: {words[0]} names no subcircuit")
                instance = Instance(keyword, fields[:-1], fields[-1])
                target = self.top if current is None else self.subcircuits[current].instances
                target.append(instance)
            elif keyword.startswith("m"):
                raise MeasurementError(f"{path}: {words[0]} is a bare MOS line, "
                                       f"not a call of a kit device")

        if current is not None:
            raise MeasurementError(f"{self.deck}: .subckt {current} has no .ends")

    def _expand(self, instances, prefix, port_map, stack, devices):
        for instance in instances:
            name = prefix + instance.name
            nodes = [self._node(node, prefix, port_map) for node in instance.nodes]

            if instance.subcircuit in KIT_MOS:
                if len(nodes) != 4:
                    raise MeasurementError(f"{name}: a kit MOS device needs 4 nodes, "
                                           f"has {len(nodes)}")
                devices.append(Mos(name, instance.subcircuit, dict(zip(TERMINALS, nodes))))
            elif instance.subcircuit in KIT_OTHER:
                continue
            elif instance.subcircuit in self.subcircuits:
                definition = self.subcircuits[instance.subcircuit]
                if instance.subcircuit in stack:
                    raise MeasurementError(f"{name}: {instance.subcircuit} contains itself")
                if len(nodes) != len(definition.ports):
                    raise MeasurementError(f"{name}: {len(nodes)} nodes for the "
                                           f"{len(definition.ports)} ports of "
                                           f"{instance.subcircuit}")
                self._expand(definition.instances, name + ".", dict(zip(definition.ports, nodes)),
                             stack + (instance.subcircuit,), devices)
            else:
                raise MeasurementError(f"{name} calls {instance.subcircuit}, "
                                       f"which is neither defined nor a kit device")

    def _node(self, node, prefix, port_map):
        if node in GROUND:
            return "0"
        if node in self.global_nodes:
            return node
        if node in port_map:
            return port_map[node]
        return prefix + node


def mos_devices(deck):
    """Every kit MOS device of a deck, with its instance path and nodes."""
    return Netlist(deck).mos_devices()


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def _logical_lines(path, has_title, including):
    """Lines of a file and its includes, joined and without comments or control."""
    if path.resolve() in including:
        raise MeasurementError(f"{path} includes itself")
    try:
        physical = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path} is not a text file") from None
    if has_title:
        physical = physical[1:]

    joined = []
    for text in physical:
        line = _strip_comment(text)
        if not line:
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasurementError(f"{path}: continuation line with nothing before it")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    lines = []
    in_control = False
    for line in joined:
        keyword = line.split()[0].lower()
        if in_control:
            in_control = keyword != ".endc"
        elif keyword == ".control":
            in_control = True
        elif keyword in (".lib", ".endl"):
            continue
        elif keyword in (".include", ".inc"):
            parts = line.split(None, 1)
            target = parts[1].strip().strip("\"'") if len(parts) > 1 else ""
            if not target:
                raise MeasurementError(f"{path}: .include names no file")
            if "libs.tech" in target:
                continue
            lines += _logical_lines(path.parent / target, False, including + (path.resolve(),))
        else:
            lines.append((path, line))
    return lines


def _strip_comment(text):
    if text.lstrip().startswith("*"):
        return ""
    text = text.split(";", 1)[0]
    text = re.split(r"\$(?:\s|$)", text, maxsplit=1)[0]
    return text.strip()


def _before_parameters(words):
    """Words up to the first name=value word or params: keyword."""
    for i, word in enumerate(words):
        if "=" in word or word == "params:":
            return words[:i]
    return words
