"""Delay and power model tests"""

import json
import math
import re
from pathlib import Path

import numpy
import pytest

from furlong import model, npn, size, sizing, spice, sweep
from furlong.device import Channel, thermal_voltage
from furlong.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
FIT = ROOT / "design/fit/sky130.json"
FIRST_CUT = ROOT / "tests/cases/first_cut_sizing.toml"
COLLECTORS = npn.read_table(ROOT / "design/fit/npn.json")

# Bound on the buffer inverter's through current against ngspice
BUFFER_PCT = 8.0


@pytest.fixture(scope="module")
def library():
    return model.Library(FIT)


@pytest.fixture(scope="module")
def first_cut():
    return model.parts_of(sizing.read(FIRST_CUT))


def evaluate(library, design, corner, temperature, vctrl):
    banks = model.banks(library, [design], corner, temperature)
    return model.Ring(banks, 0.6, temperature, 5, 10e-15, model.Wiring.none(5), COLLECTORS, corner).evaluate(vctrl)


# Check the paper's equations by hand

def test_equation_4_against_a_hand_calculation():
    # C'ox = 3.9 x 8.8542 fF/m / 4.148 nm = 8.3247 fF/um2. The first cut's inverter pair is
    # 200 um x 0.25 um + 1 um x 0.15 um = 50.15 um2, so C_tot = 2.5 x 8.3247 x 50.15 + 10 = 1053.7 fF.
    assert model.OXIDE_CAPACITANCE == pytest.approx(8.3247e-15, rel=1e-4, abs=0)
    c_tot = model.total_capacitance(model.OXIDE_CAPACITANCE, 200, 0.25, 1, 0.15, 10e-15)
    print(f"equation 4: {c_tot * 1e15:.1f} fF")
    assert c_tot == pytest.approx(1053.7e-15, rel=1e-4, abs=0)


def test_equations_5_to_7_against_a_hand_calculation():
    # C = 1 pF, V_SP = 0.25 V, I_D4 = 10 nA, I_D1 = 20 nA: t1 = 25 us, t2 = 1 pF x 0.35 V / 20 nA = 17.5 us.
    # With equal currents of 10 nA, t1 + t2 = 1 pF x 0.6 V / 10 nA = 60 us.
    assert model.rise_time(1e-12, 0.25, 10e-9) == pytest.approx(25e-6, rel=1e-12, abs=0)
    assert model.fall_time(1e-12, 0.6, 0.25, 20e-9) == pytest.approx(17.5e-6, rel=1e-12, abs=0)
    assert model.cycle_time(1e-12, 0.6, 10e-9) == pytest.approx(60e-6, rel=1e-12, abs=0)
    assert model.rise_time(1e-12, 0.3, 10e-9) + model.fall_time(1e-12, 0.6, 0.3, 10e-9) == \
        pytest.approx(model.cycle_time(1e-12, 0.6, 10e-9), rel=1e-12, abs=0)


def test_equations_8_and_9_against_a_hand_calculation():
    # The first-cut note: 14.1 nA / (5 x 1.0437 pF x 0.6 V) = 4.503 kHz, and 0.6 V x 14.1 nA = 8.46 nW.
    c_tot = model.total_capacitance(model.OXIDE_CAPACITANCE, 200, 0.25, 1, 0.15, 0.0)
    frequency = model.oscillation_frequency(14.1e-9, 5, c_tot, 0.6)
    print(f"equation 8: {frequency:.1f} Hz, equation 9: {model.average_power(0.6, 14.1e-9) * 1e9:.2f} nW")
    assert frequency == pytest.approx(4503, rel=1e-3)
    assert model.average_power(0.6, 14.1e-9) == pytest.approx(8.46e-9, rel=1e-12, abs=0)
    assert frequency == pytest.approx(1 / (5 * model.cycle_time(c_tot, 0.6, 14.1e-9)), rel=1e-12)


# Fitted terms

def test_bank_current_is_the_fitted_channel(library):
    point = library.point("nfet_01v8", 1.0, 1.0, "conventional", "tt", 27.0)
    part = sizing.Device("M10", "nfet_01v8", 3.0, 1.0, 3, "conventional", 2, "bias")
    bank = model.Bank([point], [part])
    vt = thermal_voltage(27)
    expected = 3 * Channel(point.i_s, point.n, point.vth, point.dibl).current(0.5, 0.45, 0.3, vt)
    assert bank.current(0.45, 0.3, vt)[0] == pytest.approx(expected, rel=1e-12, abs=0)


def test_source_off_its_body_lowers_the_current(library):
    point = library.point("pfet_01v8", 1.0, 0.25, "conventional", "tt", 27.0)
    bank = model.Bank([point], [sizing.Device("M4", "pfet_01v8", 1.0, 0.25, 1, "conventional", 1, "stage")])
    vt = thermal_voltage(27)
    shifted = bank.current(0.5, 0.3, vt, vsb=0.1)[0]
    by_hand = bank.current(0.5 - (point.n - 1) * 0.1, 0.3, vt)[0]
    assert shifted == pytest.approx(by_hand, rel=1e-12, abs=0)
    assert shifted < bank.current(0.5, 0.3, vt)[0]


def test_fingers_share_their_diffusions():
    part = sizing.Device("M3", "pfet_01v8", 200.0, 0.25, 200, "conventional", 1, "stage")
    assert (part.finger, part.drains, part.sources) == (1.0, 100, 101)
    assert sizing.Device("M1", "nfet_01v8", 2.0, 2.0, 1, "dtmos", 1, "stage").drains == 1


def test_node_capacitance_by_hand(library, first_cut):
    # Each ring node carries the next M3 and M2 gates (intrinsic charge over the swing, the source overlap and twice
    # the drain overlap), this stage's drain junctions and twice its drain overlaps. The last node adds the buffer's
    # first gates and the start-up capacitor, whose drain does not swing.
    entries = {(entry["device"], entry["w"], entry["l"]): entry for entry in json.loads(FIT.read_text())["points"]
               if entry["corner"] == "tt" and entry["temperature"] == 27.0 and entry["body"] == "dtmos"}
    own = {(entry["device"], entry["w"], entry["l"]): entry for entry in json.loads(FIT.read_text())["points"]
           if entry["corner"] == "tt" and entry["temperature"] == 27.0 and entry["body"] == "conventional"}

    def gate(device, w, l, count, miller=2):
        capacitance = own[(device, w, l)]["capacitance"]
        return count * (capacitance["gate_charge_fc"] / 0.6 + capacitance["cgso_ff"] + miller * capacitance["cgdo_ff"])

    def drain(device, w, l, count):
        junction = entries[(device, w, l)]["capacitance"]["capbd_ff"]
        mean = (junction[0] + 4 * junction[1] + junction[2]) / 6
        return (count + 1) // 2 * mean + 2 * count * own[(device, w, l)]["capacitance"]["cgdo_ff"]

    ring = (gate("pfet_01v8", 1.0, 0.25, 200) + gate("nfet_01v8", 1.0, 0.15, 1)
            + drain("pfet_01v8", 1.0, 0.25, 200) + drain("nfet_01v8", 1.0, 0.15, 1))
    last = ring + gate("pfet_01v8", 1.0, 0.15, 1) + gate("nfet_01v8", 2.0, 0.5, 1) + gate("nfet_01v8", 10.0, 2.0, 1, 1)
    result = evaluate(library, first_cut, "tt", 27.0, 0.6)
    for edge in ("node_rise", "node_fall"):
        nodes = [float(node[0]) * 1e15 for node in result[edge]]
        print(f"ring node {ring:.2f} fF, last node {last:.2f} fF, model {nodes[0]:.2f} and {nodes[-1]:.2f} fF on {edge}")
        assert nodes[:4] == pytest.approx([ring] * 4, rel=1e-6)
        assert nodes[-1] == pytest.approx(last, rel=1e-6)


def test_model_terms_add_up(library, first_cut):
    result = evaluate(library, first_cut, "tt", 27.0, 0.6)
    frequency = result["frequency"][0]
    assert frequency == pytest.approx(1 / (result["rise"][0] + result["fall"][0]), rel=1e-12)
    parts = sum(result[key][0] for key in ("i10", "i11", "i13", "i16", "ring_current", "buffer_current", "clamp_current",
                                           "leakage_current", "collector_current"))
    assert result["supply_current"][0] == pytest.approx(parts, rel=1e-12, abs=0)
    assert result["power"][0] == pytest.approx(0.6 * parts, rel=1e-12, abs=0)


def test_diode_is_carried_in_temperature_by_hand(library):
    # Points whose body diode is fitted at 27 and 85 C give, carried to 27 C, their 27 C value again.
    carried = library._diode("nfet_01v8", 1.0, 1.0, "tt", 27.0, "test")
    entry = library._entry("nfet_01v8", 1.0, 1.0, "dtmos", "tt", 27.0)
    assert carried[0] == entry["body_diode"]["i_sat_a"]


# Root finding and integrals

@pytest.mark.parametrize("rising", [True, False])
def test_bisection_finds_the_root_in_both_senses(rising):
    roots = numpy.array([0.1, 0.3, 0.55])
    sign = 1 if rising else -1
    found = model.bisect(lambda x: sign * (x - roots), 0.0, 0.6, rising)
    assert found == pytest.approx(roots, abs=1e-6)


@pytest.mark.parametrize("end", [0.0, 0.13, 0.2, 0.6])
def test_integral_of_a_line_up_to_a_point(end):
    levels = numpy.linspace(0, 0.6, 16)
    values = (2 * levels + 1)[:, None] * numpy.ones(2)
    result = model.integral(values, levels, numpy.array([end, end]), None)
    assert result == pytest.approx([end ** 2 + end] * 2, abs=1e-12)


# Missing and garbled inputs

def test_missing_fit_fails(tmp_path):
    with pytest.raises(ModelError, match="no such fit file"):
        model.Library(tmp_path / "absent.json")


@pytest.mark.parametrize("text, message", [("{not json", "not a fit file"), ('{"generated": 1}', "is missing"),
                                           ('[1, 2]', "is missing")])
def test_garbled_fit_fails(tmp_path, text, message):
    path = tmp_path / "fit.json"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        model.Library(path)


def test_size_outside_the_fit_fails(library):
    with pytest.raises(ModelError, match="absent in the fit"):
        library.point("pfet_01v8", 3.0, 0.25, "conventional", "tt", 27.0)
    with pytest.raises(ModelError, match="refused in the fit .*Pclm"):
        library.point("nfet_01v8", 0.42, 20.0, "conventional", "ss", 27.0)


# A second simulation of the first cut

def schematic_run():
    """Frequency and power of each control point from the committed post log of the schematic run."""
    text = (CASES / "first_cut_schematic_tt27.txt").read_text()
    points = {}
    for match in re.finditer(r"VCTRL (\S+) V gives (\S+) kHz and (\S+) nW", text):
        points[float(match[1])] = (float(match[2]) * 1e3, float(match[3]) * 1e-9)
    assert points, "the committed schematic run holds no control point"
    return points


@pytest.mark.parametrize("vctrl", [0.0, 0.3, 0.6])
def test_first_cut_against_the_schematic_run(library, first_cut, vctrl):
    frequency, power = schematic_run()[vctrl]
    result = evaluate(library, first_cut, "tt", 27.0, vctrl)
    error = 100 * (result["frequency"][0] / frequency - 1)
    power_error = 100 * (result["power"][0] / power - 1)
    print(f"VCTRL {vctrl} V: model {result['frequency'][0] / 1e3:.4g} kHz against {frequency / 1e3:.4g} kHz "
          f"({error:+.1f} %), {result['power'][0] * 1e9:.3g} nW against {power * 1e9:.3g} nW ({power_error:+.1f} %)")
    assert abs(error) < 10 and abs(power_error) < 10


def test_diode_out_of_range_is_carried_from_two_temperatures(tmp_path):
    # ln(I_sat) = a - b / T through 1e-15 A at 27 C and 1e-12 A at 85 C gives, at -40 C,
    # ln(1e-15) + ln(1e3) (1/233.15 - 1/300.15) / (1/358.15 - 1/300.15) = -34.539 - 12.258 = -46.797, or 4.75e-21 A.
    base = {"device": "nfet_01v8", "w": 1.0, "l": 1.0, "body": "dtmos", "corner": "tt", "status": "fitted",
            "channel": {"i_s_a": 1e-7, "n": 1.2, "vth_v": 0.45, "dibl": 0.01, "vgs_first": 0.2, "vgs_last": 0.6},
            "capacitance": {"gate_charge_fc": 1.0, "cgso_ff": 0.2, "cgdo_ff": 0.2, "capbd_ff": [1, 1, 1],
                            "capbs_ff": [1, 1, 1]}}
    points = [base | {"temperature": 27.0, "body_diode": {"status": "fitted", "i_sat_a": 1e-15, "ideality": 1.3}},
              base | {"temperature": 85.0, "body_diode": {"status": "fitted", "i_sat_a": 1e-12, "ideality": 1.25}},
              base | {"temperature": -40.0, "body_diode": {"status": "out_of_range", "reason": "small"}}]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps({"generated": "test", "gmin_s": 1e-14, "floor_factor": 100, "residual_pct": 10,
                                "points": points}))
    point = model.Library(path).point("nfet_01v8", 1.0, 1.0, "dtmos", "tt", -40.0)
    inverse = [1 / (t + 273.15) for t in (27, 85, -40)]
    by_hand = math.exp(math.log(1e-15) + math.log(1e3) * (inverse[2] - inverse[0]) / (inverse[1] - inverse[0]))
    print(f"carried I_sat {point.i_sat:.4g} A, by hand {by_hand:.4g} A ({point.diode})")
    assert point.i_sat == pytest.approx(by_hand, rel=1e-9, abs=0)
    assert point.i_sat == pytest.approx(4.75e-21, rel=1e-3, abs=0)
    assert (point.ideality, point.diode) == (1.3, "carried from 27 and 85 C")


# Duty cycle at OUT

def schematic_duty():
    """Duty cycle of each control point of the committed schematic run, in percent."""
    text = (CASES / "first_cut_schematic_tt27.txt").read_text()
    values = re.findall(r"VCTRL (\S+) V gives .*\nduty_pct = (\S+)", text)
    assert values, "the committed schematic run holds no duty cycle"
    return {float(vctrl): float(duty) for vctrl, duty in values}


@pytest.mark.parametrize("vctrl", [0.0, 0.6])
def test_first_cut_duty_against_the_schematic_run(library, first_cut, vctrl):
    measured = schematic_duty()[vctrl]
    result = evaluate(library, first_cut, "tt", 27.0, vctrl)
    print(f"VCTRL {vctrl} V: model duty {100 * result['duty'][0]:.2f} % against {measured:.2f} % measured")
    assert abs(100 * result["duty"][0] - measured) < 2


def test_duty_by_hand_from_the_model_terms(library, first_cut):
    result = evaluate(library, first_cut, "tt", 27.0, 0.6)
    rising, falling = [node[0] for node in result["node_rise"]], [node[0] for node in result["node_fall"]]
    rise, fall = result["rise"][0], result["fall"][0]
    high = sum(rise * node / sum(rising) if index % 2 else fall * falling[index] / sum(falling)
               for index, node in enumerate(rising))
    skew = (result["switching"][0] - result["buffer_threshold"][0]) * (rising[-1] / result["i_p"][0]
                                                                        + falling[-1] / result["i_n"][0])
    duty = (high + skew) / (rise + fall)
    print(f"duty by hand {100 * duty:.3f} %, model {100 * result['duty'][0]:.3f} %")
    assert result["duty"][0] == pytest.approx(duty, rel=1e-9, abs=0)
    assert 0 < result["duty_sigma"][0] < 0.05


def test_duty_spread_needs_the_kit_matching(library, first_cut, monkeypatch):
    monkeypatch.setattr(library, "matching", {})
    result = evaluate(library, first_cut, "tt", 27.0, 0.6)
    assert numpy.isnan(result["duty_sigma"][0])


def high_fraction(rises, falls):
    """Share of a period that OUT's node spends high, from the rise and fall time of each node."""
    high = sum(fall if index % 2 == 0 else rise for index, (rise, fall) in enumerate(zip(rises, falls)))
    return high / (sum(rises) + sum(falls))


def sensitivity(rises, falls, index, rising):
    """Change of the high fraction per relative change of one node's rise or fall time, by a central difference."""
    step = 1e-6
    changed = []
    for sign in (1, -1):
        times = list(rises if rising else falls)
        times[index] *= 1 + sign * step
        changed.append(high_fraction(times, falls) if rising else high_fraction(rises, times))
    return (changed[0] - changed[1]) / (2 * step)


@pytest.mark.parametrize("path", ["design/vco/sizing.json", "tests/cases/first_cut_sizing.toml"])
def test_duty_sigma_by_hand_from_the_model_terms(library, path):
    # The committed sizing biases M4 from M12, so M13 and M14 set the pull-down of every stage at once. The first
    # cut biases M4 from the replica, so M15 and M16 set the pull-up of every stage at once.
    design = sizing.read(ROOT / path)
    wiring = size.read_wiring(ROOT / "design/vco/wiring.json", 5)
    banks = model.banks(library, [dict(design.devices)], "tt", 27.0)
    ring = model.Ring(banks, 0.6, 27.0, 5, 10e-15, wiring, npn.read_table(ROOT / "design/fit/npn.json"), "tt")
    result = ring.evaluate(0.6)

    # Take the model's own terms at VCTRL = 0.6 V
    value = lambda term: float(numpy.ravel(term)[0])
    vt, vdd = ring.vt, 0.6
    up, down = [value(node) for node in result["node_rise"]], [value(node) for node in result["node_fall"]]
    rises = [value(result["rise"]) * node / sum(up) for node in up]
    falls = [value(result["fall"]) * node / sum(down) for node in down]
    period = sum(rises) + sum(falls)
    i_p, i_n, vbp, vbn = (value(result[key]) for key in ("i_p", "i_n", "vbp", "vbn"))
    common_roles = ("M15", "M16") if design.replica else ("M13", "M14")
    sigma = {role: value(banks[role].sigma_vth) for role in ("M1", "M2", "M3", "M4", "MP1", "MN1") + common_roles}
    pull_up = sigma["M4"] * value(banks["M4"].slope(vdd - vbp, result["vsd_m4"], vt))
    pull_down = sigma["M1"] * value(banks["M1"].slope(vbn, result["vds_m1"], vt))
    trip = math.hypot(sigma["M3"], sigma["M2"]) / 2
    buffer_trip = math.hypot(sigma["MP1"], sigma["MN1"]) / 2
    if design.replica:
        mirror = math.hypot(sigma["M15"] * value(banks["M15"].slope(vbn, vbp, vt)),
                            sigma["M16"] * value(banks["M16"].slope(vdd - vbp, vdd - vbp, vt)))
    else:
        mirror = math.hypot(sigma["M13"] * value(banks["M13"].slope(vdd - vbp, vdd - vbn, vt)),
                            sigma["M14"] * value(banks["M14"].slope(vbn, vbn, vt)))

    # Add the variance of each source
    parts = {}
    for index in range(5):
        by_rise = sensitivity(rises, falls, index, True) / rises[index]
        by_fall = sensitivity(rises, falls, index, False) / falls[index]
        parts[f"M4 of stage {index + 1}"] = (by_rise * rises[index] * pull_up) ** 2
        parts[f"M1 of stage {index + 1}"] = (by_fall * falls[index] * pull_down) ** 2
        parts[f"trip point after stage {index + 1}"] = ((by_rise * up[index] / i_p - by_fall * down[index] / i_n) * trip) ** 2
    skew = up[-1] / i_p + down[-1] / i_n
    parts["buffer trip point"] = (skew * buffer_trip / period) ** 2
    common = sum(sensitivity(rises, falls, index, design.replica) for index in range(5))
    parts[" and ".join(common_roles)] = (common * mirror) ** 2
    total = sum(parts.values())
    for name, part in parts.items():
        print(f"{name}: {100 * part / total:.3g} % of the variance")
    print(f"duty sigma by hand {100 * math.sqrt(total):.6f} %, model {100 * value(result['duty_sigma']):.6f} %")

    # A source taken with the wrong sign moves the sum by twice its share
    assert min(parts.values()) / total > 1e-3
    assert value(result["duty_sigma"]) == pytest.approx(math.sqrt(total), rel=1e-5, abs=0)


# Duty spread of the committed sizing against the sign-off samples

def mismatch_samples():
    """Duty cycle of each committed mismatch sample at VCTRL = 0 and 0.6 V, in percent."""
    rows = [line.split() for line in (CASES / "duty_mismatch_tt27.txt").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    assert len(rows) == 16 and all(len(row) == 3 for row in rows), "the committed samples are not 16 rows of three"
    return {0.0: [float(row[1]) for row in rows], 0.6: [float(row[2]) for row in rows]}


@pytest.mark.parametrize("vctrl", [0.0, 0.6])
def test_duty_spread_against_the_mismatch_samples(library, vctrl):
    committed = sizing.read(ROOT / "design/vco/sizing.json")
    wiring = size.read_wiring(ROOT / "design/vco/wiring.json", 5)
    banks = model.banks(library, [dict(committed.devices)], "tt", 27.0)
    result = model.Ring(banks, 0.6, 27.0, 5, 10e-15, wiring).evaluate(vctrl)
    samples = numpy.array(mismatch_samples()[vctrl])
    spread, sigma = samples.std(ddof=1), 100 * result["duty_sigma"][0]
    print(f"VCTRL {vctrl} V: model duty {100 * result['duty'][0]:.2f} % with sigma {sigma:.2f} %, "
          f"samples {samples.mean():.2f} % with sigma {spread:.2f} %")
    assert 1 / 1.6 < sigma / spread < 1.6
    assert abs(100 * result["duty"][0] - samples.mean()) < 4


# Off leakage of the committed sizing against an ngspice operating point

def test_off_pfet_leakage_against_an_operating_point(library, tmp_path):
    committed = sizing.read(ROOT / "design/vco/sizing.json")
    banks = model.banks(library, [dict(committed.devices)], "ff", 85.0)
    ring = model.Ring(banks, 0.6, 85.0, 5, 10e-15, model.Wiring.none(5))
    result = ring.evaluate(0.0)
    vbp = float(result["vbp"][0])
    leakage = float(ring.pull_up(result["vbp"], 0.6, 0.3)[0][0])

    # Run M4 and the off M3 in series with the model's vbp
    lines = ["* off leakage of M4 and M3 at ff and 85 C", ".lib kit/sky130.lib.spice ff", ".temp 85",
             "Vsupply vdd 0 0.6", f"Vbias vbp 0 {vbp:.6f}", "Vgate in 0 0.6", "Vout out 0 0.3"]
    for name, drain, gate, source in (("M4", "sp", "vbp", "vdd"), ("M3", "out", "in", "sp")):
        device = committed.device(name)
        areas = " ".join(f"{key}={value:.6g}" for key, value in device.junctions().items())
        lines.append(f"X{name} {drain} {gate} {source} vdd sky130_fd_pr__{device.model} w={device.w:g} l={device.l:g} "
                     f"nf={device.nf} {areas}")
    lines += [".control", "op", "print i(Vout)", ".endc", ".end"]
    text = spice.run_ngspice(tmp_path / "leakage", "\n".join(lines) + "\n", sweep.read_grid(ROOT / "design/fit.toml").library)
    simulated = float(re.search(r"i\(vout\) = (\S+)", text)[1])
    print(f"off leakage at ff, 85 C: model {leakage * 1e12:.4g} pA, ngspice {simulated * 1e12:.4g} pA")
    assert 1 / 1.5 < leakage / simulated < 1.5


# Edges of the replica bias against an ngspice operating point

def replica_deck(design, corner, temperature, vbr):
    """The first cut's mirror from vbr, its replica, and one pull-up and one pull-down chain of a stage, with vbr held
    at the model's level. Four M1 sit with their drains on VSS and the fifth in the pull-down chain."""
    lines = [f"* replica bias at {corner} and {temperature:g} C", f".lib kit/sky130.lib.spice {corner}",
             f".temp {temperature:g}", "Vsupply vdd 0 0.6", f"Vreference vbr 0 {vbr:.6f}", "Vlow low 0 0",
             "Vhigh high 0 0.6", "Vup up 0 0.3", "Vdown down 0 0.3"]
    devices = [("M13", "vbn", "vbr", "vdd"), ("M14", "vbn", "vbn", "0"), ("M15", "vbp", "vbn", "0"),
               ("M16", "vbp", "vbp", "vdd"), ("M4", "sp", "vbp", "vdd"), ("M3", "up", "low", "sp"),
               ("M2", "down", "high", "sn"), ("M1", "sn", "vbn", "0")]
    devices += [(f"M1_{index}", "0", "vbn", "0") for index in range(1, 5)]
    for name, drain, gate, source in devices:
        device = design.device(name.split("_")[0])
        body = gate if device.body == "dtmos" else ("vdd" if device.kind == "p" else "0")
        areas = " ".join(f"{key}={value:.6g}" for key, value in device.junctions().items())
        lines.append(f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{device.model} w={device.w:g} "
                     f"l={device.l:g} nf={device.nf} {areas}")
    return lines + [".control", "op", "print v(vbn) v(vbp) i(Vup) i(Vdown)", ".endc", ".end"]


def test_replica_edges_against_an_operating_point(library, tmp_path):
    design = sizing.read(FIRST_CUT)
    ratios = {}
    for temperature in (-40.0, 85.0):
        banks = model.banks(library, [dict(design.devices)], "tt", temperature)
        ring = model.Ring(banks, 0.6, temperature, 5, 10e-15, model.Wiring.none(5), COLLECTORS, "tt")
        result = ring.evaluate(0.6)
        deck = replica_deck(design, "tt", temperature, float(result["vbr"][0]))
        text = spice.run_ngspice(tmp_path / f"replica_{temperature:g}", "\n".join(deck) + "\n",
                                 sweep.read_grid(ROOT / "design/fit.toml").library)
        printed = {name: float(value) for name, value in re.findall(r"(v\(vb[np]\)|i\(vup\)|i\(vdown\)) = (\S+)", text)}
        simulated = printed["i(vup)"] / -printed["i(vdown)"]
        modelled = float(result["i_p"][0] / result["i_n"][0])
        ratios[temperature] = (modelled, simulated)
        print(f"tt, {temperature:g} C: vbn {result['vbn'][0]:.4f} V against {printed['v(vbn)']:.4f} V, vbp "
              f"{result['vbp'][0]:.4f} V against {printed['v(vbp)']:.4f} V, pull-up over pull-down {modelled:.3f} "
              f"against {simulated:.3f}")
        assert abs(float(result["vbn"][0]) - printed["v(vbn)"]) < 0.01
        assert abs(float(result["vbp"][0]) - printed["v(vbp)"]) < 0.01
        assert modelled == pytest.approx(simulated, rel=0.1)

    # The edges drift apart with temperature by the same factor in both
    drift = [ratios[85.0][index] / ratios[-40.0][index] for index in (0, 1)]
    print(f"pull-up over pull-down from -40 to 85 C grows {drift[0]:.3f} times in the model, {drift[1]:.3f} in ngspice")
    assert drift[0] == pytest.approx(drift[1], rel=0.1)
    assert drift[1] > 1.2


# Body share of DTMOS nfets with shared diffusions against ngspice

@pytest.mark.parametrize("fingers", [1, 4])
def test_dtmos_body_share_against_ngspice(library, tmp_path, fingers):
    # Fingers of 2 um x 0.5 um at ss and 85 C, V_DS = 0.3 V, at the gate voltage that carries 5 nA. Sharing the
    # diffusions lowers the share only from about 14 % to about 10 %, since the gate falls by about 50 mV and
    # the number of source junctions rises from one to three.
    part = sizing.Device("M14", "nfet_01v8", 2.0 * fingers, 0.5, fingers, "dtmos", 1, "bias")
    bank = model.Bank([library.point("nfet_01v8", 2.0, 0.5, "dtmos", "ss", 85.0)], [part])
    vt = thermal_voltage(85.0)
    gates = numpy.linspace(0.1, 0.45, 351)
    channel = bank.current(gates, 0.3 + 0.0 * gates, vt)
    gate = float(gates[numpy.argmin(numpy.abs(numpy.log(channel / 5e-9)))])
    share = float(bank.body_current(numpy.array([gate]), 0.3, vt)[0] / bank.current(numpy.array([gate]), 0.3, vt)[0])

    # Measure the same device at the same gate
    areas = " ".join(f"{key}={value:.6g}" for key, value in part.junctions().items())
    lines = ["* body share of a DTMOS nfet", ".lib kit/sky130.lib.spice ss", f".option gmin={library.gmin:g}",
             ".temp 85", "vd d 0 0.3", f"vg g 0 {gate:.4f}", "vb g b 0",
             f"X1 d g 0 b sky130_fd_pr__nfet_01v8 w={part.w:g} l={part.l:g} nf={fingers} {areas}",
             ".control", "op", "print i(vd) i(vb)", ".endc", ".end"]
    text = spice.run_ngspice(tmp_path / "share", "\n".join(lines) + "\n", sweep.read_grid(ROOT / "design/fit.toml").library)
    drain = float(re.search(r"i\(vd\) = (\S+)", text)[1])
    body = float(re.search(r"i\(vb\) = (\S+)", text)[1])
    measured = body / -drain
    print(f"{fingers} fingers at {gate:.3f} V: model {share * 100:.2f} %, ngspice {measured * 100:.2f} %")
    assert share == pytest.approx(measured, rel=0.15)


# Parasitic NPN of the DTMOS nfets (design review R2-2)

def test_the_npn_under_each_dtmos_nfet_enters_the_supply(library, first_cut):
    result = evaluate(library, first_cut, "ff", 85.0, 0.6)
    vbn = result["vbn"]
    by_hand = (5 * npn.collector_current(COLLECTORS, npn.emitter_area(first_cut["M1"]), vbn, "ff", 85.0)
               + npn.collector_current(COLLECTORS, npn.emitter_area(first_cut["M14"]), vbn, "ff", 85.0)
               + npn.collector_current(COLLECTORS, npn.emitter_area(first_cut["M15"]), vbn, "ff", 85.0))
    rest = sum(result[key] for key in ("i10", "i11", "i13", "i16", "ring_current", "buffer_current", "clamp_current",
                                       "leakage_current"))
    print(f"first cut at ff, 85 C: vbn {vbn[0]:.4f} V, collector current {result['collector_current'][0] * 1e9:.4g} nA "
          f"of {result['supply_current'][0] * 1e9:.4g} nA")
    assert result["collector_current"] == pytest.approx(by_hand, rel=1e-12)
    assert result["collector_current"][0] > 0
    assert result["supply_current"] - rest == pytest.approx(result["collector_current"], rel=1e-9)


def test_a_dtmos_nfet_without_the_npn_fit_is_refused(library, first_cut):
    banks = model.banks(library, [first_cut], "tt", 27.0)
    with pytest.raises(ModelError, match="M1 is a DTMOS nfet, whose NPN needs the NPN fit"):
        model.Ring(banks, 0.6, 27.0, 5, 10e-15, model.Wiring.none(5)).evaluate(0.6)


# Check the buffer's through current

def test_time_budget_against_a_hand_calculation():
    # A node crosses 1 V at 2 s per volt while 3 A flows. In 1.5 s it reaches 0.75 V and takes 4.5 C. In 5 s it
    # crosses in 2 s, taking 6 C, and rests for 3 s at the last level, where 3 A flows, so 15 C in all.
    levels = numpy.linspace(0.0, 1.0, 11)[:, None]
    flows = numpy.full((11, 1), 3.0)
    density = numpy.full((11, 1), 2.0)
    assert model._spent(flows, density, levels, numpy.array([1.5]))[0] == pytest.approx(4.5)
    assert model._spent(flows, density, levels, numpy.array([5.0]))[0] == pytest.approx(15.0)
    assert model._spent(flows, density, levels, numpy.array([numpy.inf]))[0] == pytest.approx(6.0)


def test_time_budget_follows_the_levels_in_order():
    # The node spends its 1 s on the first half of the levels, so only their current counts
    levels = numpy.linspace(0.0, 1.0, 11)[:, None]
    density = numpy.full((11, 1), 2.0)
    rising = numpy.linspace(0.0, 10.0, 11)[:, None]
    first = model._spent(rising, density, levels, numpy.array([1.0]))[0]
    last = model._spent(rising[::-1], density, levels, numpy.array([1.0]))[0]
    print(f"rising current gives {first:.4g} C, falling current {last:.4g} C")
    assert first == pytest.approx(2.5)
    assert last == pytest.approx(7.5)


def test_buffer_transfer_against_an_ngspice_operating_point(library, tmp_path):
    # The first buffer inverter of the committed sizing, unloaded, at fs and 85 C, where its pfet leaks most
    committed = model.parts_of(sizing.read(ROOT / "design/vco/sizing.json"))
    banks = model.banks(library, [committed], "fs", 85.0)
    ring = model.Ring(banks, 0.6, 85.0, 5, 10e-15, model.Wiring.none(5), COLLECTORS, "fs")
    # At 0 V the nfet's drain junction outweighs its 2 pA of channel, which the model leaves out
    levels = (0.3, 0.45, 0.6)
    pfet, nfet = committed["MP1"], committed["MN1"]
    lines = ["* buffer inverter", ".lib kit/sky130.lib.spice fs", f".option gmin={library.gmin:g}", ".temp 85",
             "vdd vdd 0 0.6"]
    for index, level in enumerate(levels):
        lines += [f"vin{index} in{index} 0 {level:g}", f"vp{index} vdd top{index} 0",
                  spice.Size("pfet_01v8", pfet.finger, pfet.l).instance(f"p{index}", f"out{index}", f"in{index}", f"top{index}", "vdd"),
                  spice.Size("nfet_01v8", nfet.finger, nfet.l).instance(f"n{index}", f"out{index}", f"in{index}", "0", "0")]
    lines += [".control", "op"] + [f"print i(vp{index})" for index in range(len(levels))] + [".endc", ".end"]
    text = spice.run_ngspice(tmp_path / "buffer", "\n".join(lines) + "\n", sweep.read_grid(ROOT / "design/fit.toml").library)
    assert not spice.errors(text), spice.errors(text)[:2]
    simulated = [float(value) for value in re.findall(r"^i\(vp\d+\)\s*=\s*(\S+)", text, re.M)]
    assert len(simulated) == len(levels)
    for level, current in zip(levels, simulated):
        out, through = ring.transfer(banks["MP1"], banks["MN1"], numpy.array([[level]]))
        error = (through[0, 0] / current - 1) * 100
        print(f"input {level:g} V: output {out[0, 0]:.3f} V, {through[0, 0] * 1e9:.4g} nA against ngspice "
              f"{current * 1e9:.4g} nA ({error:+.2f} %)")
        assert abs(error) <= BUFFER_PCT


def test_buffer_takes_the_leakage_of_its_off_pfets_at_85_c(library):
    # At fs and 85 C the buffer draws more than its load's charge, by the leakage of whichever pfet is off
    committed = model.parts_of(sizing.read(ROOT / "design/vco/sizing.json"))
    hot = evaluate(library, committed, "fs", 85.0, 0.6)
    cold = evaluate(library, committed, "fs", -40.0, 0.6)
    banks = model.banks(library, [committed], "fs", 85.0)
    leak = banks["MP1"].current(0.0, 0.6, thermal_voltage(85.0))[0]
    print(f"buffer at 85 C {hot['buffer_current'][0] * 1e9:.4g} nA, at -40 C {cold['buffer_current'][0] * 1e9:.4g} nA, "
          f"off pfet {leak * 1e9:.4g} nA")
    assert hot["buffer_current"][0] > leak
    assert cold["buffer_current"][0] < 0.1 * hot["buffer_current"][0]
