#!/usr/bin/env python3
"""Write the saturation-margin testbench"""

import argparse

DEVICES = [
    ("xmirror.xm1", "pfet_01v8_lvt"), ("xmirror.xm2", "pfet_01v8_lvt"), ("xmirror.xm3", "pfet_01v8_lvt"),
    ("xmirror.xm4", "pfet_01v8_lvt"), ("xmirror.xmc1", "pfet_01v8_lvt"), ("xmirror.xmc2", "pfet_01v8_lvt"),
    ("xmirror.xmc3", "pfet_01v8_lvt"), ("xmirror.xmc4", "pfet_01v8_lvt"), ("xmirror.xm5", "pfet_01v8_lvt"),
    ("xmirror.xmt", "pfet_01v8_lvt"), ("xmirror.xmcb", "pfet_01v8_lvt"), ("xmirror.xmn1", "nfet_01v8"),
    ("xmirror.xmn2", "nfet_01v8"), ("xmirror.xmn3", "nfet_01v8"), ("xea.xmt1", "pfet_01v8_lvt"),
    ("xea.xmt2", "pfet_01v8_lvt"), ("xea.xma", "pfet_01v8_lvt"), ("xea.xmb", "pfet_01v8_lvt"),
    ("xea.xmfa1", "nfet_01v8"), ("xea.xmfa2", "nfet_01v8"), ("xea.xmfa3", "nfet_01v8"),
    ("xea.xmfa4", "nfet_01v8"), ("xea.xmfb1", "nfet_01v8"), ("xea.xmfb2", "nfet_01v8"),
    ("xea.xmfb3", "nfet_01v8"), ("xea.xmfb4", "nfet_01v8"), ("xea.xmca", "nfet_01v8"),
    ("xea.xmcb", "nfet_01v8"), ("xea.xmla", "pfet_01v8_lvt"), ("xea.xmlb", "pfet_01v8_lvt"),
    ("xea.xmp2", "pfet_01v8_lvt"), ("xea.xmn21", "nfet_01v8"), ("xea.xmbs", "pfet_01v8_lvt"),
    ("xea.xmbc", "pfet_01v8_lvt"),
]

HEAD = """sibvref saturation margins of the analog devices
* Written by benches/review/make_margins.py; edit the script, not this file.
.include $ROOT/ip/sibvref.spice
.include $ROOT/ip/sibvref_core.spice
.param trim_code=7 tp_on=0 tp_channel=0
Vdd vdd 0 {vdd}
.include $ROOT/benches/macro.inc
.include $ROOT/benches/port_static.inc
.include $ROOT/benches/released.inc

Xdut vdd 0 vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out sibvref

.control
op

* check that the loop regulates
let loop_error_mv = (v(xdut.xopen.vs) - v(xdut.xopen.va)) * 1000
let diode_v = v(xdut.xopen.va)
if abs(loop_error_mv) > 5 | diode_v < 0.3
  echo "loop_check: vs - va is $&loop_error_mv mV and va $&diode_v V, so the loop does not regulate"
  quit 3
end

* print |Vds| - Vdsat of each device, in mV
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="benches/review/margins.sp")
    args = parser.parse_args()
    lines = [HEAD]
    for path, model in DEVICES:
        name = path.replace("xmirror.x", "mirror_").replace("xea.x", "ea_")
        device = f"@m.xdut.xopen.xcore.{path}.msky130_fd_pr__{model}"
        lines.append(f"let {name} = (abs({device}[vds]) - abs({device}[vdsat])) * 1000\n")
        lines.append(f'echo "margin_{name}_mv = $&{name}"\n')
    lines.append(".endc\n.end\n")
    with open(args.out, "w") as handle:
        handle.write("".join(lines))
    print(f"make_margins: wrote {args.out}")


if __name__ == "__main__":
    main()
