"""First-cut device sweeps"""

import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

LIBRARY = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
STARTUP = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
CORNERS = [("ss", -40), ("tt", -40), ("ff", -40), ("tt", 27), ("ss", 85), ("ff", 85)]

# name, model, finger width, length, |VGS|, |VDS|, body (source or gate)
POINTS = [
    ("p_w1_l015_on", "pfet", 1, 0.15, 0.55, 0.3, "source"),
    ("p_w1_l015_off", "pfet", 1, 0.15, 0.0, 0.3, "source"),
    ("p_w1_l025_on", "pfet", 1, 0.25, 0.55, 0.3, "source"),
    ("p_w1_l025_off", "pfet", 1, 0.25, 0.0, 0.3, "source"),
    ("p_w4_l025_on", "pfet", 4, 0.25, 0.55, 0.3, "source"),
    ("n_w1_l20_ref", "nfet", 1, 20, 0.6, 0.2, "source"),
    ("n_w2p5_l20_ref", "nfet", 2.5, 20, 0.6, 0.2, "source"),
    ("n_w2_l2_dtmos", "nfet", 2, 2, 0.3, 0.3, "gate"),
]


def device_lines(index, name, model, width, length, gate, drain, body):
    area, perimeter = 0.29 * width, 2 * (width + 0.29)
    sign = -1 if model == "pfet" else 1
    supply = 0.6 if model == "pfet" else 0.0
    nodes = f"d{index} g{index} s{index} {'g' if body == 'gate' else 's'}{index}"
    return "\n".join([
        f"vs{index} s{index} 0 {supply}",
        f"vg{index} g{index} 0 {supply + sign * gate}",
        f"vd{index} d{index} 0 {supply + sign * drain}",
        f"x{index} {nodes} sky130_fd_pr__{model}_01v8 W={width} L={length} nf=1 "
        f"as={area:.4g} ad={area:.4g} ps={perimeter:.4g} pd={perimeter:.4g}",
    ])


BUFFER = [
    "vin in 0 0.3",
    "xp mid in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58",
    "xn mid in 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58",
    "vdd vdd 0 0.6",
]

# Vertical NPN of an n+ region in the vbn p-well over the deep n-well, 1 um2 of emitter
NPN = [
    "vnpn_collector npn_c 0 0.6",
    "vnpn_base npn_b 0 0.3",
    "xnpn npn_c npn_b 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00",
]


def run(corner, temperature):
    lines = [f"* first-cut sweep {corner} {temperature}", f".lib {LIBRARY} {corner}", f".temp {temperature}"]
    prints = []
    for index, (name, model, width, length, gate, drain, body) in enumerate(POINTS):
        lines.append(device_lines(index, name, model, width, length, gate, drain, body))
        prints += [f"let {name}=abs(i(vs{index}))/{width}", f"print {name}"]
        if body == "gate":
            prints += [f"let {name}_body=abs(i(vg{index}))/abs(i(vs{index}))", f"print {name}_body"]
    lines += BUFFER + NPN
    prints += ["let npn_collector=abs(i(vnpn_collector))", "print npn_collector",
               "let npn_gain=abs(i(vnpn_collector))/abs(i(vnpn_base))", "print npn_gain",
               "dc vin 0 0.6 0.001", "meas dc buffer_switch find v(in) when v(mid)=0.3"]
    lines += [".control", "op", *prints, ".endc", ".end"]
    with tempfile.TemporaryDirectory(prefix="furlong_sweep_") as folder:
        Path(folder, ".spiceinit").write_text(STARTUP)
        Path(folder, "sweep.sp").write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, SPICE_USERINIT_DIR=folder))
    values = dict((key, float(value)) for key, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", done.stdout))
    missing = [name for name in [point[0] for point in POINTS] + ["npn_collector", "npn_gain", "buffer_switch"] if name not in values]
    if done.returncode or missing:
        sys.exit(f"sweep at {corner} {temperature} C failed: {missing or done.stderr[-300:]}")
    print(f"swept {corner} {temperature} C", file=sys.stderr)
    return values


def main():
    with ThreadPoolExecutor(3) as pool:
        results = list(pool.map(lambda point: run(*point), CORNERS))
    names = list(results[0])
    print("| point | " + " | ".join(f"{corner} {temperature} C" for corner, temperature in CORNERS) + " |")
    print("|---" * (len(CORNERS) + 1) + "|")
    for name in names:
        print(f"| {name} | " + " | ".join(f"{values[name]:.3g}" for values in results) + " |")


if __name__ == "__main__":
    main()
