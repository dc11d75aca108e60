"""Stacked leg tests"""

import json
import re
import tomllib
from pathlib import Path

import numpy
import pytest

from furlong import leg, model, spice, sweep
from furlong.device import thermal_voltage
from furlong.model import ModelError
from furlong.sizing import Device
from furlong.spice import Size

ROOT = Path(__file__).resolve().parents[1]
FIT = ROOT / "design/fit/sky130.json"
SIGNOFF = ROOT / "signoff/vco.toml"
SIZES = ((0.42, 5.0), (1.0, 20.0))
DEPTHS = (16, 48, 192, 512)
CORNERS = (("tt", 27.0), ("ss", -40.0), ("ss", 85.0), ("ff", 85.0))

# vbp at VCTRL = 0.6 V by furlong predict of the committed sizing, with the gate of M10 on VDD
GATE = 0.6
TOP = 0.241
TOP_PCT = 3.0

# Cases that miss their limit, each with its figure; they stay in and are reported without failing CI
MISSES = {}


@pytest.fixture(scope="module")
def library():
    return model.Library(FIT)


def signoff_gmin():
    """The gmin that the sign-off gives ngspice in its [spice] options."""
    options = tomllib.loads(SIGNOFF.read_text()).get("spice", {}).get("options", "")
    found = re.search(r"\bgmin\s*=\s*([-+0-9.eE]+)", options)
    assert found, f"{SIGNOFF} sets no gmin in its [spice] options, so ngspice runs at its default of 1e-12 S"
    return float(found[1])


def test_signoff_simulates_at_the_fit_gmin(library):
    # Design review DR-14
    print(f"sign-off gmin {signoff_gmin():g} S, fit gmin {library.gmin:g} S")
    assert signoff_gmin() == library.gmin


def element(w, l, depth, nf=1):
    return Device("M10", "nfet_01v8", w * nf, l, nf, "conventional", depth, "bias")


def model_leg(library, w, l, depth, corner, temperature, gate=GATE, top=TOP):
    point = library.point("nfet_01v8", w, l, "conventional", corner, temperature)
    terms = model._leg_terms(point, element(w, l, depth))
    top_current, bottom_current = leg.solve(terms, gate, top, thermal_voltage(temperature))
    return float(top_current[0]), float(bottom_current[0])


# The model against ngspice operating points of the stacks

def stack_lines(w, l, depth, name):
    size = Size("nfet_01v8", w, l)
    nodes = [f"{name}_{index}" for index in range(depth + 1)]
    lines = [f"vh{name} top {nodes[0]} 0"]
    lines += [size.instance(f"{name}_{index + 1}", nodes[index], "g", nodes[index + 1], "0") for index in range(depth)]
    return lines + [f"vl{name} {nodes[-1]} 0 0"]


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    """Top and bottom current of every tested stack, by size, depth, corner and temperature."""
    library_path = Path(sweep.read_grid(ROOT / "design/fit.toml").library)
    gmin = signoff_gmin()
    measured = {}
    for corner, temperature in CORNERS:
        lines = [f"* stacks at {corner}, {temperature:g} C", f".lib kit/sky130.lib.spice {corner}", f".option gmin={gmin:g}",
                 f".temp {temperature:g}", f"vg g 0 {GATE:g}", f"vtop top 0 {TOP:g}"]
        names = []
        for w, l in SIZES:
            for depth in DEPTHS:
                name = f"s{len(names)}"
                names.append((name, (w, l, depth)))
                lines += stack_lines(w, l, depth, name)
        lines += [".control", "op"] + [f"print i(vh{name}) i(vl{name})" for name, _ in names] + [".endc", ".end"]
        folder = tmp_path_factory.mktemp(f"stacks_{corner}_{temperature:g}")
        text = spice.run_ngspice(folder, "\n".join(lines) + "\n", library_path)
        assert not spice.errors(text), spice.errors(text)[:2]
        values = dict(re.findall(r"^i\((v[hl]s\d+)\)\s*=\s*(\S+)", text, re.M))
        for name, key in names:
            measured[key + (corner, temperature)] = (float(values[f"vh{name}"]), float(values[f"vl{name}"]))
        print(f"ran {len(names)} stacks at {corner}, {temperature:g} C")
    return measured


CASES = [(size, depth, corner) for size in SIZES for depth in DEPTHS for corner in CORNERS]


@pytest.mark.parametrize("size, depth, corner", [
    pytest.param(*case, marks=pytest.mark.xfail(reason=MISSES[case], strict=False)) if case in MISSES else case
    for case in CASES])
def test_leg_against_an_ngspice_operating_point(library, operating_points, size, depth, corner):
    # Design review DR-13 and DR-14
    (w, l), (process, temperature) = size, corner
    simulated_top, simulated_bottom = operating_points[(w, l, depth, process, temperature)]
    top, bottom = model_leg(library, w, l, depth, process, temperature)
    error = (top / simulated_top - 1) * 100
    simulated_share = (simulated_top - simulated_bottom) / simulated_top
    share = (top - bottom) / top
    print(f"{depth} x {w:g}/{l:g} um at {process}, {temperature:g} C: top {top:.4g} A against {simulated_top:.4g} A "
          f"({error:+.2f} %), leaked {share * 100:.3f} % against {simulated_share * 100:.3f} %")
    assert abs(error) <= TOP_PCT
    assert abs(share - simulated_share) <= max(0.1 * simulated_share, 0.005)


def test_channel_charge_bounds_an_ngspice_operating_point(library, tmp_path):
    # The summed channel charge of the committed M10, 48 elements of 0.42/5 um at tt and 27 C, lies under the
    # model's bound, which takes every element at the bottom one's charge, and within a factor of 2 of it
    depth, w, l = 48, 0.42, 5.0
    lines = [".lib kit/sky130.lib.spice tt", f".option gmin={signoff_gmin():g}", ".temp 27", f"vg g 0 {GATE:g}",
             f"vtop top 0 {TOP:g}", *stack_lines(w, l, depth, "s")]
    charges = [f"@m.xs_{index}.msky130_fd_pr__nfet_01v8[{terminal}]" for index in range(1, depth + 1)
               for terminal in ("qd", "qs")]
    lines += [".control", "op"] + [f"print {name}" for name in charges] + [".endc", ".end"]
    text = spice.run_ngspice(tmp_path / "charge", "* charge\n" + "\n".join(lines) + "\n",
                             sweep.read_grid(ROOT / "design/fit.toml").library)
    values = [float(value) for value in re.findall(r"^@m\.xs_\d+\.\S+\[q[ds]\]\s*=\s*(\S+)", text, re.M)]
    assert len(values) == 2 * depth
    simulated = -sum(values)
    bank = model.Bank([library.point("nfet_01v8", w, l, "conventional", "tt", 27.0)], [element(w, l, depth)])
    bound = bank.leg_charge(GATE)[0]
    print(f"channel charge of {depth} x {w:g}/{l:g} um: bound {bound * 1e15:.4g} fC, ngspice {simulated * 1e15:.4g} fC")
    assert simulated <= bound <= 2 * simulated


# The solver

def test_each_element_carries_its_node_current(library):
    # Climb a stack of 6 at ss and 85 C from the solved bottom current and check every element and node by hand.
    # Three settling passes of the drain voltage leave about 2e-4 on the top element, whose V_DS is the largest.
    vt = thermal_voltage(85.0)
    point = library.point("nfet_01v8", 1.0, 20.0, "conventional", "ss", 85.0)
    terms = model._leg_terms(point, element(1.0, 20.0, 6))
    top, bottom = leg.solve(terms, GATE, TOP, vt)
    source, current = numpy.zeros(1), bottom
    for index in range(6):
        drain = leg.drain_voltage(terms, GATE, source, current, vt)
        carried = leg.element_current(terms, GATE, source, drain, vt)
        print(f"element {index + 1}: {source[0]:.5f} to {drain[0]:.5f} V, {current[0]:.6g} A, carried {carried[0]:.6g} A")
        assert carried[0] == pytest.approx(current[0], rel=1e-3)
        if index < 5:
            current = current + leg.node_leak(terms, drain, vt)
        source = drain
    assert source[0] == pytest.approx(TOP, abs=1e-5)
    assert current[0] == pytest.approx(top[0], rel=1e-5)
    assert current[0] > bottom[0]


def test_tables_follow_the_solver(library):
    vt = thermal_voltage(27.0)
    parts = [element(0.42, 5.0, 48), element(1.0, 20.0, 8, nf=2)]
    points = [library.point("nfet_01v8", part.finger, part.l, "conventional", "tt", 27.0) for part in parts]
    bank = model.Bank(points, parts)
    voltages = numpy.array([0.0731, 0.2417])
    top, bottom = bank.leg(GATE, voltages, vt, 0.6)
    for index, part in enumerate(parts):
        terms = model._leg_terms(points[index], part)
        exact_top, exact_bottom = (float(value[0]) for value in leg.solve(terms, GATE, voltages[index], vt))
        print(f"{part.stack} x {part.finger:g}/{part.l:g} um, nf {part.nf}: table {top[index]:.5g} A, "
              f"solver {exact_top:.5g} A")
        assert top[index] == pytest.approx(exact_top, rel=2e-3)
        assert bottom[index] == pytest.approx(exact_bottom, rel=2e-3)


def test_a_single_device_takes_the_plain_channel(library):
    vt = thermal_voltage(27.0)
    part = element(1.0, 20.0, 1)
    bank = model.Bank([library.point("nfet_01v8", 1.0, 20.0, "conventional", "tt", 27.0)], [part])
    top, bottom = bank.leg(GATE, numpy.array([TOP]), vt, 0.6)
    assert top[0] == bottom[0] == bank.current(GATE, TOP, vt)[0]


def test_deeper_legs_carry_less_and_leak_more(library):
    shallow = model_leg(library, 1.0, 20.0, 64, "ss", 85.0)
    deep = model_leg(library, 1.0, 20.0, 128, "ss", 85.0)
    share = [(top - bottom) / top for top, bottom in (shallow, deep)]
    print(f"bottom {shallow[1]:.4g} and {deep[1]:.4g} A, leaked {share[0] * 100:.3g} and {share[1] * 100:.3g} %")
    assert deep[1] < shallow[1]
    assert share[1] > share[0]


# Refusals

def test_a_stack_without_stack_terms_is_refused(library):
    point = library.point("pfet_01v8", 1.0, 0.25, "conventional", "tt", 27.0)
    part = Device("M10", "pfet_01v8", 1.0, 0.25, 1, "conventional", 4, "bias")
    bank = model.Bank([point], [part])
    with pytest.raises(ModelError, match="has no fitted stack terms, which a stack of 4 needs"):
        bank.leg(0.6, 0.2, thermal_voltage(27.0), 0.6)
    with pytest.raises(ModelError, match="has no fitted stack terms, which a stack of 4 needs"):
        bank.leg_charge(0.6)


def test_a_garbled_junction_entry_is_refused(tmp_path):
    table = json.loads(FIT.read_text())
    table["junctions"][0].pop("ideality")
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(table))
    with pytest.raises(ModelError, match="a junction lacks its corner, temperature or terms"):
        model.Library(path)
