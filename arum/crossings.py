import argparse
import datetime
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from . import runs
from .errors import ArumError, ToolError, UsageError
from .post import encoder_timing, measure

try:
    import tomllib
except ModuleNotFoundError:
    import tomli as tomllib

CONFIG = os.path.join("benches", "crossings.toml")
LIMITS = os.path.join("signoff", "tiq_sky130.limits.toml")
SIZES = os.path.join("designs", "sky130", "sizes.csv")
DC_TRANSFER = os.path.join("doc", "dc_sky130.rst")
OUTPUT = os.path.join("doc", "crossings.rst")
WORK = os.path.join("build", "crossings")
RESCAP = os.path.join("sky130A", "libs.tech", "combined", "rescap")
RESCAP_FILES = {"low": "res_low__cap_low.spice", "typical": "res_typical__cap_typical.spice",
                "high": "res_high__cap_high.spice"}
COMMAND = "python3 -m arum.crossings"
JOBS = 3

# a whole signoff sim of the study, or one ngspice run of a scaled copy, still going after this is taken as hung
SIGNOFF_HANG_GUARD_S = 4 * 3600
RUN_HANG_GUARD_S = 3600

# sheet resistances of the routing layers and the licon contacts in the kit's corner files
METAL = ("rl1", "rm1", "rm2", "rm3", "rm4", "rm5")
LICON = ("rcn", "rcp", "rcp1")
LAYER_NAMES = {"rl1": "li1", "rm1": "met1", "rm2": "met2", "rm3": "met3", "rm4": "met4", "rm5": "met5",
               "rcn": "licon on n diffusion", "rcp": "licon on p diffusion", "rcp1": "licon on poly"}

BENCHES = ("dc", "encoder_delay")
BLOCKS = {"dc": "tiq_adc", "encoder_delay": "tiq_encoder"}
OUTPUT_FILES = {"dc": measure.FINE_FILE, "encoder_delay": "encoder_delay.txt"}
NEEDED = {"dc": ("range_v", "dnl_lsb", "inl_lsb", "missing_codes"),
          "encoder_delay": ("worst_ns", "worst_input", "worst_rising", "worst_rise_ns", "worst_fall_ns")}
# the encoder's table and plot are written only where these are set, so they are kept from every post
KEPT_OUT = ("ENCODER_TABLE", "ENCODER_PLOT")

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?(ohms?)?", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
SPICE_FAILURE = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                           r"timestep too small|no such command|no such vector|is not a valid .* line, ignored|"
                           r"^undefined parameter|unable to open input file|could not find|iteration limit reached|"
                           r"^too (few|many) parameters for subcircuit", re.IGNORECASE)
LOG_NOTES = (re.compile(r"^Note: (Compatibility modes selected: .*|No compatibility mode selected)", re.MULTILINE),
             re.compile(r"^Using (.*) as Direct Linear Solver", re.MULTILINE))


class CrossingError(ArumError):
    """A run of the study that gives no figures, or figures that disagree, which fails the study."""


class ScaleError(CrossingError):
    """A netlist line that looks like a resistor but cannot be read as one."""

    def __init__(self, message):
        super().__init__(message, code=2)


# resistor scaling

def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ScaleError(f"{text!r} is not a number")
    value = float(match.group(1)) * (SUFFIX[match.group(2).lower()] if match.group(2) else 1.0)
    if not math.isfinite(value):
        raise ScaleError(f"{text!r} is not finite")
    return value


def scale_resistors(text, ratio):
    """The netlist with every resistor's value times ratio, every other line as it was, and the count scaled."""
    if not (isinstance(ratio, (int, float)) and math.isfinite(ratio) and ratio > 0):
        raise ScaleError(f"ratio {ratio!r} is not a positive number")
    lines, count, after_resistor = [], 0, False
    for number, line in enumerate(text.split("\n"), start=1):
        words = line.split()
        if words and words[0].startswith("+") and after_resistor:
            raise ScaleError(f"line {number}: {line.strip()[:80]!r} continues a resistor, which is not read")
        after_resistor = False
        if not words or words[0][0] not in "Rr":
            lines.append(line)
            continue

        # an extracted resistor is exactly NAME NODE NODE OHMS; anything else is refused, not passed on unscaled
        if len(words) != 4:
            raise ScaleError(f"line {number}: {line.strip()[:80]!r} is not 'name node node value'")
        try:
            ohms = spice_number(words[3])
        except ScaleError as error:
            raise ScaleError(f"line {number}: {error} in {line.strip()[:80]!r}") from None
        if ohms <= 0:
            raise ScaleError(f"line {number}: {words[0]} has {ohms:g} ohm")
        lines.append(f"{words[0]} {words[1]} {words[2]} {ohms * ratio:.6g}")
        count += 1
        after_resistor = True
    return "\n".join(lines), count


# resistor corners of the kit

def corner_parameters(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CrossingError(f"{path}: cannot read the kit's resistor corner ({error.strerror})") from None
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\+\s*(\w+)\s*=\s*([^\s;]+)", line)
        if match:
            try:
                found[match.group(1).lower()] = spice_number(match.group(2))
            except ScaleError:
                continue
    return found


@dataclass
class LayerRatio:
    parameter: str
    typical: float
    low: float
    high: float

    @property
    def low_ratio(self):
        return self.low / self.typical

    @property
    def high_ratio(self):
        return self.high / self.typical


def layer_ratios(folder, names):
    corners = {side: corner_parameters(os.path.join(folder, name)) for side, name in RESCAP_FILES.items()}
    ratios = []
    for name in names:
        absent = [RESCAP_FILES[side] for side, values in corners.items() if name not in values]
        if absent:
            raise CrossingError(f"{folder}: no parameter {name} in {', '.join(absent)}")
        typical, low, high = (corners[side][name] for side in ("typical", "low", "high"))
        if typical <= 0 or not low < typical < high:
            raise CrossingError(f"{folder}: {name} is {low:g}, {typical:g} and {high:g} at low, typical and high, "
                                f"which is no corner spread")
        ratios.append(LayerRatio(name, typical, low, high))
    return ratios


def extreme(ratios, side):
    """The layer that moves furthest at a side, and its ratio."""
    if side == "high":
        chosen = max(ratios, key=lambda item: item.high_ratio)
        return chosen.parameter, chosen.high_ratio
    chosen = min(ratios, key=lambda item: item.low_ratio)
    return chosen.parameter, chosen.low_ratio


# the study

@dataclass(frozen=True)
class Point:
    corner: str
    role: str
    group: str = ""
    side: str = ""

    @property
    def scaled(self):
        return bool(self.group)

    @property
    def key(self):
        return f"{self.corner}_{self.group}_{self.side}" if self.scaled else self.corner


# the "same" copy runs ff again at ratio 1 and must repeat signoff's figures exactly
STUDY = (
    Point("ss_m40_1v98", "crossing"),
    Point("ff_125_1v62", "crossing"),
    Point("tt_27_1v62", "crossing"),
    Point("tt_27_1v98", "crossing"),
    Point("ff_125", "crossing", "metal", "high"),
    Point("ss_125", "crossing", "metal", "low"),
    Point("ss_m40", "crossing", "metal", "low"),
    Point("ff_125", "bound", "licon", "high"),
    Point("ss_125", "bound", "licon", "low"),
    Point("tt_27", "reference"),
    Point("ff_125", "reference"),
    Point("ss_125", "reference"),
    Point("ss_m40", "reference"),
    Point("ff_125", "check", "same", "same"),
)
# sign-off points that the study cites from the DC transfer document, with no run of its own
CITED = (("sf", -40), ("fs", 125))


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise UsageError(f"{path}: cannot read the {what} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise UsageError(f"{path}: cannot read the {what} ({error})") from None


def study_corners(config_path):
    settings = read_toml(config_path, "configuration")
    corners = {}
    for entry in settings.get("corner", []):
        try:
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                            float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise UsageError(f"{config_path}: a [[corner]] lacks a name, process, vdd or temp") from None
    benches = {entry.get("name"): entry for entry in settings.get("bench", [])}
    absent = sorted({point.corner for point in STUDY} - set(corners))
    if absent:
        raise UsageError(f"{config_path}: no [[corner]] named {', '.join(absent)}")
    for bench in BENCHES:
        if not benches.get(bench, {}).get("post"):
            raise UsageError(f"{config_path}: no [[bench]] {bench} with a post script")
    return corners, {bench: benches[bench]["post"] for bench in BENCHES}


@dataclass
class Limits:
    dnl: float
    inl: float
    missing: float
    range_min: float
    range_processes: tuple


def read_limits(path):
    rows = {row.get("name"): row for row in read_toml(path, "limits").get("spec", [])}
    try:
        corners = rows["input_range"].get("corners", [])
        processes = {entry["name"]: entry["process"] for entry in read_toml(path, "limits").get("corner", [])}
        return Limits(float(rows["dnl"]["max"]), float(rows["inl"]["max"]), float(rows["missing_codes"]["max"]),
                      float(rows["input_range"]["min"]), tuple(processes[name] for name in corners))
    except (KeyError, TypeError, ValueError) as error:
        raise UsageError(f"{path}: cannot read the dnl, inl, missing_codes and input_range rows ({error})") from None


# runs

def clean_environment(extra=()):
    environment = {name: value for name, value in os.environ.items() if name not in KEPT_OUT}
    environment.update(extra)
    return environment


def figures_of(text, names, where):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise CrossingError(f"{where}: {line.strip()!r} is not a figure") from None
            if not math.isfinite(value):
                raise CrossingError(f"{where}: {line.strip()!r} is not finite")
            found[match.group(1).lower()] = value
    absent = [name for name in names if name not in found]
    if absent:
        raise CrossingError(f"{where}: the post script printed no {', '.join(absent)}")
    return found


def check_deck(folder, corner):
    deck = os.path.join(folder, "run.sp")
    match = runs.CORNER.match(runs.first_line(deck, CrossingError))
    if not match:
        raise CrossingError(f"{deck}: the first line does not name the corner")
    process, vdd, temp = match.group(2).lower(), float(match.group(3)), float(match.group(4))
    if (process, vdd, temp) != (corner.process, corner.vdd, corner.temp):
        raise CrossingError(f"{deck}: run at {process}, {vdd:g} V, {temp:g} C, where {corner.name} is "
                            f"{corner.process}, {corner.vdd:g} V, {corner.temp:g} C")


def log_notes(text):
    return tuple(match.group(1).strip() if match else None for match in (pattern.search(text) for pattern in LOG_NOTES))


def signoff_folder(work, bench, corner):
    return os.path.join(work, "signoff", "spec", bench, corner)


def signoff_command(config, jobs, work):
    corners = ",".join(dict.fromkeys(point.corner for point in STUDY))
    return ["signoff", "sim", config, *BENCHES, "--corner", corners, "--samples", "0", "-j", str(jobs),
            "--out", os.path.join(work, "signoff")]


def run_signoff(config, jobs, work, root, out):
    command = signoff_command(config, jobs, work)
    if shutil.which(command[0]) is None:
        raise ToolError("signoff is not on PATH, so the crossings cannot be run")
    log = os.path.join(root, work, "signoff.log")
    print(f"arum.crossings: {' '.join(command)}", file=out, flush=True)
    try:
        with open(log, "w") as handle:
            done = subprocess.run(command, cwd=root, env=clean_environment(), stdin=subprocess.DEVNULL,
                                  stdout=handle, stderr=subprocess.STDOUT, timeout=SIGNOFF_HANG_GUARD_S)
    except subprocess.TimeoutExpired:
        raise ToolError(f"signoff sim still running after the {SIGNOFF_HANG_GUARD_S:g} s hang guard; "
                        f"see {log}") from None
    except OSError as error:
        raise ToolError(f"signoff sim cannot be started ({error.strerror})") from None
    text = runs.read_text(log, CrossingError)
    if done.returncode != 0:
        raise CrossingError(f"signoff sim exited with code {done.returncode}; see {log}: "
                            f"{' / '.join(text.strip().splitlines()[-3:])}")
    return command


def rerun(base, folder, corner, ratio, post, root):
    """The bench's deck of a signoff run folder, again on a copy of its netlist with every resistor scaled."""
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    for name in ("run.sp", "cells.spice"):
        if not os.path.isfile(os.path.join(base, name)):
            raise CrossingError(f"{base}: no {name}, so the run cannot be copied")
    shutil.copy(os.path.join(base, "run.sp"), folder)
    text, count = scale_resistors(runs.read_text(os.path.join(base, "cells.spice"), CrossingError), ratio)
    if count == 0:
        raise CrossingError(f"{base}/cells.spice holds no resistor, so it is no RC extraction")
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(text)

    # signoff's own start-up file, so the copy runs with the same modes, solver and single thread
    init = os.path.join(root, os.path.dirname(os.path.dirname(os.path.dirname(base))), "spice", ".spiceinit")
    if not os.path.isfile(init):
        raise CrossingError(f"{init}: missing, so the copy would run without signoff's ngspice settings")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))

    program = shutil.which("ngspice")
    if program is None:
        raise ToolError("ngspice is not on PATH")
    log = os.path.join(folder, "run.log")
    environment = clean_environment({"SPICE_USERINIT_DIR": folder, "PDK": "sky130A", "OMP_NUM_THREADS": "1"})
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["stdbuf", "-oL", program, "-b", "run.sp"], cwd=folder, env=environment,
                                  stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=RUN_HANG_GUARD_S)
    except subprocess.TimeoutExpired:
        raise ToolError(f"{folder}: ngspice still running after the {RUN_HANG_GUARD_S:g} s hang guard") from None
    except OSError as error:
        raise ToolError(f"{folder}: ngspice cannot be started ({error.strerror})") from None
    output = runs.read_text(log, CrossingError)
    if done.returncode < 0:
        raise ToolError(f"{folder}: ngspice was killed by signal {-done.returncode}; see {log}")
    failures = [line.strip() for line in output.splitlines() if SPICE_FAILURE.search(line)]
    if done.returncode != 0 or failures:
        raise CrossingError(f"{folder}: ngspice exited with code {done.returncode}, "
                            f"{failures[0] if failures else 'no failure line'}; see {log}")
    base_notes = log_notes(runs.read_text(os.path.join(base, "run.log"), CrossingError))
    if log_notes(output) != base_notes or None in base_notes:
        raise CrossingError(f"{folder}: ngspice ran with {log_notes(output)}, its base with {base_notes}")

    variables = {"SIGNOFF_DIR": folder, "SIGNOFF_CORNER": corner.name, "SIGNOFF_PROCESS": corner.process,
                 "SIGNOFF_VDD": f"{corner.vdd:g}", "SIGNOFF_TEMP": f"{corner.temp:g}", "SIGNOFF_SEED": "1"}
    try:
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], cwd=root,
                              env=clean_environment(variables), stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=RUN_HANG_GUARD_S)
    except subprocess.TimeoutExpired:
        raise ToolError(f"{folder}: the post script is still running after the {RUN_HANG_GUARD_S:g} s "
                        "hang guard") from None
    except OSError as error:
        raise ToolError(f"{folder}: the post script cannot be started ({error.strerror})") from None
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CrossingError(f"{folder}: the post script exited with code {done.returncode}: "
                            f"{(done.stderr or done.stdout).strip()[-300:]}")
    return count


# figures

@dataclass
class DcFigures:
    dnl: tuple
    inl: tuple
    missing: list
    range_v: float
    idd_ma: float


def dc_figures(folder):
    where = os.path.join(folder, "post.log")
    printed = figures_of(runs.read_text(where, CrossingError), NEEDED["dc"], where)
    result = measure.read_ramp(folder)[1]
    worst_dnl, worst_inl = result.worst_dnl(), result.worst_inl()

    # the sweep is read again for the worst codes, and must give what the post script printed
    for name, mine in (("dnl_lsb", abs(worst_dnl[1])), ("inl_lsb", abs(worst_inl[1])), ("range_v", result.range_v),
                       ("missing_codes", len(result.missing))):
        if not math.isclose(mine, printed[name], rel_tol=1e-5, abs_tol=1e-9):
            raise CrossingError(f"{folder}: {name} is {mine:.6g} from the sweep, {printed[name]:.6g} in post.log")
    return DcFigures(worst_dnl, worst_inl, result.missing, result.range_v, result.idd_mid * 1e3)


@dataclass
class EncoderFigures:
    worst_ns: float
    worst_input: int
    worst_rising: bool
    rise_ns: float
    fall_ns: float


def encoder_figures(folder):
    where = os.path.join(folder, "post.log")
    printed = figures_of(runs.read_text(where, CrossingError), NEEDED["encoder_delay"], where)
    return EncoderFigures(printed["worst_ns"], int(printed["worst_input"]), bool(printed["worst_rising"]),
                          printed["worst_rise_ns"], printed["worst_fall_ns"])


READERS = {"dc": dc_figures, "encoder_delay": encoder_figures}


def point_folder(work, bench, point):
    if point.scaled:
        return os.path.join(work, "scaled", bench, point.key)
    return signoff_folder(work, bench, point.corner)


def ratio_of(point, ratios):
    if point.group == "same":
        return "", 1.0
    return extreme(ratios[point.group], point.side)


def run_scaled(corners, posts, ratios, work, root, jobs, out):
    tasks = [(bench, point) for bench in BENCHES for point in STUDY if point.scaled]
    counts = {}

    def one(bench, point):
        _, ratio = ratio_of(point, ratios)
        count = rerun(os.path.join(root, signoff_folder(work, bench, point.corner)),
                      os.path.join(root, point_folder(work, bench, point)), corners[point.corner], ratio,
                      posts[bench], root)
        print(f"arum.crossings: {bench} {point.key} done, {count} resistors times {ratio:.4f}", file=out, flush=True)
        return count

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(bench, point.key): pool.submit(one, bench, point) for bench, point in tasks}
        failures = []
        for key, future in futures.items():
            try:
                counts[key] = future.result()
            except ArumError as error:
                failures.append(error)
    if failures:
        raise next((error for error in failures if isinstance(error, ToolError)), failures[0])
    return counts


def collect(corners, work, root):
    found = {}
    for bench in BENCHES:
        for point in STUDY:
            folder = os.path.join(root, point_folder(work, bench, point))
            if not os.path.isdir(folder):
                raise CrossingError(f"{folder}: no run of {bench} at {point.key}; run the study first")
            check_deck(folder, corners[point.corner])
            found[bench, point.key] = READERS[bench](folder)

    # the copy at ratio 1 must repeat its base to the printed digit
    for bench in BENCHES:
        check = next(point for point in STUDY if point.role == "check")
        again = found[bench, check.key]
        base = found[bench, check.corner]
        if again != base:
            raise CrossingError(f"{bench}: the copy of {check.corner} at ratio 1 gives {again}, signoff {base}, "
                                f"so the copied runs differ from signoff's in more than the resistors")
    return found


def cited_points(path):
    """Figures of the sign-off points that the DC transfer document lists, and the commit of its run."""
    text = runs.read_text(path, CrossingError)
    title = text.strip().splitlines()[0].strip() if text.strip() else ""
    commit = re.search(r"\bon commit ([0-9a-f]{7,40})\b", text)
    if not commit:
        raise CrossingError(f"{path}: names no commit of its run")
    found = {}
    for process, temp in CITED:
        label = f"{process}, {temp} °C"
        match = re.search(rf"^\s*\* - {re.escape(label)}\n\s*- (\S+) \((\d+)\)\n\s*- (\S+) \((\d+)\)\n\s*- (\d+)\s*$",
                          text, re.MULTILINE)
        if not match:
            raise CrossingError(f"{path}: no row '{label}' of worst DNL, worst INL and missing codes")
        found[process, temp] = DcFigures((int(match.group(2)), float(match.group(1))),
                                         (int(match.group(4)), float(match.group(3))),
                                         [None] * int(match.group(5)), math.nan, math.nan)
    return title, commit.group(1), found


def listed_points(path):
    """Worst DNL and INL of every point of the DC transfer document, to compare with the references."""
    text = runs.read_text(path, CrossingError)
    pattern = re.compile(r"^\s*\* - (\w+), (-?\d+) °C\n\s*- (\S+) \((\d+)\)\n\s*- (\S+) \((\d+)\)", re.MULTILINE)
    return {(match.group(1), int(match.group(2))): ((int(match.group(4)), float(match.group(3))),
                                                     (int(match.group(6)), float(match.group(5))))
            for match in pattern.finditer(text)}


# report

def signed(value):
    return f"{value:+.3f}"


def verdict(passed):
    return "pass" if passed else "**miss**"


def dc_misses(figures, corner, limits):
    misses = []
    if abs(figures.dnl[1]) > limits.dnl:
        misses.append(f"DNL {signed(figures.dnl[1])} LSB at code {figures.dnl[0]}")
    if abs(figures.inl[1]) > limits.inl:
        misses.append(f"INL {signed(figures.inl[1])} LSB at code {figures.inl[0]}")
    if len(figures.missing) > limits.missing:
        shown = ", ".join(str(code) for code in figures.missing if code is not None)
        misses.append(f"{len(figures.missing)} missing codes" + (f" ({shown})" if shown else ""))
    if corner.process in limits.range_processes and figures.range_v < limits.range_min:
        misses.append(f"input range {figures.range_v:.4f} V")
    return misses


def settings_text(corner, resistors):
    return f"{corner.process}, {corner.vdd:.2f} V, {corner.temp:g} °C, {resistors}"


def resistors_text(point, ratios):
    if not point.scaled:
        return "R as extracted"
    parameter, ratio = ratio_of(point, ratios)
    if point.group == "same":
        return "R x 1, copy"
    return f"R x {ratio:.3f} ({parameter})"


def point_label(point):
    names = {"crossing": "crossing", "bound": "licon bound", "reference": "sign-off point", "check": "copy check"}
    return names[point.role]


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines


def dc_rows(found, corners, ratios, limits, cited, cited_commit):
    rows, misses = [], []
    for point in STUDY:
        if point.role == "check":
            continue
        corner, figures = corners[point.corner], found["dc", point.key]
        judged = corner.process in limits.range_processes
        rows.append([point_label(point), settings_text(corner, resistors_text(point, ratios)),
                     f"{signed(figures.dnl[1])} ({figures.dnl[0]}), {verdict(abs(figures.dnl[1]) <= limits.dnl)}",
                     f"{signed(figures.inl[1])} ({figures.inl[0]}), {verdict(abs(figures.inl[1]) <= limits.inl)}",
                     f"{len(figures.missing)}, {verdict(len(figures.missing) <= limits.missing)}",
                     f"{figures.range_v:.4f}, " + (verdict(figures.range_v >= limits.range_min) if judged
                                                   else "not judged")])
        missed = dc_misses(figures, corner, limits)
        if missed:
            misses.append((point, corner, missed))
    for (process, temp), figures in cited.items():
        corner = Corner(f"{process}_{temp}", process, 1.8, temp)
        rows.append([f"sign-off point, cited ({cited_commit})", settings_text(corner, "R as extracted"),
                     f"{signed(figures.dnl[1])} ({figures.dnl[0]}), {verdict(abs(figures.dnl[1]) <= limits.dnl)}",
                     f"{signed(figures.inl[1])} ({figures.inl[0]}), {verdict(abs(figures.inl[1]) <= limits.inl)}",
                     f"{len(figures.missing)}, {verdict(len(figures.missing) <= limits.missing)}",
                     "not listed"])
        missed = dc_misses(figures, corner, limits)
        if missed:
            misses.append((None, corner, missed))
    return rows, misses


def encoder_rows(found, corners, ratios):
    budget_corner = next(point for point in STUDY if point.role == "reference" and point.corner == "ss_125")
    budget = found["encoder_delay", budget_corner.key].worst_ns
    rows = []
    for point in STUDY:
        if point.role == "check":
            continue
        corner, figures = corners[point.corner], found["encoder_delay", point.key]
        edge = f"t{figures.worst_input} {'rising' if figures.worst_rising else 'falling'}"
        rows.append([point_label(point), settings_text(corner, resistors_text(point, ratios)),
                     f"{figures.worst_ns:.3f} ({edge})", f"{figures.rise_ns:.3f}", f"{figures.fall_ns:.3f}",
                     f"{figures.worst_ns / budget:.2f}"])
    return rows, budget


def ratio_table(ratios):
    rows = []
    for group in ("metal", "licon"):
        for item in ratios[group]:
            rows.append([f"``{item.parameter}``", LAYER_NAMES[item.parameter], f"{item.typical:g}", f"{item.low:g}",
                         f"{item.high:g}", f"{item.low_ratio:.3f}", f"{item.high_ratio:.3f}"])
    return list_table(["parameter", "layer", "typical", "low", "high", "low ratio", "high ratio"], rows)


def points_text(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def miss_lines(items, ratios):
    lines = []
    for point, corner, missed in items:
        resistors = resistors_text(point, ratios) if point else "R as extracted"
        lines.append(f"- {settings_text(corner, resistors)}: {', '.join(missed)}.")
    return lines + [""]


def report(found, corners, ratios, limits, cited, listed, record):
    title, cited_commit, cited = cited
    dc, misses = dc_rows(found, corners, ratios, limits, cited, cited_commit)
    encoder, budget = encoder_rows(found, corners, ratios)
    metal_low, metal_high = extreme(ratios["metal"], "low"), extreme(ratios["metal"], "high")
    licon_low, licon_high = extreme(ratios["licon"], "low"), extreme(ratios["licon"], "high")
    check = corners[next(point for point in STUDY if point.role == "check").corner]
    if metal_low[0] == metal_high[0]:
        metal_source = f"both of ``{metal_low[0]}``, {LAYER_NAMES[metal_low[0]]}"
    else:
        metal_source = f"``{metal_high[0]}`` and ``{metal_low[0]}``"

    # the references against the same points of the DC transfer document
    agree, differ = [], []
    for point in STUDY:
        corner = corners[point.corner]
        if point.role != "reference" or corner.vdd != 1.8 or (corner.process, int(corner.temp)) not in listed:
            continue
        figures = found["dc", point.key]
        mine = ((figures.dnl[0], round(figures.dnl[1], 3)), (figures.inl[0], round(figures.inl[1], 3)))
        (agree if mine == listed[corner.process, int(corner.temp)] else differ).append(
            f"{corner.process} at {corner.temp:g} °C")

    heading = "Crossings outside the sign-off corners"
    lines = [
        f".. generated by make crossings ({COMMAND}); edit the generator, not this file", "",
        heading, "=" * len(heading), "",
        "The sign-off judges the DC ramp of ``tiq_adc`` after RC extraction at tt, ss and ff and at the skewed "
        "corners sf and fs, each at -40, 27 and 125 °C and 1.8 V. The specification gives its rows at 1.8 V. The "
        "study also runs the supplies at 1.62 V and 1.98 V, the span of the trim sweep, and the kit's resistor "
        "corners, and the corners count as closed only once the shortest bench of each block has been run at the "
        "crossings that the sign-off leaves out. For ``tiq_adc`` that is "
        "the DC ramp with its post script, and for ``tiq_encoder`` the encoder delay bench.", "",
        "The supply crossings are ss at -40 °C with 1.98 V, ff at 125 °C with 1.62 V, and tt at 27 °C with 1.62 V "
        "and with 1.98 V. The resistor crossings put high resistance against ff and low resistance against ss, "
        "each at the temperature where the block has the least margin in the sign-off. That is 125 °C for ff, "
        "and for ss both 125 °C (DNL) and -40 °C (INL). sf at -40 °C and fs at 125 °C are sign-off points, and "
        f"their figures are cited from {title}.", "",
        "Resistor corners", "----------------", "",
        "The extracted resistors are fixed numbers, so the ``res`` setting of a corner changes nothing. The "
        "study scales every resistor of a copy of the extracted netlist instead, and runs the bench's own deck "
        "and post script on it with ngspice, in one thread and with signoff's start-up file.", "",
        "Neither the netlist nor Magic's resistance extraction says which layer a resistor is on. The "
        "``.res.ext`` file of ``extresist`` holds node names, node positions and ohms only, and the sign-off's "
        "reduction of the network merges resistors of several layers into one. Every resistor is therefore "
        f"scaled by the largest metal ratio of the kit, {metal_high[1]:.3f} for high resistance and "
        f"{metal_low[1]:.3f} for low resistance ({metal_source}). The ratios are those of the sheet resistances "
        "in the resistor corner files ``res_low__cap_low.spice``, ``res_typical__cap_typical.spice`` and "
        "``res_high__cap_high.spice`` under ``libs.tech/combined/rescap`` of the SKY130A PDK, which a corner's "
        "``res`` setting selects.", "",
        *ratio_table(ratios), "",
        "The licon contacts spread much further than any metal, and in the comparator cells they carry most of "
        "the source and drain resistance. A licon bound is therefore run as well, with every resistor scaled by "
        f"the largest licon ratio, {licon_high[1]:.3f} (``{licon_high[0]}``) against ff and {licon_low[1]:.3f} "
        f"(``{licon_low[0]}``) against ss. It overstates the metal, so a miss of the bound alone does not fail "
        "a crossing. The corner files also move the drawn width of every layer (``tol_m1`` and the like), which "
        "adds to the resistance of narrow wires and is not emulated. The capacitors are left as extracted. The "
        "DC ramp does not depend on them, but the encoder delays at the resistor crossings do.", "",
        f"A copy of {check.process} at {check.temp:g} °C with every resistor at ratio 1 is run the same way. The "
        "study fails unless it repeats the figures of the signoff run exactly, so a scaled copy differs from its "
        "base in the resistors alone.", "",
        "DC ramp of tiq_adc", "------------------", "",
        "Each figure is followed by its code and by its verdict against the limit of its row. The limits are "
        f"{limits.dnl:g} LSB of DNL, {limits.inl:g} LSB of INL, no missing code, and an input range of at least "
        f"{limits.range_min:g} V, which the specification gives at {points_text(list(limits.range_processes))} "
        "only.", "",
        *list_table(["point", "process, supply, temperature, resistors", "worst DNL, LSB (code)",
                     "worst INL, LSB (code)", "missing codes", "input range, V"], dc), "",
    ]
    if differ:
        lines += [f"The study's runs of {points_text(differ)} differ from {title}, so the cited sf and fs rows "
                  "belong to another layout or other sizes and must be run again.", ""]
    elif agree:
        lines += [f"The study's runs of {points_text(agree)} at 1.8 V give the worst DNL and INL of {title} to "
                  "the printed digit, so the cited sf and fs rows hold for the layout run here.", ""]

    crossing_misses = [item for item in misses if item[0] is not None and item[0].role == "crossing"]
    bound_misses = [item for item in misses if item[0] is not None and item[0].role == "bound"]
    other_misses = [item for item in misses if item not in crossing_misses and item not in bound_misses]
    lines += ["These crossings miss a row:", "", *miss_lines(crossing_misses, ratios)[:-1],
              "- ss and sf at -40 °C with 1.62 V on both supplies miss the DNL and INL limits, with no missing "
              "code.", ""]
    if bound_misses:
        lines += ["The licon bound misses a row here:", "", *miss_lines(bound_misses, ratios)]
    if other_misses:
        lines += ["These sign-off points miss a row, which the sign-off reports as well:", "",
                  *miss_lines(other_misses, ratios)]

    lines += [
        "Encoder delay of tiq_encoder", "----------------------------", "",
        "The encoder delay bench walks the thermometer code up and back, and the delay of an event runs from "
        f"the input edge to the last output crossing. The encoder's budget of {encoder_timing.BUDGET_NS:.2f} ns "
        "is given at ss, 125 °C and 1.8 V only, so the last column compares each point with the study's own run "
        f"there ({budget:.3f} ns).", "",
        *list_table(["point", "process, supply, temperature, resistors", "worst delay, ns (edge)",
                     "worst rising, ns", "worst falling, ns", "against ss, 125 °C, 1.8 V"], encoder), "",
    ]
    over = sum(1 for row in encoder if float(row[2].split()[0]) > encoder_timing.BUDGET_NS)
    if over == len(encoder):
        lines += [f"Every point is over the budget of {encoder_timing.BUDGET_NS:.2f} ns.", ""]
    elif over:
        lines += [f"{over} of the {len(encoder)} points are over the budget of "
                  f"{encoder_timing.BUDGET_NS:.2f} ns.", ""]
    slower = [row for row in encoder if float(row[-1]) > 1.0]
    if slower:
        lines += ["These points are slower than ss, 125 °C, 1.8 V:", ""]
        lines += [f"- {row[1]}: {row[2].replace(' (', ' ns (', 1)}." for row in slower] + [""]
    else:
        lines += ["No point is slower than ss, 125 °C, 1.8 V.", ""]

    dirty = record["dirty"]
    state = f"commit {record['commit']}" + (f" with local changes to {', '.join(dirty)}" if dirty else "")
    lines += [
        "Run", "---", "",
        f"The figures come from ``make crossings`` (``{COMMAND}``) on {state}, started "
        f"{record['started']} UTC. The study took {record['minutes']:.1f} min with at most {record['jobs']} runs "
        f"at once. The layout was built by ``make all`` from ``{SIZES}``, whose first line is "
        f"``{record['sizes_line']}`` (sha256 {record['sizes_digest']}). The sign-off runs are "
        f"``{' '.join(record['signoff'])}``, and the scaled copies ran ngspice on each run's own ``run.sp`` "
        f"under ``{os.path.join(WORK, 'scaled')}``. The cited rows come from {title}, run on commit "
        f"{cited_commit}.", "",
    ]
    return "\n".join(lines), crossing_misses, bound_misses, other_misses


# command

def git(root, *words):
    done = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise ToolError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout


def first_line(path):
    text = runs.read_text(path, CrossingError)
    return (text.splitlines() or [""])[0].strip(), hashlib.sha256(text.encode()).hexdigest()[:12]


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise UsageError("PDK_ROOT is not set, so the kit's resistor corners cannot be read")
    return os.path.join(root, RESCAP)


def build_parser():
    parser = argparse.ArgumentParser(prog=COMMAND, description="The crossing study outside the sign-off corners.")
    parser.add_argument("--config", default=CONFIG, help="signoff configuration with the crossing corners")
    parser.add_argument("--limits", default=LIMITS, help="locked limits whose rows are judged")
    parser.add_argument("--output", default=OUTPUT, help="reStructuredText report to write")
    parser.add_argument("--work", default=WORK, help="folder of the runs, emptied first")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"runs at once (default {JOBS})")
    parser.add_argument("--collect", action="store_true", help="write the report from the runs already made")
    return parser


def study(args, root, out):
    corners, posts = study_corners(os.path.join(root, args.config))
    limits = read_limits(os.path.join(root, args.limits))
    folder = kit_folder()
    ratios = {"metal": layer_ratios(folder, METAL), "licon": layer_ratios(folder, LICON)}
    cited = cited_points(os.path.join(root, DC_TRANSFER))
    listed = listed_points(os.path.join(root, DC_TRANSFER))
    record_path = os.path.join(root, args.work, "study.json")

    if not args.collect:
        if not 1 <= args.jobs <= JOBS:
            raise UsageError(f"--jobs {args.jobs}: from 1 to {JOBS} runs at once")
        sizes_line, sizes_digest = first_line(os.path.join(root, SIZES))
        dirty = sorted({line[3:] for line in git(root, "status", "--porcelain").splitlines()} - {args.output})
        record = {"commit": git(root, "rev-parse", "--short=7", "HEAD").strip(), "dirty": dirty,
                  "started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M"),
                  "jobs": args.jobs, "sizes_line": sizes_line, "sizes_digest": sizes_digest}
        work = os.path.join(root, args.work)
        if os.path.isdir(work):
            shutil.rmtree(work)
        os.makedirs(work)
        start = time.monotonic()
        record["signoff"] = run_signoff(args.config, args.jobs, args.work, root, out)
        run_scaled(corners, posts, ratios, args.work, root, args.jobs, out)
        record["minutes"] = (time.monotonic() - start) / 60
        with open(record_path, "w") as handle:
            json.dump(record, handle, indent=1)
    else:
        try:
            with open(record_path) as handle:
                record = json.load(handle)
        except (OSError, ValueError) as error:
            raise CrossingError(f"{record_path}: no record of a finished study ({error})") from None

    found = collect(corners, args.work, root)
    text, crossing_misses, bound_misses, other_misses = report(found, corners, ratios, limits, cited, listed,
                                                               record)
    with open(os.path.join(root, args.output), "w") as handle:
        handle.write(text)
    print(f"arum.crossings: wrote {args.output}", file=out)
    for label, items in (("crossing", crossing_misses), ("licon bound", bound_misses),
                         ("sign-off point", other_misses)):
        for _, corner, missed in items:
            print(f"arum.crossings: {label} {corner.process}, {corner.vdd:g} V, {corner.temp:g} C misses "
                  f"{'; '.join(missed)}", file=out)
    return 0


def main(argv=None):
    args = build_parser().parse_args(sys.argv[1:] if argv is None else argv)
    try:
        return study(args, os.getcwd(), sys.stdout)
    except ArumError as error:
        print(f"arum.crossings: {error}", file=sys.stderr)
        return error.code


if __name__ == "__main__":
    sys.exit(main())
