"""SPICE netlist flattening"""

import re
from dataclasses import dataclass
from pathlib import Path

GROUND = "0"
GROUND_NAMES = {"0", "gnd"}

# kit subcircuits and their terminals
HBT = {"npn13g2": ("c", "b", "e", "bn")}
LV_MOS = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b")}

# kit subcircuits that hold neither, which the deck calls without defining
KIT_OTHERS = {
    "rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim", "sg13_hv_nmos", "sg13_hv_pmos",
    "sg13_hv_svaricap", "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
    "bondpad", "ntap1", "ptap1",
}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    cell: str
    nets: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list


def vector_name(net):
    """Name of a net's voltage in an ngspice raw file, None for ground."""
    return None if net == GROUND else f"v({net})"


def read_lines(path, seen=(), title=False):
    """Return the logical lines of a file with its includes spliced in.

    Set `title` for a whole deck, whose first line is its title.
    """
    path = Path(path).resolve()
    if path in seen:
        raise NetlistError(f"{path} includes itself")
    if not path.is_file():
        raise NetlistError(f"netlist {path} not found")
    physical = path.read_text().splitlines()[1 if title else 0:]

    # join continuation lines
    joined = []
    for number, line in enumerate(physical, 2 if title else 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            joined[-1] = (joined[-1][0] + " " + _strip_comment(stripped[1:]), joined[-1][1])
        elif stripped and not stripped.startswith("*"):
            joined.append((_strip_comment(stripped), f"{path}:{number}"))

    # splice includes
    lines = []
    for text, where in joined:
        words = text.split(None, 1)
        if words and words[0].lower() in (".include", ".inc"):
            if len(words) < 2:
                raise NetlistError(f"{where}: .include names no file")
            target = Path(words[1].strip().strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            lines.extend(read_lines(target, (*seen, path)))
        elif text:
            lines.append((text, where))
    return lines


def _strip_comment(text):
    for marker in (";", " $", "\t$"):
        if marker in text:
            text = text.split(marker, 1)[0]
    return text.strip()


def _tokens(text):
    # keep braces and quotes whole, and close up spaces around '='
    text = re.sub(r"\s*=\s*", "=", text)
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|[^\s{'])+", text)


def _connections(tokens):
    """Split an instance line into its nets and its subcircuit name."""
    names = []
    for token in tokens[1:]:
        if token.lower() == "params:":
            break
        if "=" not in token:
            names.append(token.lower())
    if len(names) < 2:
        raise NetlistError(f"instance {tokens[0]} names no nets or no subcircuit")
    return names[:-1], names[-1]


def parse(lines):
    """Return the subcircuits, the top-level instances and the global nets."""
    subcircuits = {}
    top = []
    global_nets = set(GROUND_NAMES)
    current = None
    in_control = False
    for text, where in lines:
        tokens = _tokens(text)
        keyword = tokens[0].lower()
        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
        elif keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: nested .subckt definitions are not supported")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt has no name")
            ports = []
            for token in tokens[2:]:
                if token.lower() == "params:" or "=" in token:
                    break
                ports.append(token.lower())
            current = Subcircuit(tokens[1].lower(), ports, [])
            if current.name in subcircuits:
                raise NetlistError(f"{where}: subcircuit {current.name} is defined twice")
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            subcircuits[current.name] = current
            current = None
        elif keyword == ".global":
            global_nets.update(token.lower() for token in tokens[1:])
        elif keyword == ".end":
            break
        elif keyword[0] == "x":
            nets, cell = _connections(tokens)
            (top if current is None else current.instances).append((keyword, nets, cell, where))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return subcircuits, top, global_nets


def flatten(path, leaves=None, others=KIT_OTHERS, title=False):
    """List every leaf device under the deck's top level with hierarchical nets.

    `leaves` maps a subcircuit name to its terminal names, and instances of
    `others` are passed over. Any other undefined subcircuit raises, so that no
    device goes unlisted. Net names follow ngspice: an instance path joined by
    dots, then the local net name. Set `title` when the file is a whole deck.
    """
    leaves = {**HBT, **LV_MOS} if leaves is None else {k.lower(): v for k, v in leaves.items()}
    others = {name.lower() for name in others}
    subcircuits, top, global_nets = parse(read_lines(path, title=title))
    devices = []

    def descend(instances, prefix, mapping):
        for instance, nets, cell, where in instances:
            name = f"{prefix}{instance}"
            actual = [_resolve(net, prefix, mapping, global_nets) for net in nets]
            if cell in leaves:
                terminals = leaves[cell]
                if len(actual) != len(terminals):
                    raise NetlistError(f"{where}: {name} has {len(actual)} nets, {cell} needs {len(terminals)}")
                devices.append(Device(name, cell, dict(zip(terminals, actual))))
            elif cell in subcircuits:
                child = subcircuits[cell]
                if len(actual) != len(child.ports):
                    raise NetlistError(f"{where}: {name} has {len(actual)} nets, {cell} has {len(child.ports)} ports")
                descend(child.instances, name + ".", dict(zip(child.ports, actual)))
            elif cell not in others:
                raise NetlistError(f"{where}: {name} calls unknown subcircuit {cell}")

    descend(top, "", {})
    return devices


def _resolve(net, prefix, mapping, global_nets):
    if net in GROUND_NAMES:
        return GROUND
    if net in mapping:
        return mapping[net]
    if net in global_nets:
        return net
    return prefix + net


def saved_vectors(devices):
    """Node voltages that the devices need, ground left out, as ngspice names them."""
    nets = {net for device in devices for net in device.nets.values()}
    return sorted(vector_name(net) for net in nets if net != GROUND)


def of_cells(devices, cells):
    return [device for device in devices if device.cell in cells]
