import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path
from typing import NamedTuple

import jinja2

from waitcalsizer import kit
from waitcalsizer.errors import ToolError

# Catches a hung ngspice only. Every run is sized by its point, sample or step count.
HANG_GUARD_S = 600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
FAULT_LINE = re.compile(r"\berror\b|failed|no such|not a valid|ignored|too small|singular|abort", re.IGNORECASE)
LOGS = ("ngspice.log", "ngspice.err")
# the notes of an operating point that converged by gmin or source stepping; a failed step says so otherwise
STEPPING_NOTE = re.compile(
    r"^Note: (Starting (dynamic |spice3 |true )?(gmin|source) stepping|((dynamic|spice3|true) )?(gmin|source) stepping completed)$",
    re.IGNORECASE,
)
# When every stepping fails, ngspice finds the operating point of a transient by a pseudo-transient run. Those
# warnings pass only where the run then reports that operating point as found.
STEPPING_FAILED = re.compile(r"^Warning: ((dynamic|spice3|true) )?(gmin|source) stepping failed$", re.IGNORECASE)
TRANSIENT_OP = re.compile(r"^Note: Transient op (started|finished successfully)$", re.IGNORECASE)
TRANSIENT_OP_FOUND = "Note: Transient op finished successfully"


class RunError(ToolError, RuntimeError):
    pass


class Run(NamedTuple):
    values: dict
    seconds: float
    folder: Path
    output: str  # what ngspice printed


# DECKS

def render(bench_dir: Path, template: str, **values) -> str:
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(bench_dir), undefined=jinja2.StrictUndefined, keep_trailing_newline=True
    )
    return environment.get_template(template).render(**values)


# RUNS

def run_deck(deck: str, folder, names=(), ngspice: str = "ngspice", name: str = "deck.cir", stale=(), guard_s: float = HANG_GUARD_S) -> Run:
    """Runs one deck in its own folder on one thread and reads the results asked for from what it printed."""
    folder = Path(folder)
    source = folder / name
    program = shutil.which(ngspice)
    if program is None:
        raise RunError(f"{source}: {ngspice} is not found on PATH")

    folder.mkdir(parents=True, exist_ok=True)
    for old in (name, *LOGS, *stale):
        (folder / old).unlink(missing_ok=True)
    source.write_text(deck)
    # ngspice-45 starts two threads whatever OMP_NUM_THREADS says, so the run's copy of the kit's
    # .spiceinit ends with the one setting that holds it to one
    shutil.copyfile(kit.spiceinit(), folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")

    environment = dict(os.environ, PDK_ROOT=str(kit.pdk_root().parent), PDK=kit.KIT_NAME, OMP_NUM_THREADS="1")
    start = time.perf_counter()
    try:
        process = subprocess.run(
            [program, "-b", name], cwd=folder, env=environment, capture_output=True, text=True, timeout=guard_s
        )
    except subprocess.TimeoutExpired:
        raise RunError(f"{source}: ngspice did not end within {guard_s:g} s") from None
    seconds = time.perf_counter() - start
    (folder / "ngspice.log").write_text(process.stdout)
    (folder / "ngspice.err").write_text(process.stderr)

    if process.returncode != 0:
        output = _first_lines(process.stderr or process.stdout)
        raise RunError(f"{source}: ngspice exited with {process.returncode}: {output}")
    found = any(line.strip().lower() == TRANSIENT_OP_FOUND.lower() for line in process.stderr.splitlines())
    allowed = (STEPPING_NOTE, STEPPING_FAILED, TRANSIENT_OP) if found else (STEPPING_NOTE,)
    unexpected = [line for line in process.stderr.splitlines() if line.strip() and not any(rule.match(line.strip()) for rule in allowed)]
    if unexpected:
        raise RunError(f"{source}: ngspice wrote to stderr: {_first_lines(chr(10).join(unexpected))}")
    faults = [line.strip() for line in process.stdout.splitlines() if FAULT_LINE.search(line)]
    if faults:
        raise RunError(f"{source}: ngspice reported: {'; '.join(faults[:3])}")
    return Run(parse_results(process.stdout, names, source), seconds, folder, process.stdout)


def _first_lines(text: str, count: int = 3) -> str:
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return "; ".join(lines[:count]) or "(no output)"


# RESULTS

def parse_results(text: str, names, source="ngspice output") -> dict[str, float]:
    """Values of the `name = number` lines for every name asked for, each printed exactly once.

    A line that starts like a wanted name, less any trailing count, but does not read as one fails too.
    A result for a sample that was not asked for, or one in a form the pattern misses, is never passed over.
    """
    wanted = list(names)
    prefixes = tuple({name.rstrip("0123456789") for name in wanted})
    found: dict[str, list[str]] = {name: [] for name in wanted}
    for line in text.splitlines():
        match = RESULT_LINE.match(line)
        if match and match.group(1) in found:
            found[match.group(1)].append(match.group(2).strip())
        elif line.strip().startswith(prefixes):
            raise RunError(f"{source}: unparsed line {line.strip()!r}")
    return {name: _value(name, found[name], source) for name in wanted}


def _value(name: str, texts: list[str], source) -> float:
    if not texts:
        raise RunError(f"{source}: result {name} is missing")
    if len(texts) > 1:
        raise RunError(f"{source}: result {name} is printed {len(texts)} times")
    text = texts[0]
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is not None and not math.isfinite(value):
        raise RunError(f"{source}: result {name} is not a number: {text!r} is not finite")
    if value is None or not re.fullmatch(NUMBER, text):
        raise RunError(f"{source}: result {name} is not a number: {text!r}")
    return value
