import os
import shutil
import subprocess

from ..errors import ArumError
from ..kits import expand

TIMEOUT_S = 600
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


def run(kit, script_text, folder, outputs=()):
    """Run one Magic batch job in its own folder; return the log text."""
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
        raise MagicError("magic is not on PATH; the layout needs Magic 8.3")
    rcfile = expand(kit.extra["magicrc"])
    command = [executable, "-dnull", "-noconsole", "-rcfile", rcfile, "script.tcl"]
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                    stdout=handle, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MagicError(f"Magic ran over {TIMEOUT_S} s in {folder}; log tail:\n{tail(log)}") from None
    with open(log, errors="replace") as handle:
        text = handle.read()
    missing = [path for path in outputs if not os.path.exists(path) or os.path.getsize(path) == 0]
    faults = [line for line in text.splitlines() if any(f in line for f in FAULTS)]
    if result.returncode != 0 or DONE not in text or missing or faults:
        reason = []
        if result.returncode != 0:
            reason.append(f"exit {result.returncode}")
        if faults:
            reason.append(faults[0].strip())
        elif DONE not in text:
            reason.append("the script did not finish")
        if missing:
            reason.append("no " + ", ".join(os.path.basename(p) for p in missing))
        raise MagicError(f"Magic failed in {folder} ({'; '.join(reason)}); log tail:\n{tail(log)}")
    return text
