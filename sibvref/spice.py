"""ngspice runs of command benches"""

import os
import re
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))


class RunError(RuntimeError):
    """A simulation that failed or printed no usable figure."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set; run this bench through signoff")
    return value


def parse_echoes(text):
    """The 'key = value' lines that a deck echoed, as floats; a key printed twice is an error."""
    found = {}
    for key, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        if key in found:
            raise RunError(f"{key} printed twice")
        try:
            found[key] = float(value)
        except ValueError as error:
            raise RunError(f"{key} is not a number: {value}") from error
    return found


def run_deck(name, text, folder=None):
    """Write a deck into the run folder, run it in ngspice and return what it echoed."""
    folder = folder or environment("SIGNOFF_DIR")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.M):
        raise RunError(f"ngspice failed in {name}, see {name}.log")
    return parse_echoes(result.stdout)


def mismatch_header(seed, folder=None):
    """A copy of the corner's header with device mismatch on and a fixed seed."""
    folder = folder or environment("SIGNOFF_DIR")
    with open(environment("SIGNOFF_HEADER")) as handle:
        text = handle.read()
    if ".param MC_MM_SWITCH=0" not in text or not re.search(r"^\.option seed=\d+", text, re.M):
        raise RunError("the header has no mismatch switch or seed to set")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    text = re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
    path = os.path.join(folder, f"header_seed{seed}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path
