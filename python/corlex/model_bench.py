"""Model bench: block runs at one corner, their parameters, and the model's conversions in Icarus."""
import os
import re
import subprocess
import sys

import numpy as np

from corlex import model_figures, model_params
from corlex.figures import parse_figures

# One deck a block, as the block benches run it. The kick deck is rerun at each input level.
BLOCKS = ["logpair", "wlr", "integrator", "comparator"]
KICK_LEVELS_NA = [2, 6.32, 20, 63.2, 200, 632, 2000]
KICK_LINE = ".param input_na = 2"
RAMP_POINTS = 1024
LOW, HIGH = 2e-9, 2e-6
SOURCES = ["tb/corlex_model_tb.sv", "model/corlex_model.sv", "rtl/corlex_seq.sv"]


def compose(deck_text, header, netlist, root, replace=None):
    """A run deck: the bench's title line, the corner header and cells, then the bench itself."""
    lines = deck_text.splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", root)
    if replace:
        old, new = replace
        if old not in body:
            raise ValueError(f"line '{old}' not found in the deck")
        body = body.replace(old, new, 1)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def run_deck(name, text, folder):
    """Runs one deck in its own folder; any ngspice error fails the bench."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    # ngspice's notes go to stderr, which must not land inside a buffered line of stdout.
    with open(os.path.join(folder, "run.log"), "w") as log, \
            open(os.path.join(folder, "run.err"), "w") as err:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=err).returncode
    with open(os.path.join(folder, "run.log")) as handle:
        output = handle.read()
    with open(os.path.join(folder, "run.err")) as handle:
        errors = handle.read()
    if status != 0 or any(re.search(r"^\s*Error", text, re.MULTILINE) for text in (output, errors)):
        raise RuntimeError(f"{name} run failed, see {folder}/run.log and run.err")
    return output


def simulate_model(root, work, params, currents, tag, trace=False):
    """Runs the sequencer and the model over a list of input currents; returns their codes."""
    image = os.path.join(work, "model.vvp")
    if not os.path.exists(image):
        subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image] +
                       [os.path.join(root, s) for s in SOURCES], check=True)
    inputs = os.path.join(work, f"{tag}_inputs.txt")
    results = os.path.join(work, f"{tag}_codes.txt")
    np.savetxt(inputs, currents, fmt="%.9e")
    with open(os.path.join(work, f"{tag}.log"), "w") as log:
        extra = [f"+trace={os.path.join(work, tag + '_trace.txt')}"] if trace else []
        subprocess.run(["vvp", "-n", image, f"+model_params={params}", f"+inputs={inputs}",
                        f"+results={results}"] + extra, cwd=work, stdout=log,
                       stderr=subprocess.STDOUT, check=True)
    with open(results) as handle:
        return model_figures.read_results(handle.read(), len(currents))


def main():
    root = os.getcwd()
    work = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]

    # BLOCK RUNS
    logs = {}
    for block in BLOCKS:
        with open(os.path.join(root, "benches", f"{block}.sp")) as handle:
            deck = compose(handle.read(), header, netlist, root)
        logs[block] = run_deck(block, deck, os.path.join(work, block))
    kicks = {}
    with open(os.path.join(root, "benches", "kick.sp")) as handle:
        kick_deck = handle.read()
    for level in KICK_LEVELS_NA:
        deck = compose(kick_deck, header, netlist, root, (KICK_LINE, f".param input_na = {level}"))
        kicks[level] = run_deck(f"kick at {level} nA", deck, os.path.join(work, f"kick_{level}n"))

    # PARAMETERS
    values = model_params.scalars(parse_figures(logs["integrator"]),
                                  parse_figures(logs["comparator"]), parse_figures(logs["wlr"]))
    params = os.path.join(work, "model_params.txt")
    model_params.write_parameters(params, corner, values, model_params.logpair_table(logs["logpair"]),
                                  model_params.wlr_table(logs["wlr"]),
                                  model_params.kick_table(kicks))

    # MODEL CONVERSIONS
    ramp = model_figures.log_ramp(LOW, HIGH, RAMP_POINTS)
    _, ramp_codes = simulate_model(root, work, params, ramp, "ramp")
    dnl, inl = model_figures.linearity(ramp, ramp_codes)
    seven = model_figures.log_ramp(LOW, HIGH, 7)
    _, seven_codes = simulate_model(root, work, params, seven, "seven", trace=True)

    print(f"dnl_lsb = {dnl:.3f}")
    print(f"inl_lsb = {inl:.3f}")
    print(f"monotonic = {model_figures.monotonic(seven_codes)}")
    print(f"span_codes = {model_figures.span(seven_codes)}")
    for current, code in zip(seven, seven_codes):
        label = f"{float(f'{current * 1e9:.3g}'):g}".replace(".", "p")
        print(f"code_{label}n = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
