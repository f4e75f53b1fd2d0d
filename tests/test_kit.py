"""Checks of the kit models that the noise row relies on"""

import math
import os
import re
import subprocess

import pytest

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
BOLTZMANN = 1.380649e-23

DECK = f"""* one res_high_po unit
.lib {KIT} tt
.temp 27
Idrive 0 top dc 1u ac 1
XR top 0 0 sky130_fd_pr__res_high_po w=0.69 l=20
.control
set num_threads=1
op
let r = v(top) / 1u
echo "resistance = $&r"
noise v(top) Idrive lin 101 1 100001
setplot noise2
echo "noise_total = $&onoise_total"
.endc
.end
"""


def test_poly_resistor_makes_thermal_noise(tmp_path):
    deck = tmp_path / "resistor.sp"
    deck.write_text(DECK)
    print("test_kit: running ngspice on one res_high_po unit")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = dict(re.findall(r"^(resistance|noise_total) = ([-+0-9.eE]+)", result.stdout, re.M))
    assert set(values) == {"resistance", "noise_total"}, result.stdout[-2000:]
    resistance = float(values["resistance"])
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * resistance * 100000)
    assert 9e3 < resistance < 11e3
    assert float(values["noise_total"]) == pytest.approx(expected, rel=0.05)
