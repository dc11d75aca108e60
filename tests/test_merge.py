"""Finger merging tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from furlong import merge

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/combined/sky130.lib.spice")


def devices(text):
    return [line for line in text.split("\n") if line.startswith("X")]


def test_parallel_fingers_become_one_device_in_either_orientation():
    merged = merge.merge((CASES / "extracted_fingers.spice").read_text())
    found = devices(merged)
    print("\n".join(found))
    assert len(found) == 4
    pfet = next(line for line in found if "pfet" in line)
    assert "w=1 " in pfet and pfet.endswith("mult=4 m=4")
    values = {key: float(value) * 4 for key, value in re.findall(r"(\w+)=(\S+)", pfet)}
    # X0 and X2 have their drain on VDD, X1 and X3 on OUT, so each side collects one set of areas.
    drain_side = pfet.split()[1]
    assert drain_side == "VDD"
    assert values["ad"] == pytest.approx(0.145 + 0.145 + 0.145 + 0.145)
    assert values["as"] == pytest.approx(0.29 + 0.145 + 0.145 + 0.29)
    assert values["pd"] == pytest.approx(4 * 1.29)
    assert values["ps"] == pytest.approx(2 * 2.58 + 2 * 1.29)


def test_series_devices_and_capacitors_stay_apart():
    merged = merge.merge((CASES / "extracted_fingers.spice").read_text())
    nfets = [line for line in devices(merged) if "nfet" in line]
    assert len(nfets) == 3
    assert all(line.endswith("mult=1 m=1") for line in nfets)
    assert "Cw0 OUT VSS 1.5e-15" in merged and "Cw1 IN OUT 2e-16" in merged


def test_garbled_and_empty_netlists_fail():
    with pytest.raises(merge.MergeError, match="cannot read"):
        merge.merge((CASES / "extracted_garbled.spice").read_text())
    with pytest.raises(merge.MergeError, match="no sky130 MOSFET"):
        merge.merge("* nothing\n.subckt cell A B\n.ends cell\n")


def test_command_line_leaves_no_output_on_error(tmp_path):
    target = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, "-m", "furlong.merge", str(CASES / "extracted_garbled.spice"), str(target)],
                          capture_output=True, text=True, cwd=ROOT)
    print(done.stderr.strip())
    assert done.returncode == 1 and not target.exists()
    done = subprocess.run([sys.executable, "-m", "furlong.merge", str(tmp_path / "absent.spice"), str(target)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1 and "missing" in done.stderr and not target.exists()


@pytest.mark.skipif(not LIBRARY.is_file(), reason="needs the SKY130 models under PDK_ROOT")
def test_merged_device_carries_the_same_current_as_its_fingers(tmp_path):
    """A second simulation: the four pfet fingers and their merged device at ss and -40 C, where the kit's
    wrapper shifts the threshold by the instance's width."""
    fingers = (CASES / "extracted_fingers.spice").read_text()
    merged = merge.merge(fingers).replace(".subckt cell", ".subckt merged").replace(".ends cell", ".ends merged")
    deck = "\n".join([
        "* merged against separate fingers", f".lib {LIBRARY} ss", ".temp -40",
        fingers, merged,
        "vdd vdd 0 0.6", "vin in 0 0.05", "va a 0 0.3", "vb b 0 0.3",
        "x1 vdd 0 in a cell", "x2 vdd 0 in b merged",
        ".control", "op", "let fingers=abs(i(va))", "let merged=abs(i(vb))", "print fingers", "print merged", ".endc", ".end"])
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    values = {key: float(value) for key, value in re.findall(r"(?m)^(fingers|merged) = (\S+)", done.stdout)}
    print(values)
    assert set(values) == {"fingers", "merged"}, done.stdout[-500:]
    assert values["fingers"] > 0
    assert values["merged"] == pytest.approx(values["fingers"], rel=0.01)
