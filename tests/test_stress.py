"""Stress post-processor tests."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from bantos import netlist, raw, stress

CASES = Path(__file__).parent / "cases"

# Waveforms typed in for the tests: time, v(n1), v(n2), v(n3)
PFET_WORST = [(0.0, 0.0, 0.0, 0.0), (1e-6, 1.0, 1.9, 0.1), (2e-6, 0.5, 0.2, 2.3)]
NFET_WORST = [(0.0, 1.2, 2.4, 1.0), (1e-6, 1.0, 1.9, 0.1), (2e-6, 0.5, 0.2, 0.6)]


def ascii_raw(points):
    """An ngspice ASCII raw file of one transient plot over nodes n1 to n3."""
    lines = ["Title: * two thin-oxide devices under one subcircuit", "Date: typed in for a test",
             "Plotname: Transient Analysis", "Flags: real", "No. Variables: 4", f"No. Points: {len(points)}",
             "Variables:", "\t0\ttime\ttime", "\t1\tv(n1)\tvoltage", "\t2\tv(n2)\tvoltage", "\t3\tv(n3)\tvoltage",
             "Values:"]
    for index, (time, *volts) in enumerate(points):
        lines.append(f" {index}\t{time!r}")
        lines += [f"\t{value!r}" for value in volts]
    return "\n".join(lines) + "\n"


@pytest.fixture
def waves(tmp_path):
    """The typed-in waveforms as raw files, and a garbled one cut after its first point."""
    folder = tmp_path / "waves"
    folder.mkdir()
    texts = {"pfet_worst": ascii_raw(PFET_WORST), "nfet_worst": ascii_raw(NFET_WORST)}
    nfet = texts["nfet_worst"]
    texts["garbled"] = nfet[:nfet.index(" 1\t")].replace("\t2.4\n", "\t2.4x\n")
    paths = {}
    for name, text in texts.items():
        paths[name] = folder / f"{name}.raw"
        paths[name].write_text(text)
    return paths


def figures(output):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}


def run(*args, tmp_path):
    return subprocess.run([sys.executable, "-m", "bantos.stress", *map(str, args), "--table", str(tmp_path / "table.csv")],
                          capture_output=True, text=True, cwd=Path(__file__).parent.parent)


def test_flattens_hierarchy():
    devices = {device.name: device for device in netlist.devices(CASES / "stress_pair.sp")}
    assert set(devices) == {"x1.xn1", "x1.xp1"}
    assert (devices["x1.xp1"].drain, devices["x1.xp1"].gate, devices["x1.xp1"].source, devices["x1.xp1"].body) == ("n3", "n2", "n1", "n1")
    assert devices["x1.xn1"].kind == "nfet" and devices["x1.xn1"].source == "0"


def test_pfet_worst_at_last_point(tmp_path, waves):
    done = run(CASES / "stress_pair.sp", waves["pfet_worst"], tmp_path=tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["worst_v"] == pytest.approx(2.1)
    assert found["worst_gd"] == pytest.approx(2.1)
    assert found["worst_gs"] == pytest.approx(1.9)
    assert found["worst_ds"] == pytest.approx(1.8)
    assert found["worst_sb"] == pytest.approx(0.0)
    assert "x1.xp1" in done.stdout and "2.000 us" in done.stdout
    assert (tmp_path / "table.csv").read_text().split("\n")[1].startswith("x1.xp1,pfet,2.1000")


def test_nfet_worst_at_first_point(tmp_path, waves):
    done = run(CASES / "stress_pair.sp", waves["nfet_worst"], tmp_path=tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["worst_v"] == pytest.approx(2.4)
    assert found["worst_gd"] == pytest.approx(1.8)
    assert "x1.xn1" in done.stdout and "0.000 us" in done.stdout


def test_worst_over_plots_in_both_orders(tmp_path, waves):
    for order in ((waves["pfet_worst"], waves["nfet_worst"]),
                  (waves["nfet_worst"], waves["pfet_worst"])):
        done = run(CASES / "stress_pair.sp", *order, tmp_path=tmp_path)
        assert figures(done.stdout)["worst_v"] == pytest.approx(2.4)
        assert figures(done.stdout)["worst_gd"] == pytest.approx(2.1)


@pytest.mark.parametrize("netlist_file, raw_file", [
    ("absent.sp", "pfet_worst"),
    ("stress_pair.sp", "absent.raw"),
    ("stress_pair.sp", "garbled"),
    ("stress_no_device.sp", "pfet_worst"),
    ("stress_pair.sp", "loop_two_pole.sp"),
])
def test_missing_or_garbled_input_fails(tmp_path, waves, netlist_file, raw_file):
    done = run(CASES / netlist_file, waves.get(raw_file, CASES / raw_file), tmp_path=tmp_path)
    assert done.returncode != 0
    assert "worst_v" not in done.stdout


def test_missing_node_fails(tmp_path):
    text = ascii_raw(PFET_WORST).replace("v(n3)", "v(other)")
    (tmp_path / "other.raw").write_text(text)
    with pytest.raises(stress.StressError):
        stress.worst(netlist.devices(CASES / "stress_pair.sp"), raw.read(tmp_path / "other.raw"))


def test_binary_raw_matches_ascii(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nv1 a 0 pwl(0 0 1u 2)\nr1 a b 1k\nr2 b 0 3k\n.control\ntran 10n 1u\nwrite divider.raw\n"
                    "set filetype=ascii\nwrite divider_ascii.raw\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True)
    binary, ascii = raw.read(tmp_path / "divider.raw")[0], raw.read(tmp_path / "divider_ascii.raw")[0]
    assert binary.points == ascii.points > 10
    assert binary["v(b)"][-1] == pytest.approx(1.5)
    assert ascii["v(b)"][-1] == pytest.approx(1.5)


def test_phase_windows_pick_their_own_worst(tmp_path, waves):
    done = run(CASES / "stress_pair.sp", waves["pfet_worst"], "--phase", "early=0.5:1.5",
               "--phase", "late=1.5:2.5", tmp_path=tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["worst_v_early"] == pytest.approx(1.9)
    assert found["worst_v_late"] == pytest.approx(2.1)
    assert found["worst_v"] == pytest.approx(2.1)
    assert "worst_v_early from x1.xn1" in done.stdout


def test_phase_over_operating_points_only(tmp_path, waves):
    text = ascii_raw(NFET_WORST)
    op = re.sub(r"(?m)^Plotname: .*$", "Plotname: Operating Point", text)
    op = op.replace("\ttime\ttime", "\tv(n0)\tvoltage")
    (tmp_path / "op.raw").write_text(op)
    done = run(CASES / "stress_pair.sp", waves["pfet_worst"], tmp_path / "op.raw", "--phase", "dc=op",
               tmp_path=tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["worst_v_dc"] == pytest.approx(2.4)
    assert found["worst_v"] == pytest.approx(2.4)


@pytest.mark.parametrize("phase", ["early=3:4", "late=2:1", "late=a:b", "=0:1", "dc=op"])
def test_empty_or_garbled_phase_fails(tmp_path, phase, waves):
    done = run(CASES / "stress_pair.sp", waves["pfet_worst"], "--phase", phase, tmp_path=tmp_path)
    assert done.returncode != 0
    assert "worst_v_" not in done.stdout
