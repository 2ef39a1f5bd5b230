# Tests of the extracted-netlist merge

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "merge_extracted.py"
CASES = ROOT / "tests" / "cases"


def run_merge(netlist, output):
    print(f"merging {netlist.name}")
    return subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(output)],
                          capture_output=True, text=True)


def devices(path):
    """Instance lines by name, as (nets, model, parameters)."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        split = next(i for i, word in enumerate(words) if "=" in word)
        parameters = dict(word.split("=") for word in words[split:])
        found[words[0]] = (words[1:split - 1], words[split - 1], parameters)
    return found


@pytest.fixture(scope="module")
def merged(tmp_path_factory):
    output = tmp_path_factory.mktemp("merge") / "small.spice"
    result = run_merge(CASES / "extracted_small.spice", output)
    assert result.returncode == 0, result.stderr
    return result, output


def test_parallel_set_merged(merged):
    _, output = merged
    nets, model, parameters = devices(output)["X0"]
    assert nets == ["OUT", "INP", "TAIL", "VSS"]
    assert model == "sky130_fd_pr__nfet_01v8_lvt"
    assert parameters["m"] == parameters["mult"] == "3"
    assert (parameters["w"], parameters["l"]) == ("12.5", "2")
    assert "X1" not in devices(output) and "X2" not in devices(output)


def test_junctions_averaged_after_swap(merged):
    _, output = merged
    parameters = devices(output)["X0"][2]

    # Take X1's source as its drain, because it is drawn the other way round
    expected = {
        "ad": (1.8125 + 0.9 + 0.6) / 3,
        "as": (1.8125 + 3.625 + 1.8125) / 3,
        "pd": (12.79 + 7 + 4.6) / 3,
        "ps": (12.79 + 25.58 + 12.79) / 3,
    }
    for key, number in expected.items():
        assert float(parameters[key]) == pytest.approx(number, rel=1e-8)


def test_shorted_dummies_dropped(merged):
    result, output = merged
    found = devices(output)
    assert "X3" not in found and "X4" not in found
    assert "2 shorted dummies dropped" in result.stdout


def test_different_net_or_size_kept_apart(merged):
    _, output = merged
    found = devices(output)
    for name in ("X5", "X6", "X7"):
        assert name in found
        assert "m" not in found[name][2] and "mult" not in found[name][2]
    assert found["X5"][0] == ["OUT", "INP", "VSS", "VSS"]
    assert found["X6"][2]["l"] == "1"
    assert found["X7"][1] == "sky130_fd_pr__nfet_01v8"


def test_resistors_and_capacitors_kept(merged):
    _, output = merged
    text = output.read_text()
    assert "X8 net_1 net_2 VSS sky130_fd_pr__res_high_po_0p35 l=26.1" in text
    assert "Cw0 INP OUT 1.88094e-15" in text
    assert "Cw1 OUT VSS 2.5f" in text
    assert ".subckt small VDD VSS INP OUT TAIL" in text and ".ends small" in text


def test_counts_reported(merged):
    result, _ = merged
    assert "6 MOSFETs merged into 4 instances" in result.stdout
    assert "2 capacitors kept" in result.stdout


GARBLED = {
    "parameter without value": None,
    "unknown element": "M9 OUT INP TAIL VSS nmos w=1 l=1",
    "three-terminal MOSFET": "X9 OUT INP TAIL sky130_fd_pr__nfet_01v8 w=1 l=1",
    "bad number": "X9 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8 w=1x l=1",
    "capacitor without value": "Cw9 OUT VSS",
    "already multiplied": "X9 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=2",
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_netlist_refused(case, tmp_path):
    if GARBLED[case] is None:
        netlist = CASES / "extracted_garbled.spice"
    else:
        netlist = tmp_path / "garbled.spice"
        text = (CASES / "extracted_small.spice").read_text()
        netlist.write_text(text.replace(".ends small", GARBLED[case] + "\n.ends small"))
    output = tmp_path / "merged.spice"
    result = run_merge(netlist, output)
    assert result.returncode != 0
    assert "merge_extracted:" in result.stderr
    assert not output.exists()
