"""Tests of the loop decks' probe arithmetic on a loop of known gain"""

import cmath
import math
import os
import re
import subprocess

import pytest

from sibvref.measure import phase_margin, read_columns, tian_loop_gain

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DECKS = ["benches/loop.sp", "benches/buffer.sp", "benches/review/loop_current.sp"]

# A 1 mS transconductor into 100 kOhm and 1 pF, inverted by a unity-gain stage, drives 10 kOhm
# into a load of 50 kOhm and 10 pF, which is its own input. The probe sits between the 10 kOhm
# and the load, where the two sides' impedances are comparable.
GM, R1, C1, RS, RL, CL = 1e-3, 100e3, 1e-12, 10e3, 50e3, 10e-12


def exact_loop_gain(freq):
    """Return ratio of the transconductor."""
    s = 2j * math.pi * freq
    load = 1 / (1 / RL + s * CL)
    first = 1 / (1 / R1 + s * C1)
    return GM * first * load / (RS + load)


def probe_of(deck):
    """The deck's probe lines and its load and driving nodes."""
    text = open(os.path.join(ROOT, deck)).read()
    voltage = re.search(r"^Vprobe (\S+) (\S+) .*$", text, re.M)
    current = re.search(r"^Iprobe 0 (\S+) .*$", text, re.M)
    assert voltage and current, f"{deck} has no Tian probe"
    load, driving = voltage.group(1), voltage.group(2)
    assert current.group(1) == driving, f"{deck} injects its current away from the driving side"
    return voltage.group(0), current.group(0), load, driving


def arithmetic_of(deck):
    """The deck's control lines from the voltage injection to the written returns."""
    lines = open(os.path.join(ROOT, deck)).read().splitlines()
    start = lines.index("* inject voltage")
    end = next(index for index, line in enumerate(lines) if line.startswith("wrdata loop.txt"))
    return lines[start:end + 1]


def run_known_loop(deck, folder):
    vprobe, iprobe, load, driving = probe_of(deck)
    netlist = [
        "known loop for the probe arithmetic",
        f"Gm 0 first {load} 0 {GM}",
        f"R1 first 0 {R1}",
        f"C1 first 0 {C1}",
        "Einv inverted 0 first 0 -1",
        f"Rs inverted {driving} {RS}",
        f"Rl {load} 0 {RL}",
        f"Cl {load} 0 {CL}",
        vprobe,
        iprobe,
        ".control",
        "op",
        *arithmetic_of(deck),
        ".endc",
        ".end",
    ]
    path = os.path.join(folder, "known.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(netlist) + "\n")
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    freqs, columns = read_columns(os.path.join(folder, "loop.txt"), ["vr_re", "vr_im", "cr_re", "cr_im"])
    gains = [
        tian_loop_gain(complex(vr, vi), complex(cr, ci))
        for vr, vi, cr, ci in zip(columns["vr_re"], columns["vr_im"], columns["cr_re"], columns["cr_im"])
    ]
    return freqs, gains


def test_known_loop_has_a_small_margin():
    freqs = [10 ** (k / 40) for k in range(40, 321)]
    _, margin = phase_margin(freqs, [exact_loop_gain(f) for f in freqs])
    assert margin == pytest.approx(12.6, abs=0.1)


@pytest.mark.parametrize("deck", DECKS)
def test_deck_arithmetic_gives_the_known_loop_gain(deck, tmp_path):
    print(f"running the probe arithmetic of {deck} on the known loop")
    freqs, gains = run_known_loop(deck, str(tmp_path))
    for freq, gain in zip(freqs, gains):
        exact = exact_loop_gain(freq)
        assert abs(gain - exact) <= 1e-6 * abs(exact), f"{deck} at {freq:.4g} Hz: {gain} against {exact}"
    _, margin = phase_margin(freqs, gains)
    assert margin == pytest.approx(12.6, abs=0.1)
