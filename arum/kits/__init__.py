from dataclasses import dataclass, field
import os


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Flavour:
    name: str
    polarity: str
    l_min: float
    short: str


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


@dataclass(frozen=True)
class Kit:
    name: str
    folder: str
    vdd: float
    range_v: tuple
    w_min: float
    w_max: float
    l_min: float
    l_max: float
    grid: float
    finger_w_max: float
    nfets: tuple
    pfets: tuple
    model_lib: str
    sections: dict
    mismatch_sections: dict
    corners: tuple
    temps: tuple
    spiceinit: tuple = ()
    model_files: tuple = ()
    reference_lengths: tuple = (0.15, 0.5, 1.0, 2.0, 4.0)
    layout: bool = False
    finger_parameter: str = "nf"
    geometry_unit: str = ""
    contacts: object = None
    extra: dict = field(default_factory=dict)

    @property
    def base_nfet(self):
        return self.nfets[0]

    @property
    def base_pfet(self):
        return self.pfets[0]

    def flavour(self, name):
        for item in self.nfets + self.pfets:
            if item.name == name or item.short == name:
                return item
        raise KitError(f"kit {self.name} has no device {name!r}; it has "
                       + ", ".join(f.name for f in self.nfets + self.pfets))

    def model_path(self):
        return expand(self.model_lib)

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must point at the folder that holds sky130A and ihp-sg13g2")
    return root


def expand(path):
    if "$PDK_ROOT" in path:
        path = path.replace("$PDK_ROOT", pdk_root())
    return path


def names():
    return ("sky130", "ihp-sg13g2")


def get(name):
    if name == "sky130":
        from . import sky130
        return sky130.KIT
    if name == "ihp-sg13g2":
        from . import sg13g2
        return sg13g2.KIT
    raise KitError(f"unknown kit {name!r}; the kits are " + " and ".join(names()))
