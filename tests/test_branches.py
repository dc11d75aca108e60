"""Branch split tests"""

import subprocess
from pathlib import Path

import numpy
import pytest

from furlong import branches, spice
from furlong.branches import BranchError

ROOT = Path(__file__).resolve().parents[1]
SMALL = ROOT / "tests/cases/branches_small.spice"
REPLICA = ROOT / "tests/cases/branches_replica.spice"
ROLES = {"X1": ("M12", None), "X2": ("M13", None), "X3": ("M14", None), "X4": ("M10", None), "X5": ("M10", None),
         "X6": ("M11", None), "X7": ("M4", 1), "X8": ("M3", 1), "X9": ("M2", 1), "X10": ("M1", 1),
         "X11": ("MP1", None), "X12": ("MN1", None), "X13": ("MP2", None), "X14": ("MN2", None), "X15": ("MC", None)}
BRANCHES = {
    "M12_channel": "vdd", "M12_body": "vdd", "M13_channel": "vdd", "M13_body": "vdd", "M14_channel": "vss",
    "M14_body": "vss", "M10_top": "vbp", "M10_gate": "vdd", "M10_body": "vss", "M10_channel": "vss",
    "M11_top": "vbp", "M11_gate": "vctrl", "M11_channel": "vss", "M11_body": "vss", "M4_1_channel": "vdd",
    "M4_1_body": "vdd", "M3_1_body": "vdd", "M2_1_body": "vss", "M1_1_channel": "vss", "M1_1_body": "vss",
    "MP1_channel": "vdd", "MP1_body": "vdd", "MN1_channel": "vss", "MN1_body": "vss", "MP2_channel": "vdd",
    "MP2_body": "vdd", "MN2_channel": "vss", "MN2_body": "vss", "MC_channel": "vss", "MC_body": "vss",
    "wiring_vss": "vss", "wiring_vdd": "vdd", "wiring_vctrl": "vctrl"}


def test_each_device_takes_its_role():
    devices, capacitors = branches.read_netlist(SMALL.read_text())
    print(f"read {len(devices)} devices and {len(capacitors)} capacitors")
    assert {device.name: branches.role(device) for device in devices} == ROLES


def test_every_supply_terminal_gets_its_branch():
    netlist, nets = branches.split(SMALL.read_text())
    assert nets == BRANCHES

    # Check that no device or capacitor touches a supply but through its branch
    for line in netlist.splitlines():
        words = line.split()
        if words[0].startswith("vbranch_"):
            continue
        ends = words[1:5] if words[0].startswith("X") else words[1:3]
        assert not {"vdd", "vss", "vctrl", "VDD", "VCTRL", "0"} & set(ends), line


def test_each_branch_source_has_the_sense_of_the_current_it_carries():
    # A source on VDD or a leg's top reads the current drawn into the block, one on VSS the current returned
    netlist, nets = branches.split(SMALL.read_text())
    sources = {words[0]: words[1:] for words in (line.split() for line in netlist.splitlines())
               if words[0].startswith("vbranch_")}
    assert sources["vbranch_M12_channel"] == ["VDD", "branch_M12_channel", "0"]
    assert sources["vbranch_M11_gate"] == ["VCTRL", "branch_M11_gate", "0"]
    assert sources["vbranch_M10_top"] == ["vbp", "branch_M10_top", "0"]
    assert sources["vbranch_M1_1_channel"] == ["branch_M1_1_channel", "0", "0"]


# The replica bias of DR-17, whose vbr the flat netlist names xbias_vbr

REPLICA_ROLES = {**ROLES, "X16": ("M16", None), "X17": ("M15", None)}
# The DTMOS bodies of M1, M14 and M15 sit on vbn, so they get no branch
REPLICA_BRANCHES = {
    "M12_channel": "vdd", "M12_body": "vdd", "M13_channel": "vdd", "M13_body": "vdd", "M14_channel": "vss",
    "M10_top": "xbias_vbr", "M10_gate": "vdd", "M10_body": "vss", "M10_channel": "vss",
    "M11_top": "xbias_vbr", "M11_gate": "vctrl", "M11_channel": "vss", "M11_body": "vss", "M4_1_channel": "vdd",
    "M4_1_body": "vdd", "M3_1_body": "vdd", "M2_1_body": "vss", "M1_1_channel": "vss",
    "MP1_channel": "vdd", "MP1_body": "vdd", "MN1_channel": "vss", "MN1_body": "vss", "MP2_channel": "vdd",
    "MP2_body": "vdd", "MN2_channel": "vss", "MN2_body": "vss", "MC_channel": "vss", "MC_body": "vss",
    "M16_channel": "vdd", "M16_body": "vdd", "M15_channel": "vss",
    "wiring_vss": "vss", "wiring_vdd": "vdd", "wiring_vctrl": "vctrl"}


def test_the_net_xbias_vbr_marks_the_replica_bias():
    for path, replica in ((SMALL, False), (REPLICA, True)):
        devices, capacitors = branches.read_netlist(path.read_text())
        found, roles = branches.roles(devices)
        print(f"{path.name}: replica {found}")
        assert found is replica
    assert {device.name: role for device, role in zip(devices, roles)} == REPLICA_ROLES


def test_every_supply_terminal_of_the_replica_block_gets_its_branch():
    netlist, nets = branches.split(REPLICA.read_text())
    assert nets == REPLICA_BRANCHES
    sources = {words[0]: words[1:] for words in (line.split() for line in netlist.splitlines())
               if words[0].startswith("vbranch_")}
    assert sources["vbranch_M10_top"] == ["xbias_vbr", "branch_M10_top", "0"]
    assert sources["vbranch_M16_channel"] == ["VDD", "branch_M16_channel", "0"]
    assert sources["vbranch_M15_channel"] == ["branch_M15_channel", "0", "0"]


@pytest.mark.parametrize("replica", [False, True])
def test_only_a_vctrl_gated_leg_from_the_reference_net_is_m11(replica):
    # M11 as a stack of two through xbias_m11_1 takes the role on both elements, from vbp without the replica and
    # from xbias_vbr with it, and a VCTRL-gated device on vbn, or on the reference net of the other branch, has none
    reference, other = branches.REFERENCE_NETS[replica], branches.REFERENCE_NETS[not replica]
    stack = [branches.Device("X6", "n", reference, "vctrl", "xbias_m11_1", "vss", ""),
             branches.Device("X7", "n", "xbias_m11_1", "vctrl", "vss", "vss", "")]
    found = [branches.role(device, replica) for device in stack]
    print(f"stack of M11 {branches.BIAS_BRANCHES[replica]}: {found}")
    assert found == [("M11", None), ("M11", None)]
    for drain in ("vbn", other):
        device = branches.Device("X6", "n", drain, "vctrl", "vss", "vss", "")
        with pytest.raises(BranchError, match=f"X6 .*drain {drain}.* has no role in the ring"):
            branches.role(device, replica)


@pytest.mark.parametrize("path, line, message", [
    (REPLICA, "X2 VDD vbp vbn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25", "X2 is M13 of the bias with M12 the diode"),
    (REPLICA, "X4 vbp VDD xbias_m10_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5", "X4 is M10 .* holds xbias_vbr"),
    (REPLICA, "X6 vbp VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5", "X6 is M11 .* holds xbias_vbr"),
    (SMALL, "X15 vbp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2", "X15 is M15 of the bias with the replica .* lacks"),
])
def test_a_netlist_that_mixes_the_two_bias_branches_is_refused(path, line, message):
    print(line)
    device = line.split()
    text = "\n".join(existing if existing.split()[:1] != device[:1] else line
                     for existing in path.read_text().splitlines())
    with pytest.raises(BranchError, match=f"{message}.* mixes the two bias branches"):
        branches.split(text)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X9 n1 n5 xstage1_sn", "X9 n1 n5 n2"), "X9 .* has no role"),
    (lambda text: text.replace(".subckt vco", ".subckt ring"), "0 subcircuits named vco"),
    (lambda text: text.replace("VSS VCTRL OUT\n", "VSS OUT VCTRL\n", 1), "not vdd vss vctrl out"),
    (lambda text: text.replace(".ends\n", ""), "no .ends"),
    (lambda text: text.replace("C1 n1 VSS 1.5f", "C1 n1 VSS"), "cannot read the capacitor"),
    (lambda text: text.replace("C1 n1 VSS 1.5f", "R1 n1 VSS 1k"), "neither a device nor a capacitor"),
    (lambda text: text.replace("X3 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8", "X3 vbn vbn VSS sky130_fd_pr__nfet_01v8"),
     "cannot read the device"),
])
def test_a_garbled_netlist_is_refused(change, message):
    with pytest.raises(BranchError, match=message):
        branches.split(change(SMALL.read_text()))


def test_the_deck_writes_every_branch_in_order():
    netlist, nets = branches.split(SMALL.read_text())
    text = branches.deck(Path("/header.spice"), netlist, list(nets), 0.6, 10e-15)
    assert ".include /header.spice" in text and ".param vctrl=0.6" in text and "Cload OUT 0 1e-14" in text
    assert f".include {branches.POINT}" in text
    columns = next(line for line in text.splitlines() if line.strip().startswith("wrdata")).split()[2:]
    assert columns[:5] == ["v(out)", "v(vdd)", "i(vsupply)", "v(vctrl)", "i(vcontrol)"]
    assert columns[5:] == [f"i(vbranch_{name})" for name in nets]


# A square wave at OUT of 1 kHz, 2 nA on one VDD branch and 1 nA plus a ripple of zero mean on the other

NAMES = ["M12_channel", "M4_1_channel", "M1_1_channel"]
NETS = {"M12_channel": "vdd", "M4_1_channel": "vdd", "M1_1_channel": "vss"}
CURRENTS = {"M12_channel": 2e-9, "M4_1_channel": 1e-9, "M1_1_channel": 3e-9}


def write_wave(path, names=NAMES, supply=3e-9, cycles=16):
    """The wave of the three branches above, and of no current in any other branch named."""
    time = numpy.linspace(0.0, cycles * 1e-3, cycles * 400 + 1)
    phase = (time * 1e3) % 1.0
    out = numpy.where(phase < 0.5, 0.6, 0.0)
    ripple = 0.5e-9 * numpy.sin(2 * numpy.pi * time * 1e3)
    vdd = numpy.where(time < 100e-9, 0.6 * time / 100e-9, 0.6)
    columns = [time, out, vdd, numpy.full_like(time, -supply), numpy.zeros_like(time), numpy.zeros_like(time)]
    columns += [numpy.full_like(time, CURRENTS.get(name, 0.0)) + (ripple if name == "M4_1_channel" else 0.0)
                for name in names]
    header = ["time", "v(out)", "v(vdd)", "i(vsupply)", "v(vctrl)", "i(vcontrol)"] + [f"i(vbranch_{name})" for name in names]
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in numpy.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


def test_branches_average_over_whole_cycles(tmp_path):
    write_wave(tmp_path / "branches.txt")
    point, means, supplies = branches.read_branches(tmp_path / "branches.txt", NAMES)
    print(f"{point.frequency:.6g} Hz, means {means}, supplies {supplies}")
    assert point.frequency == pytest.approx(1e3, rel=1e-3)
    assert means["M12_channel"] == pytest.approx(2e-9, rel=1e-6)
    assert means["M4_1_channel"] == pytest.approx(1e-9, rel=1e-3)
    assert supplies["vdd"] == pytest.approx(3e-9, rel=1e-6)
    branches.balance(NETS, means, supplies)


@pytest.mark.parametrize("supply", [2.99e-9, 3.01e-9])
def test_branches_that_miss_the_supply_either_way_are_refused(tmp_path, supply):
    write_wave(tmp_path / "branches.txt", supply=supply)
    point, means, supplies = branches.read_branches(tmp_path / "branches.txt", NAMES)
    with pytest.raises(BranchError, match="add up to"):
        branches.balance(NETS, means, supplies)


@pytest.mark.parametrize("miss, refused", [(0.9e-3, False), (-0.9e-3, False), (1.1e-3, True), (-1.1e-3, True)])
def test_the_balance_refuses_a_miss_just_past_its_tolerance_either_way(tmp_path, miss, refused):
    # The branches add up to 3 nA and VDD gives 3 nA (1 + miss). A miss beyond 1e-3 of VDD's current is refused, so
    # from 1.001e-3 above and 0.999e-3 below
    write_wave(tmp_path / "branches.txt", supply=3e-9 * (1 + miss))
    point, means, supplies = branches.read_branches(tmp_path / "branches.txt", NAMES)
    print(f"VDD {miss * 1e3:+.1f} per mille off the branches: {'refused' if refused else 'passes'}")
    if refused:
        with pytest.raises(BranchError, match="the branches on vdd add up to 3 nA, but the source gives"):
            branches.balance(NETS, means, supplies)
        return
    branches.balance(NETS, means, supplies)


def test_run_prints_the_frequency_in_khz(tmp_path, monkeypatch):
    # A period of 1 ms at OUT is 1 kHz, with 2 nA and 1 nA on the VDD branches of M12 and M4
    def fake(folder, name, deck, error):
        folder.mkdir(parents=True)
        names = [line.split()[0].removeprefix("vbranch_") for line in deck.splitlines() if line.startswith("vbranch_")]
        write_wave(folder / "branches.txt", names=names)

    monkeypatch.setattr(spice, "run_deck", fake)
    lines = branches.run(tmp_path / "header.spice", SMALL, tmp_path / "run", points=(0.6,))
    print("\n".join(lines))
    assert lines[0].startswith("VCTRL 0.6 V gives 1 kHz over 10 cycles from ")
    figures = dict(line.split(" = ") for line in lines[1:])
    assert float(figures["vctrl_0p6_frequency_khz"]) == pytest.approx(1.0, rel=1e-9)
    assert float(figures["vctrl_0p6_supply_na"]) == pytest.approx(3.0, rel=1e-9)
    assert float(figures["vctrl_0p6_M12_channel_na"]) == pytest.approx(2.0, rel=1e-9)
    assert float(figures["vctrl_0p6_M4_1_channel_na"]) == pytest.approx(1.0, rel=1e-9)


def test_missing_and_garbled_waves_are_refused(tmp_path):
    with pytest.raises(BranchError, match="missing"):
        branches.read_branches(tmp_path / "none.txt", NAMES)
    write_wave(tmp_path / "branches.txt", names=NAMES[:2] + ["M1_2_channel"])
    with pytest.raises(BranchError, match="columns"):
        branches.read_branches(tmp_path / "branches.txt", NAMES)
    write_wave(tmp_path / "branches.txt")
    text = (tmp_path / "branches.txt").read_text().splitlines()
    text[40] = text[40].replace("e-", "x-", 1)
    (tmp_path / "branches.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(BranchError, match="garbled"):
        branches.read_branches(tmp_path / "branches.txt", NAMES)
    write_wave(tmp_path / "branches.txt", cycles=3)
    with pytest.raises(BranchError, match="rising edges"):
        branches.read_branches(tmp_path / "branches.txt", NAMES)


def test_the_command_needs_its_inputs(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert branches.main([]) == 2
    assert "give --header" in capsys.readouterr().err


@pytest.mark.parametrize("log, status, message", [
    ("Error: &bench_vctrl: no such variable.\n", 0, "reported errors"),
    ("", 1, "stopped with status 1"),
])
def test_a_failed_ngspice_run_is_refused(tmp_path, monkeypatch, log, status, message):
    def fake(command, cwd, stdout, stderr, env):
        stdout.write(log)
        return subprocess.CompletedProcess(command, status)

    monkeypatch.setattr(spice.subprocess, "run", fake)
    with pytest.raises(BranchError, match=message):
        branches.run(tmp_path / "header.spice", SMALL, tmp_path / "run")


def test_each_run_has_one_ngspice_thread_and_the_callers_error(tmp_path, monkeypatch):
    def fake(command, cwd, stdout, stderr, env):
        assert env["SPICE_USERINIT_DIR"] == str(cwd.resolve())
        return subprocess.CompletedProcess(command, 1)

    monkeypatch.setattr(spice.subprocess, "run", fake)
    with pytest.raises(BranchError, match="stopped with status 1"):
        spice.run_deck(tmp_path / "run", "point", "* point\n.end\n", BranchError)
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    assert (tmp_path / "run" / "point.sp").read_text() == "* point\n.end\n"


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BranchError, match="ngspice is not on PATH"):
        spice.run_deck(tmp_path / "run", "point", "* point\n.end\n", BranchError)
