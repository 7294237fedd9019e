import os
import re

# first line of every deck that signoff writes into a run folder
CORNER = re.compile(r"^\*\s*run at ((\w+), (\S+) V, (\S+) C.*)$", re.IGNORECASE)


def read_text(path, error):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as failure:
        raise error(f"{path}: cannot read ({failure.strerror})") from None


def first_line(path, error):
    return (read_text(path, error).splitlines() or [""])[0]


def corner_named(folder, error):
    """The corner on the first line of the run's deck, or None for a waveform outside a run folder."""
    deck = os.path.join(folder, "run.sp")
    if not os.path.isfile(deck):
        return None
    match = CORNER.match(first_line(deck, error))
    return match.group(1).strip() if match else None
