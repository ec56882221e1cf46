"""Operating-point check of the sizing's assumptions at every locked corner and supply."""

import argparse
import json
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from bakeplate.bench import BenchError, failing_parser, run_ngspice
from bakeplate.mismatch import combined

ROOT = Path(__file__).resolve().parent.parent

# ss at -40 C and 1.1 V, printed and never gating
CROSSING = ("ss", -40.0, 1.1)

# the amplifier table's row for the union of the tails, never a device path
STAGE = "any tail"

PARAMETERS = ("vds", "vdsat", "id", "gm", "gmbs")

# How far a node may lie beyond VSS or the supply. gmin stepping has settled on states with
# a node far beyond a rail while ngspice reported no trouble.
RAIL = 0.1

# A run that needed any of these has no operating point we can trust. ngspice 45 falls
# back to a pseudo-transient op when gmin and source stepping fail, and on a singular
# circuit that lands on values such as 1e6 V with exit status 0.
TROUBLE = re.compile(r"\berror\b|singular matrix|source stepping failed|transient op|"
                     r"timestep too small|no convergence|iteration limit|aborted",
                     re.IGNORECASE)
MISSING_VECTOR = re.compile(r"no such vector\s+(\S+)", re.IGNORECASE)
NAME = re.compile(r"^[\w$]+(\.[\w$]+)*$")
NODE = re.compile(r"^[\w!#$%&+-]+$")
NESTED_NODE = re.compile(r"^[\w!#$%&+-]+(\.[\w!#$%&+-]+)*$")
OPTION = re.compile(r"^[A-Za-z]\w*(=[\w.+-]+)?$")


class CheckError(Exception):
    pass


# assumptions

@dataclass(frozen=True)
class Sweep:
    node: str
    start: float
    stop: float
    step: float

    @property
    def values(self):
        count = round((self.stop - self.start) / self.step) + 1
        return [self.start + index * self.step for index in range(count)]


@dataclass(frozen=True)
class Device:
    name: str
    path: str
    model: str
    role: str
    margin: float

    @property
    def key(self):
        return (self.path, self.model)


@dataclass(frozen=True)
class Branch:
    name: str
    path: str
    model: str
    current: float
    tolerance: float

    @property
    def key(self):
        return (self.path, self.model)


@dataclass(frozen=True)
class Amplifier:
    name: str
    tails: tuple
    margin: float
    relied: tuple
    guard: float
    sweep: Sweep

    @property
    def window(self):
        return (self.relied[0] - self.guard, self.relied[1] + self.guard)


@dataclass(frozen=True)
class Tracker:
    name: str
    node: str
    relied: tuple
    limit: float

    def covers(self, value):
        return self.relied[0] - 1e-9 <= value <= self.relied[1] + 1e-9


@dataclass
class Assumptions:
    source: str
    netlist: Path
    harness: list
    supply: str
    sweep: Sweep
    states: dict
    devices: list
    branches: list
    amplifiers: list
    trackers: list = field(default_factory=list)

    @property
    def keys(self):
        """Every device whose operating point is saved, once each, in order."""
        keys = [item.key for item in self.devices + self.branches]
        keys += [tail for amplifier in self.amplifiers for tail in amplifier.tails]
        return list(dict.fromkeys(keys))


def vector(key, parameter):
    path, model = key
    return f"@m.{path}.m{model}[{parameter}]"


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def need(table, key, kind, where):
    if not isinstance(table, dict):
        raise CheckError(f"{where}: expected a table, found {type(table).__name__}")
    if key not in table:
        raise CheckError(f"{where}: missing key {key!r}")
    value = table[key]
    if kind == "number":
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CheckError(f"{where}: {key} is not a number: {value!r}")
        if not math.isfinite(value):
            raise CheckError(f"{where}: {key} is not finite: {value!r}")
        return float(value)
    if kind == "text":
        if not isinstance(value, str) or not value.strip():
            raise CheckError(f"{where}: {key} is not a name: {value!r}")
        return value.strip()
    if kind == "list":
        if not isinstance(value, list):
            raise CheckError(f"{where}: {key} is not a list")
        return value
    if kind == "table":
        if not isinstance(value, dict):
            raise CheckError(f"{where}: {key} is not a table")
        return value
    raise ValueError(kind)


def read_sweep(table, where, node=None):
    start = need(table, "from", "number", where)
    stop = need(table, "to", "number", where)
    step = need(table, "step", "number", where)
    if step <= 0 or stop < start:
        raise CheckError(f"{where}: empty sweep from {start:g} to {stop:g} by {step:g}")
    steps = (stop - start) / step
    if abs(steps - round(steps)) > 1e-6:
        raise CheckError(f"{where}: {step:g} V steps from {start:g} V do not land on {stop:g} V")
    return Sweep(node, start, stop, step)


def read_key(table, where):
    path = need(table, "path", "text", where).lower()
    model = need(table, "model", "text", where).lower()
    if not NAME.match(path) or not re.fullmatch(r"\w+", model):
        raise CheckError(f"{where}: cannot name a device vector from path {path!r}, "
                         f"model {model!r}")
    return path, model


def node_name(value, where):
    if not NODE.match(value):
        raise CheckError(f"{where}: {value!r} is not a node name")
    return value


def read_relied(item, place):
    relied = need(item, "relied", "list", place)
    if len(relied) != 2:
        raise CheckError(f"{place}: relied must give two voltages")
    low = need({"relied[0]": relied[0]}, "relied[0]", "number", place)
    high = need({"relied[1]": relied[1]}, "relied[1]", "number", place)
    return low, high


def read_tracker(item, place, assumptions):
    sweep = assumptions.sweep
    node = need(item, "node", "text", place).lower()
    if not NESTED_NODE.match(node):
        raise CheckError(f"{place}: {node!r} is not a node name")
    if node in driven(assumptions):
        raise CheckError(f"{place}: the check drives {node} itself")
    tracker = Tracker(need(item, "name", "text", place), node, read_relied(item, place),
                      need(item, "limit", "number", place))
    low, high = tracker.relied
    if high < low:
        raise CheckError(f"{place}: relied-on range {low:g} to {high:g} V is empty")
    if low < sweep.start - 1e-9 or high > sweep.stop + 1e-9:
        raise CheckError(f"{place}: relied-on range {low:g} to {high:g} V lies outside the "
                         f"sweep {sweep.start:g} to {sweep.stop:g} V")
    if not any(tracker.covers(value) for value in sweep.values):
        raise CheckError(f"{place}: relied-on range {low:g} to {high:g} V holds no "
                         f"{sweep.node} step")
    if tracker.limit <= 0:
        raise CheckError(f"{place}: limit {tracker.limit:g} V is not positive")
    return tracker


def entries(data, key, where, empty=False):
    items = need(data, key, "list", where)
    if not items and not empty:
        raise CheckError(f"{where}: {key} lists nothing")
    return [(item, f"{where}: {key}[{index}]") for index, item in enumerate(items)]


def load_assumptions(path, root=ROOT):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such assumptions file")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as err:
        raise CheckError(f"{path}: not JSON ({err})") from err
    where = shown(path)

    netlist = Path(need(data, "netlist", "text", where))
    if not netlist.is_absolute():
        netlist = root / netlist
    if not netlist.is_file():
        raise CheckError(f"{where}: no such netlist {netlist}")

    harness = need(data, "harness", "list", where)
    if not all(isinstance(line, str) and "\n" not in line for line in harness):
        raise CheckError(f"{where}: harness must list single lines of text")

    supply = node_name(need(data, "supply", "text", where), f"{where}: supply")
    sweep_table = need(data, "sweep", "table", where)
    sweep_node = node_name(need(sweep_table, "node", "text", f"{where}: sweep"), f"{where}: sweep")
    sweep = read_sweep(sweep_table, f"{where}: sweep", sweep_node)
    if sweep_node.lower() == supply.lower():
        raise CheckError(f"{where}: the sweep node is the supply node")

    states = {}
    for name, levels in need(data, "states", "table", where).items():
        if not re.fullmatch(r"\w+", name):
            raise CheckError(f"{where}: state {name!r} must be a plain name")
        if not isinstance(levels, dict) or not levels:
            raise CheckError(f"{where}: state {name} gives no levels")
        for node in levels:
            node_name(node, f"{where}: state {name}")
            if node.lower() in (supply.lower(), sweep_node.lower()):
                raise CheckError(f"{where}: state {name} drives {node}, which the check drives")
        states[name] = {node: need(levels, node, "number", f"{where}: state {name}")
                        for node in levels}
    if not states:
        raise CheckError(f"{where}: states lists nothing")

    devices = []
    for item, place in entries(data, "devices", where):
        location, model = read_key(item, place)
        devices.append(Device(need(item, "name", "text", place), location, model,
                              need(item, "role", "text", place),
                              need(item, "margin", "number", place)))

    branches = []
    for item, place in entries(data, "branches", where):
        location, model = read_key(item, place)
        current = need(item, "current", "number", place)
        tolerance = need(item, "tolerance", "number", place)
        if current <= 0 or not 0 <= tolerance < 1:
            raise CheckError(f"{place}: current {current:g} A and tolerance {tolerance:g} "
                             "must be positive and under 1")
        branches.append(Branch(need(item, "name", "text", place), location, model, current,
                               tolerance))

    amplifiers = []
    for item, place in entries(data, "amplifiers", where, empty=True):
        tails = tuple(read_key(tail, tail_place) for tail, tail_place
                      in entries(item, "tails", place))
        low, high = read_relied(item, place)
        guard = need(item, "guard", "number", place)
        if high < low or guard < 0:
            raise CheckError(f"{place}: relied-on range {low:g} to {high:g} V with guard "
                             f"{guard:g} V is empty or negative")
        amplifier = Amplifier(need(item, "name", "text", place), tails,
                              need(item, "margin", "number", place), (low, high), guard,
                              read_sweep(item, place, sweep_node))
        bottom, top = amplifier.window
        # an edge beyond the sweep could still lie inside the window
        if amplifier.sweep.start > bottom + 1e-9 or amplifier.sweep.stop < top - 1e-9:
            raise CheckError(f"{place}: the sweep {amplifier.sweep.start:g} to "
                             f"{amplifier.sweep.stop:g} V does not cover {bottom:g} to {top:g} V")
        amplifiers.append(amplifier)

    assumptions = Assumptions(where, netlist, harness, supply, sweep, states, devices, branches,
                              amplifiers)
    # trackers, none when the list is absent
    if "trackers" in data:
        for item, place in entries(data, "trackers", where, empty=True):
            assumptions.trackers.append(read_tracker(item, place, assumptions))
        names = [tracker.name for tracker in assumptions.trackers]
        if len(set(names)) != len(names):
            raise CheckError(f"{where}: trackers repeat a name")
    return assumptions


def load_options(path):
    """The [spice] options of a signoff configuration, which every bench of the block runs with."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such signoff configuration")
    try:
        data = tomllib.loads(path.read_text())
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as err:
        raise CheckError(f"{path}: not TOML ({err})") from err
    where = shown(path)
    if "spice" not in data:
        raise CheckError(f"{where}: no [spice] table")
    options = need(need(data, "spice", "table", where), "options", "text", f"{where}: [spice]")
    for option in options.split():
        if not OPTION.match(option):
            raise CheckError(f"{where}: [spice] option {option!r} is not name=value")
    return " ".join(options.split())


# points

@dataclass(frozen=True)
class Point:
    process: str
    temp: float
    vdd: float

    def __str__(self):
        return f"{self.process} {self.temp:g} C {self.vdd:g} V"

    @property
    def folder(self):
        return f"{self.process}_{self.temp:g}C_{self.vdd:g}V".replace("-", "m").replace(".", "p")


def library_file():
    return combined() / "sky130.lib.spice"


def sections(library):
    library = Path(library)
    if not library.is_file():
        raise CheckError(f"no kit models at {library}")
    return set(re.findall(r"^\.lib\s+(\w+)\s*$", library.read_text(), re.MULTILINE))


def load_points(path, library):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such limits file")
    try:
        data = tomllib.loads(path.read_text())
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as err:
        raise CheckError(f"{path}: not TOML ({err})") from err
    where = shown(path)

    known = sections(library)
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise CheckError(f"{where}: no [[corner]] tables")
    found = []
    for index, corner in enumerate(corners):
        place = f"{where}: corner[{index}]"
        process = need(corner, "process", "text", place)
        if process not in known:
            raise CheckError(f"{place}: the kit's models have no section {process!r}")
        found.append((process, need(corner, "temp", "number", place)))

    rows = data.get("spec", [])
    if not isinstance(rows, list):
        raise CheckError(f"{where}: spec is not a list of [[spec]] rows")
    supplies = set()
    for index, row in enumerate(rows):
        place = f"{where}: spec[{index}]"
        at = row.get("at") if isinstance(row, dict) else None
        if at is None or (isinstance(at, dict) and "vdd" not in at):
            continue
        values = need(at, "vdd", "list", f"{place}: at")
        if not values:
            raise CheckError(f"{place}: at.vdd lists nothing")
        for value in values:
            vdd = need({"vdd": value}, "vdd", "number", f"{place}: at")
            if vdd <= 0:
                raise CheckError(f"{place}: supply {vdd:g} V is not positive")
            supplies.add(vdd)
    if not supplies:
        raise CheckError(f"{where}: no row gives supplies in at = {{vdd = [...]}}")

    points = [Point(process, temp, vdd) for process, temp in found for vdd in sorted(supplies)]
    return list(dict.fromkeys(points))


# decks and runs

def deck(assumptions, point, state, library, options):
    levels = assumptions.states[state]
    sweep = assumptions.sweep
    lines = [f"* operating-point check: {point}, state {state}, from {assumptions.source}",
             f".lib {library} {point.process}",
             f".temp {point.temp:g}",
             f".option {options}",
             f".include {assumptions.netlist}",
             *assumptions.harness,
             f"Vopcheck_supply {assumptions.supply} 0 {point.vdd:.6g}"]
    for index, (node, level) in enumerate(levels.items(), start=1):
        lines.append(f"Vopcheck_state{index} {node} 0 {level * point.vdd:.6g}")
    lines.append(f"Vopcheck_sweep {sweep.node} 0 {sweep.start:.6g}")
    lines.append(".save all")
    for key in assumptions.keys:
        lines.append(".save " + " ".join(vector(key, parameter) for parameter in PARAMETERS))

    # one file for each device keeps every control line short
    lines += [".control", "set wr_vecnames", "set wr_singlescale",
              f"dc Vopcheck_sweep {sweep.start:.6g} {sweep.stop:.6g} {sweep.step:.6g}"]
    for index, key in enumerate(assumptions.keys):
        names = " ".join(vector(key, parameter) for parameter in PARAMETERS)
        lines.append(f"wrdata sweep_{index}.txt {names}")
    lines.append("wrdata nodes.txt allv")
    for number, amplifier in enumerate(assumptions.amplifiers):
        own = amplifier.sweep
        lines.append(f"dc Vopcheck_sweep {own.start:.6g} {own.stop:.6g} {own.step:.6g}")
        for index, key in enumerate(amplifier.tails):
            names = " ".join(vector(key, parameter) for parameter in PARAMETERS)
            lines.append(f"wrdata amplifier{number}_{index}.txt {names}")
        lines.append(f"wrdata amplifier{number}_nodes.txt allv")
    return "\n".join(lines + [".endc", ".end", ""])


def read_table(path, names, sweep):
    """Columns of one wrdata file, checked against the vectors and the sweep it should hold."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: ngspice wrote no data")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split()[1:] != names:
        raise CheckError(f"{path}: the header does not name {', '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names) + 1:
            raise CheckError(f"{path}:{number}: {len(fields)} fields, expected {len(names) + 1}")
        try:
            values = [float(text) for text in fields]
        except ValueError as err:
            raise CheckError(f"{path}:{number}: unreadable value in {line.strip()!r}") from err
        if not all(math.isfinite(value) for value in values):
            raise CheckError(f"{path}:{number}: value not finite in {line.strip()!r}")
        rows.append(values)
    expected = sweep.values
    if len(rows) != len(expected):
        raise CheckError(f"{path}: {len(rows)} sweep steps, expected {len(expected)}")
    for row, value in zip(rows, expected):
        if abs(row[0] - value) > 1e-6:
            raise CheckError(f"{path}: sweep step at {row[0]:g} V, expected {value:g} V")
    columns = list(zip(*rows))
    return list(columns[0]), {name: list(column) for name, column in zip(names, columns[1:])}


def driven(assumptions):
    """The nodes the check drives itself, in ngspice's lower case."""
    names = {assumptions.supply, assumptions.sweep.node}
    names |= {node for levels in assumptions.states.values() for node in levels}
    return {name.lower() for name in names}


def read_nodes(path, sweep, skipped):
    """Every node voltage of one wrdata file of allv, less the skipped nodes."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: ngspice wrote no data")
    header = path.read_text().split("\n", 1)[0].split()
    if len(header) < 2:
        raise CheckError(f"{path}: no header of node names")
    # allv also holds the sweep's scale, the devices' voltages (@m.x1.m1[vds]) and the
    # body nodes inside the kit's models (m.x1.m1#body), which sit on their bulk's rail
    steps, columns = read_table(path, header[1:], sweep)
    nodes = {name: column for name, column in columns.items()
             if name != header[0] and not name.startswith("@") and "#" not in name
             and name not in skipped}
    if not nodes:
        raise CheckError(f"{path}: no node voltages")
    return steps, nodes


@dataclass
class Run:
    point: Point
    state: str
    steps: list
    values: dict
    amplifiers: list = field(default_factory=list)
    # (steps, {node: voltages}) of the sweep, then of each amplifier's sweep
    nodes: list = field(default_factory=list)


def device_values(columns, key):
    return {parameter: columns[vector(key, parameter)] for parameter in PARAMETERS}


def explain(output, point, state, folder):
    missing = MISSING_VECTOR.search(output)
    if missing:
        name = missing.group(1)
        kind = "device path or model" if name.startswith("@") else "node"
        raise CheckError(f"{point}, state {state}: ngspice has no vector {name} (no such {kind})")
    # the title line echoes the assumptions file's name, which may hold any word
    trouble = [line for line in re.split(r"[\r\n]+", output)
               if TROUBLE.search(line) and not line.startswith("Circuit:")]
    if trouble:
        raise CheckError(f"{point}, state {state}: ngspice reports {trouble[0].strip()!r} "
                         f"({Path(folder) / 'run.log'})")


def read_run(assumptions, point, state, folder):
    folder = Path(folder)
    values = {}
    steps = None
    for index, key in enumerate(assumptions.keys):
        names = [vector(key, parameter) for parameter in PARAMETERS]
        steps, columns = read_table(folder / f"sweep_{index}.txt", names, assumptions.sweep)
        values[key] = device_values(columns, key)
    run = Run(point, state, steps, values)
    skipped = driven(assumptions)
    run.nodes.append(read_nodes(folder / "nodes.txt", assumptions.sweep, skipped))
    for number, amplifier in enumerate(assumptions.amplifiers):
        tails = {}
        for index, key in enumerate(amplifier.tails):
            names = [vector(key, parameter) for parameter in PARAMETERS]
            inputs, columns = read_table(folder / f"amplifier{number}_{index}.txt", names,
                                         amplifier.sweep)
            tails[key] = device_values(columns, key)
        run.amplifiers.append((inputs, tails))
        run.nodes.append(read_nodes(folder / f"amplifier{number}_nodes.txt", amplifier.sweep,
                                    skipped))
    return run


def run_point(assumptions, point, state, folder, library, options):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    try:
        output = run_ngspice(deck(assumptions, point, state, library, options), folder)
    except BenchError:
        # name the missing vector or the failed step where the log shows one
        log = folder / "run.log"
        explain(log.read_text() if log.is_file() else "", point, state, folder)
        raise
    explain(output, point, state, folder)
    return read_run(assumptions, point, state, folder)


def simulate(assumptions, points, out, options, jobs=2, library=None, crossing=None):
    """Every point in every state, the crossing's last, in parallel.

    Returns the runs and the errors, each keyed by (point, state) and, for the crossing,
    by ("crossing", state).
    """
    library = library or library_file()
    tasks = [((point, state), point, f"{point.folder}_{state}")
             for point in points for state in assumptions.states]
    if crossing:
        tasks += [(("crossing", state), crossing, f"crossing_{crossing.folder}_{state}")
                  for state in assumptions.states]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(run_point, assumptions, point, key[1], Path(out) / name,
                                    library, options)
                   for key, point, name in tasks}
    runs, errors = {}, {}
    for key, future in futures.items():
        try:
            runs[key] = future.result()
        except (BenchError, CheckError) as err:
            errors[key] = str(err)
    return runs, errors


# figures

@dataclass
class Worst:
    value: float = math.nan
    point: Point = None
    state: str = ""
    step: float = math.nan
    figures: dict = field(default_factory=dict)


def headroom(figures, index):
    return abs(figures["vds"][index]) - abs(figures["vdsat"][index])


def least_headroom(runs, key):
    worst = Worst()
    for run in runs:
        figures = run.values[key]
        for index, step in enumerate(run.steps):
            value = headroom(figures, index)
            if worst.point is None or value < worst.value:
                worst = Worst(value, run.point, run.state, step,
                              {name: figures[name][index] for name in PARAMETERS})
    return worst


def furthest_current(runs, branch):
    worst = Worst()
    for run in runs:
        figures = run.values[branch.key]
        for index, step in enumerate(run.steps):
            error = abs(figures["id"][index]) / branch.current - 1
            if worst.point is None or abs(error) > abs(worst.value):
                worst = Worst(error, run.point, run.state, step,
                              {name: figures[name][index] for name in PARAMETERS})
    return worst


def current_holds(branch, worst):
    current = abs(worst.figures["id"])
    return branch.current * (1 - branch.tolerance) <= current \
        <= branch.current * (1 + branch.tolerance)


@dataclass
class Edge:
    below: float
    above: float
    turns_on: bool

    def __str__(self):
        return f"{'on' if self.turns_on else 'off'} {self.below:.3f}-{self.above:.3f} V"


def edges_of(inputs, flags):
    """Where the flags change, each edge between the step before and the step after."""
    return [Edge(inputs[index - 1], inputs[index], flags[index])
            for index in range(1, len(inputs)) if flags[index] != flags[index - 1]]


def band_edges(inputs, figures, margin):
    """Where the tail's saturation changes, each between the step before and the step after."""
    saturated = [headroom(figures, index) >= margin for index in range(len(inputs))]
    return edges_of(inputs, saturated), saturated


def described(edges, flags, throughout, never):
    if edges:
        return ", ".join(str(edge) for edge in edges)
    if not flags:
        return "no steps"
    return throughout if flags[0] else never


def complete(figures, inputs):
    return isinstance(figures, dict) and all(
        len(figures.get(parameter, ())) == len(inputs) for parameter in ("vds", "vdsat"))


def amplifier_rows(amplifier, run, number):
    """A row for each tail, shown only, and one for the stage, which gates, with the faults.

    A step is served when at least one tail is saturated. A complementary stage hands over
    from one pair to the other inside its range, so only the edges of the served steps gate.
    """
    inputs, tails = run.amplifiers[number] if number < len(run.amplifiers) else ([], {})
    bottom, top = amplifier.window
    at = f"at {run.point}, state {run.state}"
    rows, faults = [], []
    served = [False] * len(inputs)
    for key in amplifier.tails:
        figures = tails.get(key)
        if not complete(figures, inputs):
            rows.append((key[0], "no figures", False))
            faults.append(f"{amplifier.name}: tail {key[0]} has no figures over the sweep {at}")
            continue
        edges, saturated = band_edges(inputs, figures, amplifier.margin)
        served = [before or now for before, now in zip(served, saturated)]
        rows.append((key[0], described(edges, saturated, "none, saturated throughout",
                                       "none, never saturated"), None))

    # stage
    edges = edges_of(inputs, served)
    window = [(value, flag) for value, flag in zip(inputs, served)
              if bottom - 1e-9 <= value <= top + 1e-9]
    unserved = [value for value, flag in window if not flag]
    # An edge lies anywhere between its two steps, so an unserved step next to the window
    # still puts the edge inside it.
    reaching = [edge for edge in edges
                if edge.above >= bottom - 1e-9 and edge.below <= top + 1e-9]
    if not window:
        faults.append(f"{amplifier.name}: no input step inside {bottom:.3f}-{top:.3f} V {at}")
    elif unserved:
        faults.append(f"{amplifier.name}: no tail saturated from {unserved[0]:.3f} to "
                      f"{unserved[-1]:.3f} V, inside {bottom:.3f}-{top:.3f} V, {at}")
    elif reaching:
        outside = ", ".join(f"{edge.below if edge.turns_on else edge.above:.3f}"
                            for edge in reaching)
        faults.append(f"{amplifier.name}: no tail saturated at {outside} V, next to "
                      f"{bottom:.3f}-{top:.3f} V, so the stage's edge "
                      f"{', '.join(str(edge) for edge in reaching)} reaches inside it, {at}")
    rows.append((STAGE, described(edges, served, "none, a tail saturated throughout",
                                  "none, no tail ever saturated"), not faults))
    return rows, faults


def largest_error(errors):
    """The (step, error) of the largest magnitude, the first of equals, or None."""
    worst = None
    for step, error in errors:
        if worst is None or abs(error) > abs(worst[1]):
            worst = (step, error)
    return worst


def tracker_row(tracker, run, node):
    """The worst error inside the relied-on range, which gates, and outside it, shown."""
    at = f"at {run.point}, state {run.state}"
    steps, voltages = run.nodes[0] if run.nodes else ([], {})
    voltages = voltages.get(tracker.node, [])
    if not steps or len(voltages) != len(steps):
        return (["no voltages", "", "", ""], False,
                f"{tracker.name}: no voltages of {tracker.node} over the {node} sweep {at}")
    # the sweep node is held at each step, so the step is its voltage
    inside, outside = [], []
    for step, voltage in zip(steps, voltages):
        (inside if tracker.covers(step) else outside).append((step, voltage - step))
    low, high = tracker.relied
    worst = largest_error(inside)
    if worst is None:
        return (["no steps", "", *stepped(largest_error(outside))], False,
                f"{tracker.name}: no {node} step inside {low:.3f}-{high:.3f} V {at}")
    fault = None
    if abs(worst[1]) > tracker.limit:
        fault = (f"{tracker.name} ({tracker.node}): error {signed_mv(worst[1])} beyond its "
                 f"limit {mv(tracker.limit)} {at}, {node} {worst[0]:.3f} V")
    return [*stepped(worst), *stepped(largest_error(outside))], fault is None, fault


@dataclass
class Excursion:
    beyond: float = -math.inf
    node: str = ""
    voltage: float = math.nan
    point: Point = None
    state: str = ""
    step: float = math.nan


def furthest_beyond(runs, below):
    """The node furthest beyond VSS (below) or the supply, and every node past RAIL."""
    worst, past = Excursion(), set()
    for run in runs:
        for steps, nodes in run.nodes:
            for name, voltages in nodes.items():
                for step, voltage in zip(steps, voltages):
                    beyond = -voltage if below else voltage - run.point.vdd
                    if beyond > RAIL:
                        past.add(name)
                    if worst.point is None or beyond > worst.beyond:
                        worst = Excursion(beyond, name, voltage, run.point, run.state, step)
    return worst, past


# report

@dataclass
class Table:
    title: str
    headers: list
    rows: list

    def text(self):
        widths = [max(len(str(row[index])) for row in [self.headers] + self.rows)
                  for index in range(len(self.headers))]
        lines = [self.title]
        for row in [self.headers] + self.rows:
            lines.append("  ".join(str(cell).ljust(width)
                                   for cell, width in zip(row, widths)).rstrip())
        return lines

    def markdown(self):
        lines = [f"### {self.title}", "",
                 "| " + " | ".join(cell.replace("|", "\\|") for cell in self.headers) + " |",
                 "|" + "---|" * len(self.headers)]
        lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |"
                  for row in self.rows]
        return lines


@dataclass
class Report:
    passed: bool
    blocks: list
    failures: list
    verdict: str = ""

    def text(self):
        lines = []
        for block in self.blocks:
            lines += block.text() if isinstance(block, Table) else [block]
            lines.append("")
        if self.failures:
            lines += ["Failures:"] + [f"  {failure}" for failure in self.failures] + [""]
        return lines + [self.verdict]

    def markdown(self, source):
        lines = [f"<!-- Generated by bakeplate.opcheck from {source}. Edits are overwritten. -->",
                 ""]
        for block in self.blocks:
            lines += block.markdown() if isinstance(block, Table) else [block]
            lines.append("")
        if self.failures:
            lines += ["Failures:", ""] + [f"- {failure}" for failure in self.failures] + [""]
        return lines + [self.verdict, ""]


def mv(value):
    return f"{value * 1e3:.1f} mV"


def signed_mv(value):
    return f"{value * 1e3:+.1f} mV"


def stepped(worst):
    if worst is None:
        return ["none", ""]
    step, error = worst
    return [signed_mv(error), f"{step:.3f} V"]


def ua(value):
    return f"{value * 1e6:.2f} uA"


def where(worst):
    return [str(worst.point), worst.state, f"{worst.step:.3f} V"]


def device_table(title, devices, runs, node, verdicts):
    rows, slack = [], []
    for device in devices:
        worst = least_headroom(runs, device.key)
        holds = worst.value >= device.margin
        rows.append([device.name, device.path, device.role, mv(device.margin),
                     mv(abs(worst.figures["vds"])), mv(abs(worst.figures["vdsat"])),
                     mv(worst.value), mv(worst.value - device.margin), *where(worst),
                     verdicts[holds]])
        slack.append((worst.value - device.margin, device, worst, holds))
    headers = ["Device", "Path", "Role", "Margin", "|Vds|", "Vdsat", "|Vds| - Vdsat", "Slack",
               "Point", "State", node, "Result"]
    return Table(title, headers, rows), slack


def branch_table(title, branches, runs, node, verdicts):
    rows, results = [], []
    for branch in branches:
        worst = furthest_current(runs, branch)
        holds = current_holds(branch, worst)
        rows.append([branch.name, branch.path, ua(branch.current),
                     f"{branch.tolerance * 100:.1f} %", ua(abs(worst.figures["id"])),
                     f"{worst.value * 100:+.2f} %", *where(worst), verdicts[holds]])
        results.append((branch, worst, holds))
    headers = ["Branch", "Path", "Nominal", "Tolerance", "|Id|", "Error", "Point", "State", node,
               "Result"]
    return Table(title, headers, rows), results


def rail_table(title, runs, supply, node, verdicts):
    rows, results = [], []
    for rail, below in (("VSS", True), (supply, False)):
        worst, past = furthest_beyond(runs, below)
        holds = worst.beyond <= RAIL
        rows.append([rail, worst.node, f"{worst.voltage:.3f} V", mv(worst.beyond), *where(worst),
                     verdicts[holds]])
        results.append((rail, below, worst, past, holds))
    headers = ["Rail", "Node", "Voltage", "Beyond", "Point", "State", node, "Result"]
    return Table(title, headers, rows), results


def amplifier_table(title, assumptions, runs, verdicts):
    rows, faults = [], []
    for number, amplifier in enumerate(assumptions.amplifiers):
        bottom, top = amplifier.window
        for run in runs:
            found_rows, found = amplifier_rows(amplifier, run, number)
            faults += found
            for path, text, clear in found_rows:
                result = TAIL_RESULT if clear is None else verdicts[clear]
                rows.append([amplifier.name, str(run.point), run.state, path, text,
                             f"{bottom:.3f}-{top:.3f} V", result])
    headers = ["Amplifier", "Point", "State", "Tail", "Edges", "Keep-out", "Result"]
    return Table(title, headers, rows), faults


def tracker_table(title, assumptions, runs, verdicts):
    rows, faults = [], []
    node = assumptions.sweep.node
    for tracker in assumptions.trackers:
        low, high = tracker.relied
        for run in runs:
            cells, holds, fault = tracker_row(tracker, run, node)
            if fault:
                faults.append(fault)
            rows.append([tracker.name, tracker.node, str(run.point), run.state,
                         f"{low:.3f}-{high:.3f} V", mv(tracker.limit), *cells, verdicts[holds]])
    headers = ["Tracker", "Node", "Point", "State", "Relied", "Limit", "Worst inside",
               "Inside at", "Worst outside", "Outside at", "Result"]
    return Table(title, headers, rows), faults


GATING = {True: "pass", False: "FAIL"}
SHOWN = {True: "holds", False: "misses"}
TAIL_RESULT = "shown"


def ordered(runs, points, states):
    return [runs[(point, state)] for point in points for state in states]


def run_failure(point, state, error):
    return error if error.startswith(str(point)) else f"{point}, state {state}: {error}"


def evaluate(assumptions, points, runs, errors, crossing=None):
    """The report on the runs of simulate(). Only the gating points can fail it."""
    node = assumptions.sweep.node
    states = list(assumptions.states)
    gating_errors = {key: error for key, error in errors.items() if key[0] != "crossing"}
    failures = [run_failure(point, state, error)
                for (point, state), error in gating_errors.items()]
    supplies = ", ".join(f"{vdd:g}" for vdd in sorted({point.vdd for point in points}))
    corners = ", ".join(dict.fromkeys(f"{point.process} {point.temp:g} C" for point in points))
    blocks = [f"Operating-point check of {assumptions.source} on {shown(assumptions.netlist)}.",
              f"Points: {corners}, each at {supplies} V, in states {', '.join(states)}. "
              "Only the transistor section of each corner is applied. Resistor and capacitor "
              "corners are not."]
    if crossing:
        blocks.append(f"Crossing: {crossing}, printed and not gating.")

    # gating points
    if not gating_errors:
        gating = ordered(runs, points, states)
        devices, slack = device_table(
            f"Devices: least |Vds| - Vdsat over every point, state and {node} step",
            assumptions.devices, gating, node, GATING)
        branches, currents = branch_table(
            f"Branches: |Id| furthest from nominal over every point, state and {node} step",
            assumptions.branches, gating, node, GATING)
        rails, excursions = rail_table(
            f"Rails: the node furthest beyond VSS and {assumptions.supply} over every point, "
            f"state and {node} step, at most {mv(RAIL)}", gating, assumptions.supply, node, GATING)
        blocks += [devices, branches, rails]
        for margin, device, worst, holds in slack:
            if not holds:
                failures.append(f"{device.name} ({device.path}): |Vds| - Vdsat {mv(worst.value)} "
                                f"under its margin {mv(device.margin)} at {worst.point}, "
                                f"state {worst.state}, {node} {worst.step:.3f} V")
        for branch, worst, holds in currents:
            if not holds:
                failures.append(f"{branch.name} ({branch.path}): |Id| "
                                f"{ua(abs(worst.figures['id']))} is {worst.value * 100:+.2f} % "
                                f"from {ua(branch.current)}, beyond {branch.tolerance * 100:.1f} % "
                                f"at {worst.point}, state {worst.state}, {node} {worst.step:.3f} V")
        for rail, below, worst, past, holds in excursions:
            if not holds:
                side = "below" if below else "above"
                others = f" ({len(past)} nodes past the limit)" if len(past) > 1 else ""
                failures.append(f"node {worst.node} at {worst.voltage:.3f} V is "
                                f"{mv(worst.beyond)} {side} {rail}, more than {mv(RAIL)}, at "
                                f"{worst.point}, state {worst.state}, {node} {worst.step:.3f} V"
                                f"{others}")
        if assumptions.amplifiers:
            table, faults = amplifier_table(
                "Amplifier band edges: each tail's saturation over its input sweep, shown, and "
                "the stage's, where any tail is saturated, against the relied-on range and its "
                "guard", assumptions, gating, GATING)
            blocks.append(table)
            failures += faults
        else:
            blocks.append("No amplifier is listed.")
        if assumptions.trackers:
            table, faults = tracker_table(
                f"Trackers: V(node) - V({node}) at each {node} step, the worst inside the "
                "relied-on range against the limit and the worst outside it, shown",
                assumptions, gating, GATING)
            blocks.append(table)
            failures += faults
        else:
            blocks.append("No tracker is listed.")
        margin, device, worst, _ = min(slack, key=lambda item: item[0])
        blocks.append(f"Least slack: {device.name} ({device.path}), {mv(margin)} over its margin "
                      f"at {worst.point}, state {worst.state}, {node} {worst.step:.3f} V.")

    # crossing
    if crossing:
        blocks.append(f"Crossing {crossing} (not gating)")
        crossing_errors = [run_failure(crossing, key[1], error)
                           for key, error in errors.items() if key[0] == "crossing"]
        if crossing_errors:
            blocks += [f"Not run: {error}" for error in crossing_errors]
        else:
            shown_runs = [runs[("crossing", state)] for state in states]
            blocks.append(device_table(f"Devices at {crossing}, not gating",
                                       assumptions.devices, shown_runs, node, SHOWN)[0])
            blocks.append(branch_table(f"Branches at {crossing}, not gating",
                                       assumptions.branches, shown_runs, node, SHOWN)[0])
            blocks.append(rail_table(f"Rails at {crossing}, not gating", shown_runs,
                                     assumptions.supply, node, SHOWN)[0])
            if assumptions.amplifiers:
                blocks.append(amplifier_table(f"Amplifier band edges at {crossing}, not gating",
                                              assumptions, shown_runs, SHOWN)[0])
            if assumptions.trackers:
                blocks.append(tracker_table(f"Trackers at {crossing}, not gating", assumptions,
                                            shown_runs, SHOWN)[0])

    passed = not failures
    return Report(passed, blocks, failures, "OPCHECK PASS" if passed else "OPCHECK FAIL")


def check(assumptions_path, limits_path, config_path, out, jobs=2, library=None):
    library = Path(library or library_file())
    assumptions = load_assumptions(assumptions_path)
    points = load_points(limits_path, library)
    options = load_options(config_path)
    crossing = Point(*CROSSING)
    runs, errors = simulate(assumptions, points, out, options, jobs, library, crossing)
    return evaluate(assumptions, points, runs, errors, crossing), assumptions


Parser = failing_parser("opcheck", "OPCHECK FAIL", 1)


def workers(text):
    count = int(text)
    if count < 1:
        raise argparse.ArgumentTypeError("needs at least one worker")
    return count


def main(argv=None):
    parser = Parser(prog="python3 -m bakeplate.opcheck",
                    description="Hold the sizing's operating-point assumptions against ngspice "
                                "at every locked corner and supply.")
    parser.add_argument("assumptions", help="the sizing's assumptions (JSON)")
    parser.add_argument("--limits", required=True, help="locked limits file with the corners")
    parser.add_argument("--config", required=True,
                        help="signoff configuration whose [spice] options the runs use")
    parser.add_argument("--out", required=True, help="folder for the run folders")
    parser.add_argument("--table", help="also write the tables to this Markdown file")
    parser.add_argument("--jobs", type=workers, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)

    # A crash must never read as a pass.
    try:
        report, assumptions = check(args.assumptions, args.limits, args.config, args.out,
                                    args.jobs)
    except Exception as err:
        print(f"opcheck stopped: {type(err).__name__}: {err}")
        print("OPCHECK FAIL")
        return 1
    text = report.text()
    if args.table:
        try:
            Path(args.table).write_text("\n".join(report.markdown(assumptions.source)))
        except OSError as err:
            text[-1:] = [f"cannot write {args.table}: {err}", "", "OPCHECK FAIL"]
            report.passed = False
    print("\n".join(text))
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
