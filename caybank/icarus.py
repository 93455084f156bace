"""The real-number model in Icarus Verilog: its parameter files, its benches and their figure lines."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "caybank.sv"

PARAMETERS = (
    "vdd_v",
    "t_wordline_ns",
    "t_wordline_off_ns",
    "amplifier_split_rate_mv_per_ps",
    "t_sense_enable_ns",
    "offset_mv",
    "offset_sigma_mv",
    "split_reference_mv",
    "t_sense_dout_rise_ns",
    "t_sense_dout_fall_ns",
    "tau_latch_ns",
    "t_sense_window_ns",
    "t_write_ns",
    "t_ready_ns",
    "t_ce_ns",
    "t_collapse_ns",
    "offset_seed",
)
INTEGERS = {"offset_seed"}

# bench: top module, source and the figure of its last line
BENCHES = {
    "check": ("caybank_tb", ROOT / "tests" / "model" / "caybank_tb.sv", "failures"),
    "reset": ("reset_tb", ROOT / "tests" / "model" / "reset_tb.sv", "unknowns"),
    "march": ("march_record", ROOT / "model" / "march_record.sv", "smallest_split_at_sae_mv"),
    "wake": ("wake_record", ROOT / "model" / "wake_record.sv", "wake_errors"),
    "access": ("access_tb", ROOT / "model" / "access_tb.sv", "access_ns"),
}

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


class IcarusError(RuntimeError):
    pass


def read_params(path):
    """Parameters from lines `name value`, with # starting a comment."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise IcarusError(f"cannot read the parameter file {path}: {error.strerror}") from None
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if len(fields) != 2:
            raise IcarusError(f"{where}: expected `name value`, got {line.strip()!r}")
        name, value = fields
        if name not in PARAMETERS:
            raise IcarusError(f"{where}: unknown parameter {name}")
        if name in params:
            raise IcarusError(f"{where}: {name} is given twice")
        try:
            number_value = int(value) if name in INTEGERS else float(value)
        except ValueError:
            raise IcarusError(f"{where}: {name} is not {'an integer' if name in INTEGERS else 'a number'}: "
                              f"{value!r}") from None
        if not math.isfinite(number_value):
            raise IcarusError(f"{where}: {name} is not finite")
        params[name] = number_value
    return params


def plusargs(params):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise IcarusError(f"parameters missing: {', '.join(missing)}")
    return [f"+{name}={params[name]!r}" for name in PARAMETERS]


def build_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "model"


def _call(command):
    try:
        return subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise IcarusError(f"{command[0]} is not installed") from None


def compile_bench(top, sources, output):
    for source in sources:
        if not Path(source).is_file():
            raise IcarusError(f"no source {source}")
    output.parent.mkdir(parents=True, exist_ok=True)
    result = _call(["iverilog", "-g2012", "-Wall", "-I", str(MODEL.parent), "-o", str(output), "-s", top]
                   + [str(s) for s in sources])
    if result.stderr:
        print(result.stderr, end="", file=sys.stderr)
    if result.returncode != 0:
        raise IcarusError(f"iverilog failed on {top} (exit {result.returncode})")
    return output


def simulate(compiled, arguments):
    """Bench output without the line of $finish."""
    result = _call(["vvp", "-n", str(compiled)] + arguments)
    if result.stderr:
        print(result.stderr, end="", file=sys.stderr)
    lines = [line for line in result.stdout.splitlines() if "$finish called" not in line]
    if result.returncode != 0:
        tail = "\n".join(lines[-5:])
        raise IcarusError(f"vvp {compiled.name} exited with {result.returncode}\n{tail}")
    return lines


def run_bench(bench, params_path, extra=()):
    """Compile and run one bench; returns its output lines and the value of its last figure."""
    top, source, figure = BENCHES[bench]
    arguments = plusargs(read_params(params_path)) + list(extra)
    compiled = compile_bench(top, [MODEL, source], build_folder() / f"{top}.vvp")
    lines = simulate(compiled, arguments)
    match = FIGURE.match(lines[-1]) if lines else None
    if not match or match.group(1) != figure:
        raise IcarusError(f"{top} did not end with its `{figure} = ` line")
    return lines, float(match.group(2))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m caybank.icarus",
                                     description="real-number model of caybank in Icarus Verilog")
    commands = parser.add_subparsers(dest="bench", required=True)
    for bench, (top, _, _) in BENCHES.items():
        command = commands.add_parser(bench, help=f"run {top}")
        command.add_argument("--params", required=True, help="parameter file, lines of `name value`")
        if bench == "march":
            command.add_argument("--seed", type=int, default=1, help="seed of the random accesses")
    arguments = parser.parse_args(argv)

    extra = [f"+seed={arguments.seed}"] if arguments.bench == "march" else []
    try:
        lines, _ = run_bench(arguments.bench, arguments.params, extra)
    except IcarusError as error:
        print(f"icarus: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    # the figure line is judged by its row, so a bench that ran to it exits 0 whatever it counted
    return 0


if __name__ == "__main__":
    sys.exit(main())
