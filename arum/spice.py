import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from . import kits
from .errors import ArumError

HANG_GUARD_S = 900

RESULT = re.compile(r"^\s*([a-z_][\w.]*(?:\[\d+\])?)\s*=(.*)$", re.IGNORECASE)

FAILURES = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"vector .* is not available", re.IGNORECASE),
    re.compile(r"\bmeas(?:ure)?\b.*\bfailed\b", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"no simulations run", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"iteration limit reached", re.IGNORECASE),
    re.compile(r"unknown (?:subckt|model|parameter)", re.IGNORECASE),
)


class SpiceError(ArumError):
    pass


@dataclass
class Deck:
    name: str
    text: str
    needs: tuple = ()


@dataclass
class Result:
    deck: str
    values: dict = field(default_factory=dict)
    log: str = ""

    def __getitem__(self, name):
        try:
            return self.values[name.lower()]
        except KeyError:
            raise SpiceError(f"deck {self.deck}: ngspice printed no value for {name}; see {self.log}") from None

    def __contains__(self, name):
        return name.lower() in self.values


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def failure_lines(output, count=3):
    lines = [line.strip() for line in output.splitlines()
             if any(pattern.search(line) for pattern in FAILURES)]
    return " / ".join(repr(line) for line in lines[:count])


def parse(deck, output, log=""):
    """Values from `name = number` lines, with ngspice's own failure lines raised."""
    where = f"; see {log}" if log else ""
    failures = failure_lines(output)
    if failures:
        raise SpiceError(f"deck {deck}: ngspice reported {failures}{where}")

    values = {}
    for line in output.splitlines():
        match = RESULT.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        fields = match.group(2).split()

        # meas prints "name = value" and may follow it with "at= x" or "targ= x trig= y"
        if len(fields) > 1 and not re.match(r"[a-z]+=", fields[1], re.IGNORECASE):
            raise SpiceError(f"deck {deck}: cannot read {line.strip()!r} as one value{where}")
        try:
            values[name] = number(fields[0])
        except (ValueError, IndexError):
            raise SpiceError(f"deck {deck}: {name} = {match.group(2).strip()!r} is not a number{where}") from None
    return values


def spiceinit(kit):
    lines = [kits.expand(line) for line in kit.spiceinit]
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def run(kit, deck, folder, hang_guard=HANG_GUARD_S):
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError(f"deck {deck.name}: ngspice is not on PATH")

    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(kit))
    source = f"{deck.name}.spice"
    with open(os.path.join(folder, source), "w") as handle:
        handle.write(deck.text)
    log = os.path.join(folder, f"{deck.name}.log")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([program, "-b", source], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, timeout=hang_guard)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"deck {deck.name}: ngspice still running after the {hang_guard} s hang guard "
                         f"in {folder}") from None
    output = done.stdout.decode(errors="replace")
    with open(log, "w") as handle:
        handle.write(output)

    if done.returncode != 0:
        shown = failure_lines(output) or repr(([line.strip() for line in output.splitlines()
                                                if line.strip()] or ["no output"])[-1])
        raise SpiceError(f"deck {deck.name}: ngspice exited with code {done.returncode} after {shown}; "
                         f"see {log}")

    result = Result(deck.name, parse(deck.name, output, log), log)
    missing = [name for name in deck.needs if name not in result]
    if missing:
        shown = ", ".join(missing[:8]) + (f" and {len(missing) - 8} more" if len(missing) > 8 else "")
        raise SpiceError(f"deck {deck.name}: ngspice printed no value for {shown}; see {log}")
    return result


def run_all(kit, decks, work, jobs=1):
    """Each deck in its own folder under work, at most jobs ngspice runs at once."""
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        raise SpiceError("two decks share a name, so they would share a run folder")
    if jobs < 1:
        raise SpiceError(f"--jobs {jobs}: at least one ngspice run is needed")
    if jobs == 1 or len(decks) == 1:
        return [run(kit, deck, os.path.join(work, deck.name)) for deck in decks]
    with ThreadPoolExecutor(max_workers=min(jobs, len(decks))) as pool:
        futures = [pool.submit(run, kit, deck, os.path.join(work, deck.name)) for deck in decks]
        return [future.result() for future in futures]


def library(kit, corner="tt"):
    return f".lib {kit.model_path()} {kit.sections[corner]}"
