import os
import shutil
import subprocess

from ..errors import ArumError, ToolError
from ..kits import expand

# a run still going after this is taken as hung; tests shorten it to show the time-out
HANG_GUARD_S = 600
DONE = "arum done"

# magic reports these and carries on, which would leave a cell without its devices
FAULTS = ("couldn't be read", "Unrecognized layer", "arum error:")


class MagicError(ArumError):
    pass


def tail(path, lines=15):
    try:
        with open(path, errors="replace") as handle:
            text = handle.read().splitlines()
    except OSError:
        return "(no log)"
    return "\n".join(text[-lines:])


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return repr(lines[-1]) if lines else "nothing"


def run(kit, script_text, folder, outputs=(), hang_guard=None):
    """Run one Magic batch job in its own folder; return the log text."""
    guard = HANG_GUARD_S if hang_guard is None else hang_guard
    os.makedirs(folder, exist_ok=True)
    script = os.path.join(folder, "script.tcl")
    log = os.path.join(folder, "magic.log")
    with open(script, "w") as handle:
        handle.write(script_text)
    for path in outputs:
        if os.path.exists(path):
            os.remove(path)
    executable = shutil.which("magic")
    if executable is None:
        raise ToolError(f"Magic run in {folder}: magic is not on PATH; the layout needs Magic 8.3")
    rcfile = expand(kit.extra["magicrc"])
    command = [executable, "-dnull", "-noconsole", "-rcfile", rcfile, "script.tcl"]
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                    stdout=handle, stderr=subprocess.STDOUT, timeout=guard)
    except subprocess.TimeoutExpired:
        raise ToolError(f"Magic run in {folder}: still running after the {guard:g} s hang guard; "
                        f"see {log}") from None
    except OSError as error:
        raise ToolError(f"Magic run in {folder}: {executable} cannot be started ({error.strerror})") from None
    with open(log, errors="replace") as handle:
        text = handle.read()

    # tool faults
    if result.returncode < 0:
        raise ToolError(f"Magic failed in {folder} (killed by signal {-result.returncode}) after "
                        f"{last_line(text)}; see {log}")
    if result.returncode != 0:
        raise ToolError(f"Magic failed in {folder} (exit {result.returncode}) after {last_line(text)}; "
                        f"see {log}")
    if not text.strip():
        raise ToolError(f"Magic run in {folder}: Magic exited without printing anything; see {log}")

    missing = [path for path in outputs if not os.path.exists(path) or os.path.getsize(path) == 0]
    faults = [line for line in text.splitlines() if any(f in line for f in FAULTS)]
    if DONE not in text or missing or faults:
        reason = []
        if faults:
            reason.append(faults[0].strip())
        elif DONE not in text:
            reason.append("the script did not finish")
        if missing:
            reason.append("no " + ", ".join(os.path.basename(p) for p in missing))
        raise MagicError(f"Magic failed in {folder} ({'; '.join(reason)}); log tail:\n{tail(log)}")
    return text
