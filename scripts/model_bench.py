# Loop model on the corner's measured parameters
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from breve import model
from breve.measure import MeasureError, measure

# Printed name and scale of each parameter
PARAMETERS = (
    ("g1", "g1", 1), ("g2", "g2", 1), ("a1", "a1", 1), ("a2", "a2", 1),
    ("gbw1_hz", "gbw1_mhz", 1e-6), ("gbw2_hz", "gbw2_mhz", 1e-6),
    ("w1", "w1", 1), ("w2", "w2", 1), ("tau_adder_s", "tau_adder_ns", 1e9),
    ("dac_plus_v", "dac_plus_v", 1), ("dac_minus_v", "dac_minus_v", 1),
    ("vth_v", "vth_mv", 1e3), ("offset_high_v", "offset_high_mv", 1e3),
    ("offset_low_v", "offset_low_mv", 1e3),
    ("delay_latch_s", "delay_latch_ns", 1e9), ("delay_driver_s", "delay_driver_ns", 1e9),
    ("delay_rhp_zero_s", "delay_rhp_zero_ns", 1e9),
    ("charge_error_plus_s", "charge_error_plus_ns", 1e9),
    ("charge_error_minus_s", "charge_error_minus_ns", 1e9),
    ("edge_slope_s", "edge_slope_ns", 1e9), ("edge_skew_s", "edge_skew_ns", 1e9),
    ("x1_limit_v", "x1_limit_v", 1), ("x2_limit_v", "x2_limit_v", 1),
    ("noise_flicker_exponent", "noise_flicker_exponent", 1),
)

EXTRAS = (
    ("r_in_ohm", "r_in_kohm", 1e-3), ("gm1_s", "gm1_us", 1e6), ("c1_f", "c1_pf", 1e12),
    ("a1_sweep", "a1_sweep", 1), ("a2_sweep", "a2_sweep", 1),
    ("int1_pm_deg", "int1_pm_deg", 1), ("int2_pm_deg", "int2_pm_deg", 1),
    ("ip_ua", "ip_ua", 1), ("in_ua", "in_ua", 1),
    ("vn_uvrms", "vn_uvrms", 1), ("vn_fit_uvrms", "vn_fit_uvrms", 1),
)


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])

    # Measure the corner
    try:
        params, extras = measure(run_dir)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    (run_dir / "parameters.json").write_text(json.dumps(params.to_dict(), indent=2) + "\n")

    # Print the parameters
    values = params.to_dict()
    for field, name, scale in PARAMETERS:
        print(f"{name} = {values[field] * scale:.6g}")
    print(f"noise_white_nv_rthz = {values['noise_white_v2_hz'] ** 0.5 * 1e9:.6g}")
    print(f"noise_flicker_uv_rthz = {values['noise_flicker_v2_hz'] ** 0.5 * 1e6:.6g}")
    for field, name, scale in EXTRAS:
        print(f"{name} = {extras[field] * scale:.6g}")
    print(f"ip_plus_in_ua = {extras['ip_ua'] + extras['in_ua']:.6g}")
    print(f"ip_minus_in_na = {(extras['ip_ua'] - extras['in_ua']) * 1e3:.6g}")

    # Run the model
    print("model: running the loop model", flush=True)
    figures = model.report(params, seed=1, codes=65536)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
