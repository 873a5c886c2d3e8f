"""SPICE netlist flattening for the thin-oxide devices."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

THIN_OXIDE = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
GROUND = {"0", "gnd", "gnd!"}


class NetlistError(Exception):
    """The netlist is missing, unreadable or holds no device to judge."""


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str


def _is_kit_file(path):
    text = str(path)
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return text.startswith(root) or "/libs.tech/" in text or "sky130_fd_pr" in text


def _lines(path, seen=()):
    """Logical lines of a file and the project files that it includes; kit model files are skipped."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    joined = []
    for raw in path.read_text(errors="replace").split("\n"):
        line = re.sub(r"(\s\$\s|\s;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    control = False
    for line in joined:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            other = Path(name) if Path(name).is_absolute() else path.parent / name
            if not _is_kit_file(other) and other.resolve() not in seen:
                yield from _lines(other, (*seen, path.resolve()))
        else:
            yield line


def _instance(line):
    """(name, nodes, subcircuit) of an X line; parameters are dropped."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    words = [word for word in words if "=" not in word and word.lower() != "params:"]
    if len(words) < 3:
        raise NetlistError(f"garbled instance line: {line!r}")
    return words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()


def devices(path):
    """Every nfet_01v8 and pfet_01v8 under the top level of a netlist, with hierarchical node names."""
    subcircuits, top, current = {}, [], None
    for line in _lines(path):
        words = line.split()
        word = words[0].lower()
        if word == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"garbled .subckt line: {line!r}")
            ports = [port.lower() for port in words[2:] if "=" not in port and port.lower() != "params:"]
            current = subcircuits[words[1].lower()] = (ports, [])
        elif word == ".ends":
            current = None
        elif word.startswith("x"):
            (current[1] if current else top).append(_instance(line))
    found = []
    _walk(top, subcircuits, {}, "", found, 0)
    if not found:
        raise NetlistError(f"{path} holds no nfet_01v8 or pfet_01v8")
    return found


def _walk(instances, subcircuits, mapping, prefix, found, depth):
    if depth > 30:
        raise NetlistError("subcircuits nest more than 30 deep")

    def node(name):
        if name in GROUND:
            return "0"
        return mapping.get(name, prefix + name)

    for name, nodes, subcircuit in instances:
        if subcircuit in THIN_OXIDE:
            if len(nodes) != 4:
                raise NetlistError(f"{prefix}{name} has {len(nodes)} nodes, not 4")
            found.append(Device(prefix + name, THIN_OXIDE[subcircuit], *map(node, nodes)))
        elif subcircuit in subcircuits:
            ports, inner = subcircuits[subcircuit]
            if len(ports) != len(nodes):
                raise NetlistError(f"{prefix}{name} gives {len(nodes)} nodes to {subcircuit}, which has {len(ports)}")
            _walk(inner, subcircuits, dict(zip(ports, map(node, nodes))), f"{prefix}{name}.", found, depth + 1)
