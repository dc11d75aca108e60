"""Emitter and sizing reader tests"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from furlong import emit, sizing

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "tests/cases/first_cut_sizing.toml"
CASES = ROOT / "tests/cases"


def edited(tmp_path, device, key, value):
    text = SIZING.read_text()
    block = re.search(rf"\[device\.{device}\]\n(.*?)(?=\n\[|\Z)", text, re.S)
    body = re.sub(rf"(?m)^{key} = .*$", f"{key} = {value}", block[1])
    path = tmp_path / "sizing.toml"
    path.write_text(text[:block.start(1)] + body + text[block.end(1):])
    return path


@pytest.mark.parametrize("body", ["sized", *sizing.VARIANT_BODIES])
def test_emitted_files_match_the_committed_ones(monkeypatch, body):
    monkeypatch.chdir(ROOT)
    files = emit.views(sizing.variant(sizing.read("design/vco/sizing.json"), body))
    print(f"comparing {len(files)} emitted files of body {body}")
    for path, text in files.items():
        assert (ROOT / path).read_text() == text, f"{path} differs from furlong emit; run make emit"


def test_every_device_carries_junction_areas(monkeypatch):
    monkeypatch.chdir(ROOT)
    files = emit.views(sizing.read("tests/cases/first_cut_sizing.toml"))
    devices = 0
    for path, text in files.items():
        for line in re.findall(r"(?m)^C \{sky130_fd_pr/\w+\.sym\}.*$", text):
            devices += 1
            for key in ("ad", "as", "pd", "ps"):
                value = float(re.search(rf"\b{key}=(\S+)", line)[1])
                assert value > 0, f"{path}: {key} is not positive in {line}"
    print(f"{devices} device instances carry junction areas")
    assert devices >= 4 + 5 + 4


def test_junction_areas_follow_the_kit_symbol_for_odd_and_even_fingers():
    odd = sizing.Device("M", "pfet_01v8", 3, 0.25, 3, "conventional", 1, "stage").junctions()
    even = sizing.Device("M", "pfet_01v8", 4, 0.25, 4, "conventional", 1, "stage").junctions()
    assert odd == pytest.approx({"ad": 2 * 0.29, "as": 2 * 0.29, "pd": 4 * 1.29, "ps": 4 * 1.29})
    assert even == pytest.approx({"ad": 2 * 0.29, "as": 3 * 0.29, "pd": 4 * 1.29, "ps": 6 * 1.29})


def test_dtmos_body_is_wired_to_the_gate(monkeypatch):
    monkeypatch.chdir(ROOT)
    files = emit.views(sizing.read("tests/cases/first_cut_sizing.toml"))
    stage = files["xschem/vco_stage.sch"]
    labels = re.findall(r"C \{lab_pin\.sym\} (\S+) (\S+) .*lab=(\w+)\}", stage)
    m1 = re.search(r"C \{sky130_fd_pr/nfet_01v8\.sym\} (\S+) (\S+) .*name=M1 ", stage)
    x, y = float(m1[1]), float(m1[2])
    nets = {(float(lx) - x, float(ly) - y): net for lx, ly, net in labels}
    assert nets[(-20, 0)] == "vbn" and nets[(20, 0)] == "vbn"


def body_labels(text, device):
    """The net on the body pin of one device of an emitted schematic."""
    match = re.search(rf"C \{{sky130_fd_pr/[np]fet_01v8\.sym\}} (\S+) (\S+) .*name={device} ", text)
    x, y = float(match[1]), float(match[2])
    labels = re.findall(r"C \{lab_pin\.sym\} (\S+) (\S+) .*lab=(\w+)\}", text)
    return {(float(lx) - x, float(ly) - y): net for lx, ly, net in labels}[(20, 0)]


def test_conventional_variant_puts_every_body_on_its_rail(monkeypatch):
    monkeypatch.chdir(ROOT)
    design = sizing.read("tests/cases/first_cut_sizing.toml")
    assert design.device("M1").body == "dtmos"
    files = emit.views(sizing.variant(design, "conventional"))
    print("\n".join(sorted(files)))
    assert sorted(files) == sorted(path.replace("vco", "vco_conventional") for path in emit.views(design))
    stage, bias = files["xschem/vco_conventional_stage.sch"], files["xschem/vco_conventional_bias.sch"]
    assert [body_labels(stage, name) for name in ("M1", "M2", "M3", "M4")] == ["VSS", "VSS", "VDD", "VDD"]
    assert [body_labels(bias, name) for name in ("M12", "M13", "M14")] == ["VDD", "VDD", "VSS"]
    assert "C {vco_conventional_stage.sym}" in files["xschem/vco_conventional.sch"]
    assert "with --body conventional" in files["layout/vco_conventional_params.tcl"].splitlines()[0]


def test_dtmos_variant_wires_m1_and_m14_to_vbn(monkeypatch):
    monkeypatch.chdir(ROOT)
    files = emit.views(sizing.variant(sizing.read("design/vco/sizing.json"), "dtmos"))
    stage, bias = files["xschem/vco_dtmos_stage.sch"], files["xschem/vco_dtmos_bias.sch"]
    assert [body_labels(stage, name) for name in ("M1", "M2", "M3", "M4")] == ["vbn", "VSS", "VDD", "VDD"]
    assert [body_labels(bias, name) for name in ("M12", "M13", "M14")] == ["VDD", "VDD", "vbn"]
    assert "M15" not in bias
    assert "M1 {model nfet_01v8 w 2 l 0.5 nf 1 body dtmos stack 1}" in files["layout/vco_dtmos_params.tcl"]


def test_bias_branch_feeds_vbp_from_the_replica(monkeypatch):
    monkeypatch.chdir(ROOT)
    bias = emit.views(sizing.read("tests/cases/first_cut_sizing.toml"))["xschem/vco_bias.sch"]

    # Read drain, gate and source of each device
    def nets(device, kind):
        match = re.search(rf"C \{{sky130_fd_pr/[np]fet_01v8\.sym\}} (\S+) (\S+) .*name={device} ", bias)
        x, y = float(match[1]), float(match[2])
        labels = {(float(lx) - x, float(ly) - y): net
                  for lx, ly, net in re.findall(r"C \{lab_pin\.sym\} (\S+) (\S+) .*lab=(\w+)\}", bias)}
        return tuple(labels[emit.PINS[kind][terminal]] for terminal in "DGS")

    expected = {"M12": ("p", ("vbr", "vbr", "VDD")), "M13": ("p", ("vbn", "vbr", "VDD")),
                "M14": ("n", ("vbn", "vbn", "VSS")), "M15": ("n", ("vbp", "vbn", "VSS")),
                "M16": ("p", ("vbp", "vbp", "VDD")), "M10_1": ("n", ("vbr", "VDD", "m10_1")),
                "M11_1": ("n", ("vbr", "VCTRL", "m11_1"))}
    for device, (kind, wanted) in expected.items():
        print(f"{device}: drain, gate and source on {', '.join(nets(device, kind))}")
        assert nets(device, kind) == wanted


def test_unknown_body_variant_is_refused():
    with pytest.raises(sizing.SizingError, match="unknown body variant 'swapped'"):
        sizing.variant(sizing.read(SIZING), "swapped")
    done = subprocess.run([sys.executable, "-m", "furlong", "emit", "--body", "swapped", "--root", "/nonexistent"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 2 and "invalid choice" in done.stderr


def test_stack_repeats_instances_without_multiplier(monkeypatch):
    monkeypatch.chdir(ROOT)
    bias = emit.views(sizing.read("tests/cases/first_cut_sizing.toml"))["xschem/vco_bias.sch"]
    names = re.findall(r"name=(M1[01]_\d+) ", bias)
    design = sizing.read("tests/cases/first_cut_sizing.toml")
    assert len(names) == design.device("M10").stack + design.device("M11").stack
    assert "mult=1" in bias and not re.search(r"\bmult=(?!1\b)", bias)


def test_length_just_inside_and_just_past_the_model_range(tmp_path):
    print("L = 20 um is accepted, L = 20.01 um is refused")
    assert sizing.read(edited(tmp_path, "M10", "l", 20)).device("M10").l == 20
    with pytest.raises(sizing.SizingError, match="outside"):
        sizing.read(edited(tmp_path, "M10", "l", 20.01))
    with pytest.raises(sizing.SizingError, match="outside"):
        sizing.read(edited(tmp_path, "M2", "l", 0.14))


def test_finger_just_past_the_minimum_width(tmp_path):
    print("a 0.42 um finger is accepted, a 0.41 um finger is refused")
    assert sizing.read(edited(tmp_path, "MN1", "w", 0.42)).device("MN1").w == 0.42
    with pytest.raises(sizing.SizingError, match="finger"):
        sizing.read(edited(tmp_path, "MN1", "w", 0.41))


def test_unknown_device_is_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="unknown device 'nfet_05v0_nvt'"):
        sizing.read(edited(tmp_path, "M2", "model", '"nfet_05v0_nvt"'))


def test_garbled_and_missing_sizing_files_fail():
    with pytest.raises(sizing.SizingError, match="not a TOML file"):
        sizing.read(CASES / "sizing_garbled.toml")
    with pytest.raises(sizing.SizingError, match="no such sizing file"):
        sizing.read(CASES / "absent.toml")


def test_command_line_fails_cleanly_and_writes_nothing(tmp_path):
    done = subprocess.run([sys.executable, "-m", "furlong", "emit", "--sizing", str(CASES / "sizing_garbled.toml"),
                           "--root", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    print(done.stderr.strip())
    assert done.returncode != 0
    assert "not a TOML file" in done.stderr
    assert not any(tmp_path.iterdir())


# Check the block table through the command line

def emit_with(tmp_path, old, new):
    text = SIZING.read_text()
    assert old in text
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new))
    root = tmp_path / "root"
    done = subprocess.run([sys.executable, "-m", "furlong", "emit", "--sizing", str(path), "--root", str(root)],
                          capture_output=True, text=True, cwd=ROOT)
    print(f"{new}: exit {done.returncode} {done.stderr.strip()}")
    return done, root


@pytest.mark.parametrize("old, new", [
    ("stages = 5", "stages = 3"),
    ("stages = 5", "stages = 5"),
    ("vdd = 0.6", "vdd = 1.8"),
])
def test_emit_just_inside_each_range_writes_the_views(tmp_path, old, new):
    done, root = emit_with(tmp_path, old, new)
    assert done.returncode == 0 and (root / "xschem/vco_stage.sch").is_file()


@pytest.mark.parametrize("old, new, message", [
    ("stages = 5", "stages = 4", "'stages' = 4 must be an odd whole number of at least 3"),
    ("stages = 5", "stages = 1", "'stages' = 1 must be an odd whole number of at least 3"),
    ("stages = 5", "stages = 5.5", "'stages' = 5.5 must be an odd whole number of at least 3"),
    ("vdd = 0.6", "vdd = 1.81", "'vdd' = 1.81 V must lie above 0 V and at most 1.8 V"),
    ("vdd = 0.6", "vdd = 0", "'vdd' = 0 V must lie above 0 V and at most 1.8 V"),
    ("vdd = 0.6", 'vdd = "0.6"', "'vdd' must be a number, not '0.6'"),
])
def test_emit_just_past_each_range_fails_and_writes_nothing(tmp_path, old, new, message):
    done, root = emit_with(tmp_path, old, new)
    assert done.returncode == 1 and message in done.stderr
    assert not root.exists()


def test_stack_must_be_a_whole_number(tmp_path):
    with pytest.raises(sizing.SizingError, match="'stack' must be a whole number, not 2.5"):
        sizing.read(edited(tmp_path, "M10", "stack", 2.5))
    assert sizing.read(edited(tmp_path, "M10", "stack", 3)).device("M10").stack == 3
    print("a stack of 3 is read, a stack of 2.5 is refused")


def test_layout_script_names_the_parameters_of_a_missing_device(tmp_path):
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout/vco.tcl", tmp_path / "layout/vco.tcl")
    rows = (ROOT / "layout/vco_params.tcl").read_text().splitlines()
    (tmp_path / "layout/broken_params.tcl").write_text("\n".join(row for row in rows if " M13 " not in row) + "\n")
    rc = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    print("drawing a cell whose parameters lack M13")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "layout/vco.tcl"], cwd=tmp_path,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "VCO_CELL": "broken"})
    output = done.stdout + done.stderr
    assert "layout/broken_params.tcl has no device M13" in output, output[-2000:]
    assert not (tmp_path / "build/gds/broken.gds").exists()


def test_replica_variant_puts_m15_on_vbn(monkeypatch):
    monkeypatch.chdir(ROOT)
    design = sizing.read("tests/cases/first_cut_sizing.toml")
    bias = emit.views(sizing.variant(design, "dtmos"))["xschem/vco_dtmos_bias.sch"]
    conventional = emit.views(sizing.variant(design, "conventional"))["xschem/vco_conventional_bias.sch"]
    assert [body_labels(bias, name) for name in ("M14", "M15", "M16")] == ["vbn", "vbn", "VDD"]
    assert [body_labels(conventional, name) for name in ("M14", "M15", "M16")] == ["VSS", "VSS", "VDD"]


def test_a_replica_without_its_diode_is_refused(tmp_path):
    text = SIZING.read_text()
    path = tmp_path / "sizing.toml"
    path.write_text(re.sub(r"\[device\.M16\][^\[]*", "", text))
    with pytest.raises(sizing.SizingError, match="M15 needs M16"):
        sizing.read(path)
