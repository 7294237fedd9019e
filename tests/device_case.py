import functools
import os

from arum import devices, kits

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "test_devices")


@functools.lru_cache(maxsize=None)
def sky130_table():
    """Vt and k' of every sky130 flavour at tt, 27 C, 1.8 V, extracted once for the session."""
    return devices.extract(kits.get("sky130"), 1.8, WORK, jobs=2)


@functools.lru_cache(maxsize=None)
def sg13g2_table():
    """Vt and k' of every ihp-sg13g2 flavour at tt, 27 C, 1.2 V, extracted once for the session."""
    return devices.extract(kits.get("ihp-sg13g2"), 1.2, os.path.join(WORK, "ihp-sg13g2"), jobs=2)
