"""Integrated noise of each device, from an ngspice noise2 plot"""

import math
import re

from sibvref.measure import MeasureError

ENTRY = re.compile(
    r"^onoise_total(?:\.m\.(?P<mos>.+?)\.msky130_fd_pr__\w+"
    r"|_q\.(?P<bjt>.+?)\.qsky130_fd_pr__[a-z0-9_]+?(?P<bjt_part>_1overf|_ib|_ic|_rb|_rc|_re)?"
    r"|_r\.(?P<res>.+?)\.(?P<res_part>rbody|rhead)(?P<res_sub>_1overf|_thermal)?)"
    r" = (?P<value>[-+0-9.eE]+)$"
)
BLOCKS = ["ea", "mirror", "diodes", "resistors", "startup", "trim", "tpmux", "tpbuf"]


def short_name(path):
    """xdut.xopen.xcore.xea.xml1 becomes [ea, ml1]."""
    parts = [part[1:] if part.startswith("x") else part for part in path.split(".")]
    while parts and parts[0] in ("dut", "open", "core"):
        parts.pop(0)
    return parts


def device_powers(lines):
    """Total output noise (V rms) and each device's integrated noise power (V^2)."""
    devices = {}
    total = None
    for line in lines:
        line = line.strip()
        if line.startswith("onoise_total = "):
            total = float(line.split("=")[1])
            continue
        match = ENTRY.match(line)
        if not match:
            continue
        name = None
        if match["mos"]:
            name = match["mos"]
        elif match["bjt"] and not match["bjt_part"]:
            name = match["bjt"]
        elif match["res"] and not match["res_sub"]:
            name = match["res"]
        if name is not None:
            devices[name] = devices.get(name, 0.0) + float(match["value"]) ** 2
    if total is None:
        raise MeasureError("no onoise_total in the noise listing")
    if not devices:
        raise MeasureError("no device shares in the noise listing")
    return total, devices


def block_of(path):
    """The block a device belongs to. An extracted core is flat, so its devices count as core."""
    parts = short_name(path)
    if parts and parts[0] in BLOCKS:
        return parts[0]
    if ".xcore." in f".{path}.":
        return "core"
    return "other"


def block_shares(devices):
    """Each block's integrated noise, V rms."""
    blocks = {block: 0.0 for block in BLOCKS + ["core", "other"]}
    for device, power in devices.items():
        blocks[block_of(device)] += power
    return {block: math.sqrt(power) for block, power in blocks.items()}
