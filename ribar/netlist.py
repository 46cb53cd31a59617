"""Reads SPICE subcircuits and flattens an instance into its kit devices, with ngspice's node names."""

import re

KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+", re.I)
GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    pass


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line[0] == "*":
            continue
        line = re.split(r"\s[;$]", line)[0]
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"a continuation with nothing to continue: {raw}")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def _tokens(line):
    """Words, keeping quoted or braced parameter values whole."""
    words = re.findall(r"""[^\s=]+\s*=\s*(?:'[^']*'|"[^"]*"|\{[^}]*\}|[^\s]+)|'[^']*'|\{[^}]*\}|[^\s]+""", line)
    return [re.sub(r"\s*=\s*", "=", word, count=1) if "=" in word else word for word in words]


def subcircuits(*texts):
    """{name: (ports, [element words])}, names in lower case."""
    found, inside = {}, None
    for text in texts:
        for line in _lines(text):
            words = _tokens(line)
            head = words[0].lower()
            if head == ".subckt":
                if len(words) < 2:
                    raise NetlistError(f"a .subckt without a name: {line}")
                inside = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                found[inside] = (ports, [])
            elif head == ".ends":
                inside = None
            elif inside and not head.startswith("."):
                found[inside][1].append(words)
    return found


def _element(words):
    """(kind, name, nodes, model) of an element line."""
    name = words[0].lower()
    plain = [word.lower() for word in words[1:] if "=" not in word and word.lower() != "params:"]
    kind = name[0]
    if kind == "x":
        if len(plain) < 2:
            raise NetlistError(f"instance {name} has no nodes")
        return kind, name, plain[:-1], plain[-1]
    if kind == "m":
        return kind, name, plain[:4], plain[4] if len(plain) > 4 else ""
    return kind, name, plain[:2], ""


def flatten(circuits, instance, model, nodes):
    """Kit devices under one instance: {ngspice device name: (model, [ngspice node names], W)}.

    Node names follow ngspice: an inner node n of instance xdut.x1 is xdut.x1.n, and a port takes
    its parent's node.
    """
    key = model.lower()
    if key not in circuits:
        raise NetlistError(f"no .subckt {model}")
    ports, elements = circuits[key]
    if len(ports) != len(nodes):
        raise NetlistError(f"{instance} gives {len(nodes)} nodes to {model}, which has {len(ports)} ports")
    mapping = dict(zip(ports, nodes))

    def node(name):
        if name in GROUND:
            return "0"
        return mapping.get(name, f"{instance}.{name}")

    devices = {}
    for words in elements:
        kind, name, inner, sub = _element(words)
        where = [node(one) for one in inner]
        if kind == "x" and KIT_DEVICE.fullmatch(sub):
            devices[f"{instance}.{name}"] = (sub, where, _width(words))
        elif kind == "x":
            devices.update(flatten(circuits, f"{instance}.{name}", sub, where))
        elif kind == "m":
            devices[f"{instance}.{name}"] = (sub, where, _width(words))
    return devices



def _width(words):
    for word in words[1:]:
        key, _, value = word.partition("=")
        if key.lower() == "w":
            try:
                return float(value)
            except ValueError:
                raise NetlistError(f"{words[0]}: W={value} is not a number") from None
    return 0.0
