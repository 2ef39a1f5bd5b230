# Tests of the transistor record reading through the decimator

import json
import pathlib
import re
import subprocess
import sys

import numpy as np

from breve import decimator, extract, model

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "decimator_record.py"
CASE = ROOT / "tests" / "cases" / "decimator_record_model.txt"
sys.path.insert(0, str(ROOT / "scripts"))

import decimator_record  # noqa: E402

LONG_CODES = 65536
LONG_WORDS = 1024


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_model_record_through_the_rtl(tmp_path):
    result = run_script(CASE, "--work", tmp_path)
    assert result.returncode == 0, result.stderr
    read = figures(result.stdout)
    assert read["codes"] == 8192 and read["words"] == 128
    assert abs(read["sndr_codes_db"] - 84.62) <= 0.01
    assert abs(read["sndr_loss_db"]) <= 0.1
    assert abs(read["tone_words_hz"] - 562.5) <= 0.01


def test_reading_keeps_the_long_record_loss():
    # The long model record at the same parameters keeps the codes' SNDR in the words, so
    # the three-copy reading of the short record must too.
    params = model.LoopParameters.from_dict(json.loads(decimator_record.MODEL_PARAMETERS.read_text()))
    long_codes = model.sine_run(params, -3.0, LONG_CODES + 64 * decimator.HELD_BACK_WORDS,
                                seed=decimator_record.MODEL_SEED)["codes"]
    long_words = decimator.decimate(long_codes, 0)[-LONG_WORDS:]
    start = long_codes.size - 64 * LONG_WORDS - decimator_record.CENTRE_CODES
    long_loss = (extract.sndr_db(long_codes[start:start + LONG_CODES])
                 - decimator.word_figures(long_words, 0)["sndr_db"])

    codes = extract.read_codes(CASE).astype(np.int64)
    words = decimator.decimate(np.tile(codes, decimator_record.REPEATS), 0)
    short_loss = extract.sndr_db(codes) - decimator.word_figures(
        decimator_record.read_record(words), 0)["sndr_db"]
    assert abs(long_loss) <= 0.05
    assert abs(short_loss - long_loss) <= 0.1


def test_short_record_is_refused(tmp_path):
    path = tmp_path / "codes.txt"
    np.savetxt(path, np.zeros(8000, dtype=int), fmt="%d")
    result = run_script(path, "--work", tmp_path)
    assert result.returncode != 0
    assert "expected 8192" in result.stderr


def test_bad_code_is_refused(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0\n1\n2\n" + "0\n" * 8189)
    result = run_script(path, "--work", tmp_path)
    assert result.returncode != 0
    assert "not a code" in result.stderr
