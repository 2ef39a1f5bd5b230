# Tests of the whole-circuit code reading and the agreement deck writing

import importlib.util
import os

import numpy as np
import pytest

from breve.extract import transient_codes

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "agreement_codes.txt")
VDD = 1.8
PERIOD = 1 / 512e3

# The case's VALID rises at 3.0003 us. Until the next falling edge the code bits show the
# decision before VALID's edge (+1), then these eight decisions, then zero.
CASE_CODES = [1, 0, -1, 0, 1, 1, -1, 0]

spec = importlib.util.spec_from_file_location(
    "agreement_bench", os.path.join(ROOT, "scripts", "agreement_bench.py"))
agreement = importlib.util.module_from_spec(spec)
spec.loader.exec_module(agreement)


def edited_case(tmp_path, edit):
    table = np.loadtxt(CASE)
    edit(table)
    path = tmp_path / "agreement_codes.txt"
    np.savetxt(path, table)
    return str(path)


def test_reads_codes_from_the_edge_that_raised_valid():
    print("reading the eight codes of the case")
    valid_s, codes = transient_codes(CASE, VDD, 8)
    assert valid_s == pytest.approx(3.0003e-6, abs=1e-10)
    assert codes.tolist() == CASE_CODES


def test_run_too_short_fails():
    print("asking for two codes more than the case holds")
    with pytest.raises(ValueError, match="before code 10"):
        transient_codes(CASE, VDD, 10)


def drop_valid(table):
    table[:, 1] = 0.0


def drop_valid_late(table):
    table[table[:, 0] > 3.0003e-6 + 4.2 * PERIOD, 1] = 0.0


def clear_code0(table):
    table[:, 3] = 0.0


@pytest.mark.parametrize("edit, message", [
    (drop_valid, "VALID never rose"),
    (drop_valid_late, "VALID fell"),
    (clear_code0, "code 10 at code 2"),
])
def test_damaged_case_fails(tmp_path, edit, message):
    print(f"reading a case edited by {edit.__name__}")
    with pytest.raises(ValueError, match=message):
        transient_codes(edited_case(tmp_path, edit), VDD, 8)


def test_wrong_table_fails(tmp_path):
    path = tmp_path / "agreement_codes.txt"
    np.savetxt(path, np.loadtxt(CASE)[:, :5])

    print("reading a table of five columns")
    with pytest.raises(ValueError, match="six columns"):
        transient_codes(str(path), VDD, 8)


def test_deck_takes_signoff_files_and_the_input(tmp_path):
    with open(os.path.join(ROOT, "benches", "agreement.sp"), encoding="utf-8") as handle:
        template = handle.read()
    deck = tmp_path / "agreement.sp"

    print("writing the deck at -0.5 FS")
    agreement.write_deck(template, str(deck), -0.5, ROOT, "/run/header.spice",
                         "/run/cells.spice")
    lines = deck.read_text().splitlines()

    assert lines[0] == template.splitlines()[0]
    assert ".include /run/header.spice" in lines
    assert ".include /run/cells.spice" in lines
    assert ".param input_fs=-0.5" in lines
    assert not any(line.lower().startswith(".lib") for line in lines)
    assert not any("build/netlist" in line for line in lines)
    assert not any(line.startswith(".param vdd") for line in lines)
    assert f".include {ROOT}/spice/breve_loop.spice" in lines
    assert any(f'simulation="{ROOT}/build/cosim/breve_seq_cosim.so"' in line for line in lines)
    assert not any("$" in line for line in lines if not line.startswith("*"))
