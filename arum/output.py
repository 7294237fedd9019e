import os
import shutil
import tempfile

from .errors import UsageError


def folder(path, option="--output"):
    """Make a folder for results, or stop with exit 2 when it cannot be written."""
    try:
        os.makedirs(path, exist_ok=True)
        probe = tempfile.NamedTemporaryFile(dir=path, prefix=".arum-", delete=True)
        probe.close()
    except OSError as error:
        raise UsageError(f"{option} {path}: cannot write there ({error.strerror or error})") from None
    return path


def staging(final, option="--output"):
    """An empty folder beside the final one, so that a failed build leaves the old files alone."""
    parent = os.path.dirname(os.path.abspath(final))
    folder(parent, option)
    return tempfile.mkdtemp(dir=parent, prefix=f".{os.path.basename(os.path.abspath(final))}.")


def replace(staged, final):
    """Put a finished staging folder in the place of the final one."""
    final = os.path.abspath(final)
    old = None
    if os.path.lexists(final):
        old = tempfile.mkdtemp(dir=os.path.dirname(final), prefix=f".{os.path.basename(final)}.old.")
        os.rmdir(old)
        os.rename(final, old)
    os.rename(staged, final)
    os.chmod(final, 0o755)
    if old:
        shutil.rmtree(old, ignore_errors=True)
