"""Behavioural view coefficients"""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from breve.model import EDGE_FLOOR_V, EDGE_REFERENCE_V, LoopParameters, clock_steps  # noqa: E402

VIEW = ROOT / "behavioural" / "breve_loop_behavioural.sv"
DEFAULT_PARAMETERS = ROOT / "tests" / "cases" / "loop_parameters_typical.json"
BEGIN = "    // Begin generated coefficients\n"
END = "    // End generated coefficients\n"
INDENT = "    "


def literal(value):
    # repr gives the shortest decimal that reads back as the same double
    return repr(float(value))


def array(name, values):
    # Five values a line, so a matrix reads one row a line
    values = [literal(value) for value in values]
    rows = [", ".join(values[start:start + 5]) for start in range(0, len(values), 5)]
    body = f",\n{INDENT * 3}".join(rows)
    return f"{INDENT * 2}{name} = '{{\n{INDENT * 3}{body}}};\n"


def block(params, source):
    (early_state, early_input), (late_state, late_input) = clock_steps(params)
    lines = [
        BEGIN,
        f"{INDENT}// Written by scripts/behavioural_coefficients.py from {source}.\n",
        f"{INDENT}// Run the script again rather than editing these lines.\n",
        f"{INDENT}localparam real THRESHOLD_HIGH = {literal(params.vth_v + params.offset_high_v)};\n",
        f"{INDENT}localparam real THRESHOLD_LOW = {literal(-params.vth_v + params.offset_low_v)};\n",
        f"{INDENT}localparam real DAC_PLUS = {literal(params.dac_plus_v)};\n",
        f"{INDENT}localparam real DAC_MINUS = {literal(params.dac_minus_v)};\n",
        f"{INDENT}localparam real OMEGA1 = {literal(params.g1 / params.period_s)};\n",
        f"{INDENT}localparam real CHARGE_PLUS = {literal(params.charge_error_plus_s)};\n",
        f"{INDENT}localparam real CHARGE_MINUS = {literal(params.charge_error_minus_s)};\n",
        f"{INDENT}localparam real EDGE_SLOPE = {literal(params.edge_slope_s)};\n",
        f"{INDENT}localparam real EDGE_SKEW = {literal(params.edge_skew_s)};\n",
        f"{INDENT}localparam real EDGE_REFERENCE = {literal(EDGE_REFERENCE_V)};\n",
        f"{INDENT}localparam real EDGE_FLOOR = {literal(EDGE_FLOOR_V)};\n",
        f"{INDENT}localparam real X1_LIMIT = {literal(params.x1_limit_v)};\n",
        f"{INDENT}localparam real X2_LIMIT = {literal(params.x2_limit_v)};\n",
        "\n",
        f"{INDENT}real early_state [0:24];\n",
        f"{INDENT}real early_input [0:4];\n",
        f"{INDENT}real early_dac [0:4];\n",
        f"{INDENT}real late_state [0:24];\n",
        f"{INDENT}real late_input [0:4];\n",
        f"{INDENT}real late_dac [0:4];\n",
        "\n",
        f"{INDENT}initial begin\n",
        array("early_state", early_state.ravel()),
        array("early_input", early_input[:, 0]),
        array("early_dac", early_input[:, 1]),
        array("late_state", late_state.ravel()),
        array("late_input", late_input[:, 0]),
        array("late_dac", late_input[:, 1]),
        f"{INDENT}end\n",
        END,
    ]
    return "".join(lines)


def main():
    parser = argparse.ArgumentParser(
        description="Write the loop coefficients between the markers of the behavioural view.")
    parser.add_argument("parameters", nargs="?", type=Path, default=DEFAULT_PARAMETERS)
    parser.add_argument("--view", type=Path, default=VIEW,
                        help="view to write, by default the committed one")
    parser.add_argument("--check", action="store_true",
                        help="compare only, and exit non-zero when the view is out of date")
    args = parser.parse_args()

    params = LoopParameters.from_dict(json.loads(args.parameters.read_text()))
    path = args.parameters.resolve()
    source = path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)
    text = args.view.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        sys.exit(f"behavioural_coefficients: {args.view} needs exactly one pair of markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    updated = head + block(params, source) + tail

    if args.check:
        if updated != text:
            sys.exit("behavioural_coefficients: the coefficients in the view are out of date")
        print(f"behavioural_coefficients: coefficients match {source}")
        return
    args.view.write_text(updated)
    print(f"behavioural_coefficients: wrote coefficients from {source} into {args.view}")


if __name__ == "__main__":
    main()
