# Device sizes from the block netlists

import os
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: dict = field(default_factory=dict)


def _lines(path):
    # Join continuation lines and drop comments
    joined = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";")[0].rstrip()
            if not line or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:].strip()
            else:
                joined.append(line.strip())
    return joined


def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    lowered = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if lowered.endswith(suffix):
            return float(lowered[: -len(suffix)]) * scale[suffix]
    return float(lowered)


def read(cell, folder=None):
    """Reads ip/CELL.spice and returns its subcircuit with every instance's nodes and sizes."""
    path = os.path.join(folder or os.path.join(ROOT, "ip"), f"{cell}.spice")
    found = None
    for line in _lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == cell:
            found = Subcircuit(cell, words[2:])
        elif head == ".ends":
            if found is not None:
                return found
        elif found is not None and head.startswith("x"):
            params = {}
            positional = []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = _number(value)
                else:
                    positional.append(word)
            instance = Instance(words[0], positional[:-1], positional[-1], params)
            found.instances[instance.name.upper()] = instance
    raise ValueError(f"no subcircuit {cell} in {path}")
