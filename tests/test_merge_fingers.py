import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"

spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

# Three fingers of one pair device, drain and source swapping, a dummy and a wire capacitor
NETLIST = """* test cell
.subckt cell ip in ti vss
X0 ip in ti vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.13u pre_layout=0
X1 ti in ip vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=4u l=0.13u pre_layout=0
X2 ip in ti vss sg13_lv_nmos ad=3p pd=8u as=2p ps=6u w=4u l=0.13u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u pre_layout=0
X4 in ip ti vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u pre_layout=0
Cw0 ip vss 1e-15
.ends cell
"""


def devices(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("X"):
            values = dict(item.split("=") for item in fields[6:])
            found[tuple(fields[1:5])] = values
    return found


def test_fingers_become_one_device_with_m():
    merged = devices(merge_fingers.merge(NETLIST.splitlines(keepends=True)))
    pair = merged[("ip", "in", "ti", "vss")]
    assert pair["m"] == "3"
    assert pair["w"] == "4u"
    # ip holds 1p + 1p + 3p over three fingers, ti holds 2p + 2p + 2p
    assert float(pair["ad"]) == pytest.approx(5e-12 / 3)
    assert float(pair["as"]) == pytest.approx(2e-12)
    assert float(pair["pd"]) == pytest.approx(16e-6 / 3)
    assert float(pair["ps"]) == pytest.approx(6e-6)


def test_other_gate_stays_apart_and_dummy_is_dropped():
    merged = devices(merge_fingers.merge(NETLIST.splitlines(keepends=True)))
    assert merged[("in", "ip", "ti", "vss")]["m"] == "1"
    assert ("vss", "vss", "vss", "vss") not in merged
    assert len(merged) == 2


# Varactor fingers with drain and source on vtune, as Magic gives them: one finger holds the rest
VARACTOR = """* varactor
.subckt cell vtune vg vss
X0 vtune vg vtune vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.5u pre_layout=0
X1 vtune vg vtune vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.5u pre_layout=0
X2 vtune vg vtune vss sg13_lv_nmos ad=0.68p pd=4.68u as=1.2p ps=8u w=2u l=0.5u pre_layout=0
.ends cell
"""


def test_varactor_keeps_its_junction_sums():
    merged = devices(merge_fingers.merge(VARACTOR.splitlines(keepends=True)))
    varactor = merged[("vtune", "vg", "vtune", "vss")]
    count = int(varactor["m"])
    assert count == 3
    assert count * (float(varactor["ad"]) + float(varactor["as"])) == pytest.approx(2.64e-12, rel=1e-5)
    assert count * (float(varactor["pd"]) + float(varactor["ps"])) == pytest.approx(17.44e-6, rel=1e-5)
    assert varactor["ad"] == varactor["as"]


# MOS capacitor fingers with drain, source and bulk on vss, as Magic gives them
MOS_CAPACITOR = """* decoupling
.subckt cell vbv vss
X0 vss vbv vss vss sg13_lv_nmos ad=3.4p pd=20.68u as=0.8n ps=6.9m w=10u l=30u pre_layout=0
X1 vss vbv vss vss sg13_lv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=30u pre_layout=0
.ends cell
"""


def test_mos_capacitor_is_kept_and_merged():
    merged = devices(merge_fingers.merge(MOS_CAPACITOR.splitlines(keepends=True)))
    capacitor = merged[("vss", "vbv", "vss", "vss")]
    assert capacitor["m"] == "2"
    assert capacitor["l"] == "30u"
    assert 2 * (float(capacitor["ad"]) + float(capacitor["as"])) == pytest.approx(805.3e-12, rel=1e-5)
    assert 2 * (float(capacitor["pd"]) + float(capacitor["ps"])) == pytest.approx(6931.06e-6, rel=1e-5)


def test_capacitors_kept():
    lines = merge_fingers.merge(NETLIST.splitlines(keepends=True))
    assert "Cw0 ip vss 1e-15\n" in lines


def run(tmp_path, text):
    source = tmp_path / "in.spice"
    source.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)


def test_garbled_number_fails(tmp_path):
    result = run(tmp_path, NETLIST.replace("ad=3p", "ad=3q"))
    assert result.returncode == 1
    assert "cannot read the number" in result.stderr


def test_no_subcircuit_fails(tmp_path):
    result = run(tmp_path, "* nothing here\n")
    assert result.returncode == 1
    assert "holds no subcircuit" in result.stderr


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
