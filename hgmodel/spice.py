"""Running ngspice decks and reading what their control blocks print."""

import cmath
import concurrent.futures
import math
import pathlib
import subprocess

# Decks that need each other's results run in order; those that don't run side by side, at most
# this many at once, each ngspice on one thread. Three covers the model bench's widest stage (two
# sweeps of about 20 s and three noise decks of a second or two) in the time of one sweep.
PARALLEL_DECKS = 3


class SimulationError(RuntimeError):
    """A simulation that failed or left a figure out."""


def run(deck_path, timeout=600):
    """Run one deck in batch mode in its own folder; fail on any ngspice error."""
    deck_path = pathlib.Path(deck_path)
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        try:
            status = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=timeout).returncode
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck_path.name}: no result after {timeout} s") from None
    # ngspice warns of a singular matrix while it steps gmin and then converges, so
    # only errors and aborted analyses count here; a missing figure fails later.
    text = log_path.read_text(errors="replace")
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "fatal" in lowered or "aborted" in lowered \
                or "timestep too small" in lowered:
            raise SimulationError(f"{deck_path.name}: {line.strip()} (see {log_path})")
    if status != 0:
        raise SimulationError(f"{deck_path.name}: ngspice exit status {status} (see {log_path})")
    return log_path


def run_all(deck_paths, timeout=600):
    """Run independent decks side by side; the first failure, in the order given, is raised."""
    deck_paths = [pathlib.Path(path) for path in deck_paths]
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_DECKS) as pool:
        futures = [pool.submit(run, path, timeout) for path in deck_paths]
        return [future.result() for future in futures]


def parse_value(text):
    """A real number, or a complex one printed as 're,im'."""
    parts = text.strip().split(",")
    try:
        numbers = [float(part) for part in parts]
    except ValueError:
        raise SimulationError(f"{text.strip()!r} is not a number") from None
    if len(numbers) == 1:
        value = numbers[0]
    elif len(numbers) == 2:
        value = complex(numbers[0], numbers[1])
    else:
        raise SimulationError(f"{text.strip()!r} is not a number")
    if not (cmath.isfinite(value) if isinstance(value, complex) else math.isfinite(value)):
        raise SimulationError(f"{text.strip()!r} is not finite")
    return value


def read_sections(path):
    """Sections of a print file: {tag: {vector: value}}.

    A line '# tag words' opens a section, and every other line must read
    'name = value'. A tag that appears twice or a section left empty is an error.
    """
    path = pathlib.Path(path)
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error.strerror}") from None
    sections = {}
    current = None
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        if line.startswith("#"):
            current = " ".join(line[1:].split())
            if current in sections:
                raise SimulationError(f"{path}:{number}: section {current!r} appears twice")
            sections[current] = {}
            continue
        name, separator, text = line.partition("=")
        if not separator or current is None or not name.strip():
            raise SimulationError(f"{path}:{number}: not a line of 'name = value' in a section")
        try:
            sections[current][name.strip().lower()] = parse_value(text)
        except SimulationError as error:
            raise SimulationError(f"{path}:{number}: {error}") from None
    for tag, values in sections.items():
        if not values:
            raise SimulationError(f"{path}: section {tag!r} is empty")
    if not sections:
        raise SimulationError(f"{path} holds no section")
    return sections


def need(sections, tag, name):
    """One printed value, or SimulationError naming what is missing."""
    if tag not in sections:
        raise SimulationError(f"no section {tag!r}")
    values = sections[tag]
    if name not in values:
        raise SimulationError(f"section {tag!r} has no {name}")
    return values[name]
