# Model agreement at three DC inputs
import json
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.getcwd())
from breve.extract import transient_codes, triangular_mean  # noqa: E402

FCLK = 512e3
CODES = 256
RELEASE_CLOCKS = 16
INPUTS = (("minus", -0.5), ("zero", 0.0), ("plus", 0.5))
DECK = "benches/agreement.sp"
TABLE = "agreement_codes.txt"

# ngspice goes on after some errors, so its log is read as well as its exit status
ERROR_LINE = re.compile(r"^\s*(error|fatal|.*simulation\(s\) aborted|.*timestep too small)",
                        re.I | re.M)


def progress(text):
    print(text, file=sys.stderr, flush=True)


def write_deck(template, path, input_fs, root, header, netlist):
    """The agreement deck with signoff's models and cells and one DC input."""
    benches = os.path.join(root, "benches")
    lines = []
    for line in template.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""

        # Models and leaf cells come from signoff
        if keyword == ".lib":
            lines += [f".include {header}", f".include {netlist}"]
            continue
        if keyword == ".include" and words[1].startswith("../build/"):
            continue
        if re.match(r"\.param\s+vdd\s*=", line, re.I):
            continue

        # Set the input
        if re.match(r"\.param\s+input_fs\s*=", line, re.I):
            lines.append(f".param input_fs={input_fs:g}")
            continue

        # Inline the sequencer with the project's root for d_cosim
        if keyword == ".include" and words[1] == "sequencer.inc":
            with open(os.path.join(benches, "sequencer.inc"), encoding="utf-8") as handle:
                lines += handle.read().replace("$ROOT", root).splitlines()
            continue

        # Levels and kit cells by absolute path
        if keyword == ".include":
            target = os.path.expandvars(words[1])
            lines.append(f".include {os.path.normpath(os.path.join(benches, target))}")
            continue
        lines.append(line)

    unresolved = [line for line in lines if "$" in line and not line.lstrip().startswith("*")]
    if unresolved:
        raise ValueError(f"unresolved variable in the deck: {unresolved[0]}")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


def run_transistors(work, root, header, netlist, vdd):
    """Run the three inputs in parallel and return each one's triangular mean.

    Side by side, one thread each: run one after another, they made this bench the longest
    path of a sign-off run on 8 cores (spec group 1,480 s against 1,099 s)."""
    with open(os.path.join(root, DECK), encoding="utf-8") as handle:
        template = handle.read()

    # Write and start the three runs
    runs = {}
    for name, input_fs in INPUTS:
        folder = os.path.join(work, name)
        os.makedirs(folder, exist_ok=True)
        for stale in (TABLE, "run.log"):
            if os.path.exists(os.path.join(folder, stale)):
                os.remove(os.path.join(folder, stale))
        deck = os.path.join(folder, "agreement.sp")
        write_deck(template, deck, input_fs, root, header, netlist)
        log = open(os.path.join(folder, "run.log"), "w", encoding="utf-8")
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        runs[process.pid] = (name, folder, process, log)
        progress(f"{name}: ngspice started at {input_fs:+g} FS")

    # Wait for each and keep its CPU time
    start = time.monotonic()
    status = {}
    while len(status) < len(runs):
        pid, code, usage = os.wait4(-1, 0)
        if pid not in runs:
            continue
        name, _, _, log = runs[pid]
        log.close()
        status[name] = os.waitstatus_to_exitcode(code)
        progress(f"{name}: ngspice exited {status[name]} after {time.monotonic() - start:.0f} s, "
                 f"{usage.ru_utime + usage.ru_stime:.0f} s of CPU")

    # Check each run and read its codes
    means = {}
    failures = []
    for name, folder, _, _ in runs.values():
        with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as handle:
            text = handle.read()
        error = ERROR_LINE.search(text)
        if status[name] != 0 or error:
            reason = error.group(0).strip() if error else f"exit status {status[name]}"
            failures.append(f"{name}: ngspice failed ({reason}); see {folder}/run.log")
            continue
        try:
            valid_s, codes = transient_codes(os.path.join(folder, TABLE), vdd, CODES, FCLK)
        except ValueError as error:
            failures.append(f"{name}: {error}")
            continue
        np.savetxt(os.path.join(folder, "codes.txt"), codes, fmt="%d")
        means[name] = triangular_mean(codes)
        progress(f"{name}: VALID at {valid_s * 1e6:.3f} us, {codes.size} codes, "
                 f"triangular mean {means[name]:+.5f} FS")

    if failures:
        raise RuntimeError("\n".join(failures))
    return means


def main():
    work = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    root = os.getcwd()

    # Transistor runs
    try:
        means = run_transistors(work, root, header, netlist, vdd)
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(str(error))

    # Loop model with this corner's measured parameters
    from breve.measure import measure_parameters
    from breve.model import dc_mean

    progress("measuring the loop parameters")
    parameter_dir = os.path.join(work, "parameters")
    os.makedirs(parameter_dir, exist_ok=True)
    try:
        params = measure_parameters(parameter_dir)
        with open(os.path.join(work, "parameters.json"), "w", encoding="utf-8") as handle:
            json.dump(params.to_dict(), handle, indent=2)
        model = {name: dc_mean(params, input_fs, codes=CODES, release_clocks=RELEASE_CLOCKS,
                               seed=1)
                 for name, input_fs in INPUTS}
    except Exception as error:
        sys.exit(f"loop model: {type(error).__name__}: {error}")

    # Figures
    error_pct = max(100.0 * abs(means[name] - model[name]) for name, _ in INPUTS)
    for name, _ in INPUTS:
        print(f"mean_{name}_fs = {means[name]:.5f}")
        print(f"model_{name}_fs = {model[name]:.5f}")
    print(f"error_pct_fs = {error_pct:.4f}")


if __name__ == "__main__":
    main()
