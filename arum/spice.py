import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor, wait
from dataclasses import dataclass, field

from . import kits
from .errors import ArumError, ToolError

# a run still going after this is taken as hung; tests shorten it to show the time-out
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

# ngspice cannot open the kit's model files, which no candidate size can cure
SETUP_FAILURES = (
    re.compile(r"could not find (?:library|include) file", re.IGNORECASE),
    re.compile(r"library file .* not found", re.IGNORECASE),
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


def last_line(output):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    return repr(lines[-1]) if lines else "nothing"


def run(kit, deck, folder, hang_guard=None):
    guard = HANG_GUARD_S if hang_guard is None else hang_guard
    where = f"deck {deck.name} in {folder}"
    program = shutil.which("ngspice")
    if program is None:
        raise ToolError(f"{where}: ngspice is not on PATH")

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
                              stdin=subprocess.DEVNULL, timeout=guard)
    except subprocess.TimeoutExpired:
        raise ToolError(f"{where}: ngspice still running after the {guard:g} s hang guard") from None
    except OSError as error:
        raise ToolError(f"{where}: ngspice {program} cannot be started ({error.strerror})") from None
    output = done.stdout.decode(errors="replace")
    with open(log, "w") as handle:
        handle.write(output)

    # tool faults
    if done.returncode < 0:
        raise ToolError(f"{where}: ngspice was killed by signal {-done.returncode} after {last_line(output)}; "
                        f"see {log}")
    setup = [line.strip() for line in output.splitlines() if any(p.search(line) for p in SETUP_FAILURES)]
    if setup:
        raise ToolError(f"{where}: ngspice cannot read the models, {setup[0]!r}; see {log}")
    failures = failure_lines(output)
    if done.returncode != 0 and not failures:
        raise ToolError(f"{where}: ngspice exited with code {done.returncode} and no failure line, after "
                        f"{last_line(output)}; see {log}")
    if not output.strip():
        raise ToolError(f"{where}: ngspice exited without printing anything; see {log}")

    # simulation failures
    if done.returncode != 0:
        raise SpiceError(f"deck {deck.name}: ngspice exited with code {done.returncode} after {failures}; "
                         f"see {log}")
    result = Result(deck.name, parse(deck.name, output, log), log)
    missing = [name for name in deck.needs if name not in result]
    if missing and len(missing) == len(deck.needs):
        raise ToolError(f"{where}: ngspice printed none of the {len(missing)} values of the deck, last line "
                        f"{last_line(output)}; see {log}")
    if missing:
        shown = ", ".join(missing[:8]) + (f" and {len(missing) - 8} more" if len(missing) > 8 else "")
        raise SpiceError(f"deck {deck.name}: ngspice printed no value for {shown}; see {log}")
    return result


def gather(futures):
    """Results in order. On a failure the runs not yet started are dropped, and a tool fault goes ahead
    of any other failure, because the others may only follow from it."""
    try:
        return [future.result() for future in futures]
    except Exception:
        for future in futures:
            future.cancel()
        wait(futures)
        for future in futures:
            if not future.cancelled() and isinstance(future.exception(), ToolError):
                raise future.exception() from None
        raise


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
        return gather(futures)


def library(kit, corner="tt"):
    return f".lib {kit.model_path()} {kit.sections[corner]}"
