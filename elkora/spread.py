import argparse
import os
import re
import subprocess
import sys

from . import files, models
from .characterise import (FAULT, ROOT, SPICEINIT, CharacteriseError, corners, model_lines, pdk_root,
                           subcircuit_ports)
from .tech import TechError

BENCH = ROOT / "benches" / "spread.sp"
EXTRACTED = ROOT / "build" / "extracted"
FOLDER = ROOT / "build" / "spread"
CELLS = ("elkora__inv_1", "elkora__tiehilo_1", "elkora__decap_4")
FIGURES = ("tie_hi_drop", "tie_lo_rise", "inv_vm", "inv_vm_frac", "decap_c")
TYPICAL = "tt_025C_3v30"
FIVE_VOLT = "tt_025C_5v00"
SWITCH_OFF, SWITCH_ON = ".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"
END = "spread end"
TIMEOUT = 600                           # s for one ngspice process
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class SpreadError(RuntimeError):
    pass


def deck_text(bench, corner, netlists, root, mismatch=False):
    """A runnable deck from a bench: its title, the corner's models, temperature and supply, the extracted cells,
    the bench's body and a line that marks the end of the run."""
    lines = files.text(bench, SpreadError, "bench").splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise SpreadError(f"{bench} does not end with .end")
    try:
        models = model_lines(corner["process"], root)
        for path in netlists:
            subcircuit_ports(path, path.stem)
    except CharacteriseError as error:
        raise SpreadError(str(error)) from None
    if mismatch:
        if SWITCH_OFF not in models:
            raise SpreadError(f"section {corner['process']} of the models has no line {SWITCH_OFF}")
        models = [SWITCH_ON if line == SWITCH_OFF else line for line in models]
    text = [lines[0], "", "* MODELS", *models, f".temp {corner['temp']}", f".param vdd={corner['vdd']}", "",
            "* CELLS", *(f".include {path.resolve()}" for path in netlists), *lines[1:-1], "",
            ".control", f'echo "{END}"', ".endc", ".end"]
    return "\n".join(text) + "\n"


def simulate(folder, deck, seeds=(), timeout=TIMEOUT):
    """ngspice's output for a deck, run once, or once for each seed with the mismatch drawn from that seed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "run.log").unlink(missing_ok=True)
    if seeds:
        (folder / "sample.sp").write_text(deck)
        driver = ["* one run of sample.sp for each seed", ".control"]
        for seed in seeds:
            driver += [f"setseed {seed}", "source sample.sp"]
        (folder / "deck.sp").write_text("\n".join(driver + [".endc", ".end"]) + "\n")
    else:
        (folder / "deck.sp").write_text(deck)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                                 text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpreadError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpreadError(f"ngspice ran for more than {timeout} s in {folder}") from None
    output = process.stdout + process.stderr
    (folder / "run.log").write_text(output)
    if process.returncode != 0:
        raise SpreadError(f"ngspice exited with {process.returncode}, see {folder / 'run.log'}")
    return output


def figures(text, names, runs=1):
    """The named figures of each run from its "name = number" lines. An ngspice error, a garbled or repeated
    figure, a run without one of them and output that stops before the last run's end marker all fail."""
    lines = [line.strip() for line in text.splitlines()]
    faults = [line for line in lines if FAULT.search(line)]
    if faults:
        more = f" (and {len(faults) - 1} more)" if len(faults) > 1 else ""
        raise SpreadError(f"ngspice reported: {faults[0]}{more}")
    found, current = [], {}
    for line in lines:
        if line == END:
            missing = [name for name in names if name not in current]
            if missing:
                raise SpreadError(f"run {len(found) + 1} printed no {', '.join(missing)}")
            found.append(current)
            current = {}
            continue
        words = re.split(r"[\s=]", line, maxsplit=1)
        if words[0] not in names:
            continue
        match = FIGURE.match(line)
        if not match or not NUMBER.match(match.group(2)):
            raise SpreadError(f"unreadable figure: {line}")
        if match.group(1) in current:
            raise SpreadError(f"run {len(found) + 1} printed {match.group(1)} twice")
        current[match.group(1)] = float(match.group(2))
    if current or len(found) != runs:
        raise SpreadError(f"ngspice output stops after {len(found)} of {runs} runs")
    return found


def run(corner_name=TYPICAL, seeds=(), folder=None, bench=None, extracted=None):
    """The bench's figures on the extracted cells at one corner: one run, or one for each seed with mismatch."""
    bench, extracted = bench or BENCH, extracted or EXTRACTED
    try:
        known = corners()
        root = pdk_root()
    except CharacteriseError as error:
        raise SpreadError(str(error)) from None
    if corner_name not in known:
        raise SpreadError(f"no corner {corner_name} in the limits")
    corner = known[corner_name]
    if seeds:
        mismatch_terms(corner, root)
    folder = folder or FOLDER / (f"{corner_name}_mismatch" if seeds else corner_name)
    netlists = [extracted / f"{name}.spice" for name in CELLS]
    try:
        deck = deck_text(bench, corner, netlists, root, mismatch=bool(seeds))
    except CharacteriseError as error:
        raise SpreadError(str(error)) from None
    output = simulate(folder, deck, seeds)
    try:
        return figures(output, FIGURES, len(seeds) or 1)
    except SpreadError as error:
        raise SpreadError(f"{error} (see {folder / 'run.log'})") from None


def mismatch_terms(corner, root):
    """Refuses models in which some device has no mismatch term, since every seed would then give the same run."""
    try:
        _, problems = models.check(root, [corner["process"]])
    except (models.ModelError, CharacteriseError, TechError) as error:
        raise SpreadError(str(error)) from None
    if problems:
        more = f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""
        raise SpreadError(f"runs with mismatch need mismatch terms, but {problems[0]}{more}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elkora.spread")
    parser.add_argument("--corner", default=TYPICAL,
                        help="a corner of signoff/elkora.toml or the files it includes")
    parser.add_argument("--seeds", type=int, default=0, help="runs with mismatch, seeded 1 to N")
    arguments = parser.parse_args(argv)
    try:
        if arguments.seeds < 0:
            raise SpreadError(f"--seeds {arguments.seeds} is negative, and 0 gives one run without mismatch")
        found = run(arguments.corner, tuple(range(1, arguments.seeds + 1)))
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    for index, values in enumerate(found, 1):
        label = f"seed {index}: " if arguments.seeds else ""
        print(label + " ".join(f"{name} = {values[name]:.6g}" for name in FIGURES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
