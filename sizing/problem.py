# ============================================================================
# problem.py : sizing problem read from a TOML file
# ============================================================================

import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .cost import CostError, Limit, Secondary
from .grid import GRID_UM, MOS_MODELS, BinError, Bins, below, kit_models, snap, snap_up
from .netlist import NetlistError, find_instance, number
from .spice import Corner

PARAMETERS = ("w", "l", "m", "nf")

TOP_KEYS = {"name", "root", "kit", "p", "width", "centre_points", "workers", "max_batches",
            "resolution", "generators", "scratch", "shrinks", "cells", "factor", "bench",
            "corner", "limits", "secondary"}
FACTOR_KEYS = {"name", "file", "subckt", "instance", "parameter", "low", "high", "grid", "ties"}
BENCH_KEYS = {"name", "deck", "figures", "corners", "cpu_limit", "wall_limit", "post"}
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}
LIMIT_KEYS = {"min", "max", "corners", "scale"}
SECONDARY_KEYS = {"figure", "weight", "scale", "corners"}


class ProblemError(ValueError):
    pass


@dataclass(frozen=True)
class Target:
    file: str
    subckt: str
    instance: str


@dataclass
class Factor:
    name: str
    parameter: str
    low: float
    high: float
    grid: float
    targets: list

    @property
    def home(self):
        return self.targets[0]


@dataclass
class Bench:
    name: str
    deck: str
    figures: list
    corners: tuple | None
    cpu_limit: int
    wall_limit: float
    post: str | None = None


@dataclass
class Problem:
    name: str
    source: Path
    root: Path
    kit: Path
    factors: list
    cells: list
    benches: list
    corners: list
    limits: list
    secondary: Secondary | None
    p: float = 8.0
    width: float = 0.01
    centre_points: int = 3
    workers: int = 4
    max_batches: int = 12
    resolution: int = 4
    generators: list | None = None
    shrinks: int = 3
    scratch: Path | None = None
    instances: dict = field(default_factory=dict)
    bins: Bins | None = None

    # --- Region --------------------------------------------------------------

    @property
    def names(self):
        return [factor.name for factor in self.factors]

    @property
    def low(self):
        return np.array([factor.low for factor in self.factors])

    @property
    def high(self):
        return np.array([factor.high for factor in self.factors])

    @property
    def grid(self):
        return np.array([factor.grid for factor in self.factors])

    def floor(self, centre):
        """Smallest half-width: 1 % of each size, two grid steps at least."""
        return np.maximum(0.01 * np.abs(centre), 2.0 * self.grid)

    # --- Trial sizes ---------------------------------------------------------

    def _instance_value(self, target, parameter, sizes):
        for index, factor in enumerate(self.factors):
            if factor.parameter == parameter and target in factor.targets:
                return sizes[index], index
        parameters = self.instances[target].parameters
        if parameter not in parameters:
            return (1.0 if parameter == "nf" else None), None
        return number(parameters[parameter], f"{target.instance} {parameter}"), None

    def place(self, raw):
        """Clip to the factor ranges, snap to the grid, and move into the bins."""
        sizes = np.clip(np.asarray(raw, dtype=float), self.low, self.high)
        order = sorted(range(len(self.factors)),
                       key=lambda i: {"nf": 0, "m": 0, "l": 1, "w": 2}[self.factors[i].parameter])
        for index in order:
            factor = self.factors[index]
            grid = factor.grid
            if factor.parameter == "w":
                fingers, _ = self._instance_value(factor.home, "nf", sizes)
                grid = factor.grid * fingers
            sizes[index] = snap(sizes[index], grid)
        if self.bins is None:
            return sizes

        for _ in range(3):
            moved = False
            for target, instance in self.instances.items():
                if not self.bins.known(instance.device):
                    continue
                length, length_index = self._instance_value(target, "l", sizes)
                width, width_index = self._instance_value(target, "w", sizes)
                if length_index is None and width_index is None:
                    continue
                if length is None or width is None:
                    raise BinError(f"{target.instance} in {target.file} needs literal l= and w= "
                                   f"for the bin check")
                fingers, _ = self._instance_value(target, "nf", sizes)
                if self.bins.covering(instance.device, length, width, fingers):
                    continue
                movable = [p for p, i in (("l", length_index), ("w", width_index)) if i is not None]
                length, width = self.bins.nearest(instance.device, length, width, fingers, movable)
                if length_index is not None:
                    sizes[length_index] = length
                if width_index is not None:
                    sizes[width_index] = width
                moved = True
            if not moved:
                return sizes
        raise BinError(f"no bin holds every instance at sizes {dict(zip(self.names, sizes))}")

    def edits(self, sizes):
        """{file: {(subckt, instance): {parameter: value}}} for one trial point."""
        edits = {}
        for factor, value in zip(self.factors, sizes):
            for target in factor.targets:
                cell = edits.setdefault(target.file, {})
                cell.setdefault((target.subckt, target.instance), {})[factor.parameter] = float(value)
        return edits

    def figures(self):
        return [figure for bench in self.benches for figure in bench.figures]


# --- Loading -----------------------------------------------------------------

def _check_keys(table, allowed, where):
    unknown = set(table) - allowed
    if unknown:
        raise ProblemError(f"{where}: unknown key {', '.join(sorted(unknown))}")


def _need(table, key, where):
    if key not in table:
        raise ProblemError(f"{where}: missing key {key}")
    return table[key]


def _path(base, text):
    path = Path(os.path.expandvars(str(text)))
    return (path if path.is_absolute() else base / path).resolve()


def load(path, kit=None):
    source = Path(path).resolve()
    try:
        with open(source, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise ProblemError(f"no problem file at {source}") from None
    except tomllib.TOMLDecodeError as error:
        raise ProblemError(f"{source}: {error}") from None
    _check_keys(data, TOP_KEYS, source.name)
    root = _path(source.parent, data.get("root", "."))

    if kit is None and "kit" in data:
        kit = _path(root, data["kit"])
    if kit is None:
        kit = kit_models().parents[3]
    kit = Path(kit)

    # Factors
    factors = []
    instances = {}
    cells = [str(_path(root, cell)) for cell in data.get("cells", [])]
    for position, table in enumerate(data.get("factor", []), 1):
        where = f"factor {table.get('name', position)}"
        _check_keys(table, FACTOR_KEYS, where)
        name = _need(table, "name", where)
        parameter = str(_need(table, "parameter", where)).lower()
        if parameter not in PARAMETERS:
            raise ProblemError(f"{where}: parameter {parameter} is not one of {', '.join(PARAMETERS)}")
        grid = float(table.get("grid", 1 if parameter in ("m", "nf") else GRID_UM))
        low, high = float(_need(table, "low", where)), float(_need(table, "high", where))
        low, high = snap(low, grid), snap(high, grid)
        if not low < high:
            raise ProblemError(f"{where}: low {low:g} is not below high {high:g} on the grid")
        home = Target(str(_path(root, _need(table, "file", where))),
                      _need(table, "subckt", where), _need(table, "instance", where))
        targets = [home]
        for tie in table.get("ties", []):
            if isinstance(tie, str):
                targets.append(Target(home.file, home.subckt, tie))
            else:
                _check_keys(tie, {"file", "subckt", "instance"}, f"{where} tie")
                targets.append(Target(str(_path(root, tie.get("file", home.file))),
                                      tie.get("subckt", home.subckt), _need(tie, "instance", f"{where} tie")))
        for target in targets:
            if target.file not in cells:
                cells.append(target.file)
            if target not in instances:
                try:
                    text = Path(target.file).read_text(encoding="utf-8")
                except FileNotFoundError:
                    raise ProblemError(f"{where}: no cell file {target.file}") from None
                try:
                    instances[target] = find_instance(text, target.subckt, target.instance, target.file)
                except NetlistError as error:
                    raise ProblemError(f"{where}: {error}") from None
            if parameter not in instances[target].parameters:
                raise ProblemError(
                    f"{where}: instance {target.instance} in {target.file} has no parameter {parameter}")
        factors.append(Factor(name, parameter, low, high, grid, targets))
    if not factors:
        raise ProblemError(f"{source.name}: no [[factor]]")
    names = [factor.name for factor in factors]
    if len(set(names)) != len(names):
        raise ProblemError(f"{source.name}: two factors share one name")
    for cell in cells:
        if not Path(cell).is_file():
            raise ProblemError(f"{source.name}: no cell file {cell}")

    # Benches and corners
    benches = []
    for position, table in enumerate(data.get("bench", []), 1):
        where = f"bench {table.get('name', position)}"
        _check_keys(table, BENCH_KEYS, where)
        deck = _path(root, _need(table, "deck", where))
        if not deck.is_file():
            raise ProblemError(f"{where}: no deck {deck}")
        cpu = int(table.get("cpu_limit", 600))
        post = None
        if "post" in table:
            post = _path(root, table["post"])
            if not post.is_file():
                raise ProblemError(f"{where}: no post script {post}")
        benches.append(Bench(_need(table, "name", where), str(deck), list(_need(table, "figures", where)),
                             tuple(table["corners"]) if "corners" in table else None,
                             cpu, float(table.get("wall_limit", 3 * cpu + 60)),
                             str(post) if post else None))
    if not benches:
        raise ProblemError(f"{source.name}: no [[bench]]")
    all_figures = [figure for bench in benches for figure in bench.figures]
    if len(set(all_figures)) != len(all_figures):
        raise ProblemError(f"{source.name}: a figure is named by two benches")

    corners = []
    for position, table in enumerate(data.get("corner", []), 1):
        where = f"corner {table.get('name', position)}"
        _check_keys(table, CORNER_KEYS, where)
        corners.append(Corner(_need(table, "name", where), _need(table, "process", where),
                              float(_need(table, "vdd", where)), float(_need(table, "temp", where)),
                              table.get("res", "typical"), table.get("cap", "typical")))
    if not corners:
        raise ProblemError(f"{source.name}: no [[corner]]")
    corner_names = [corner.name for corner in corners]
    for bench in benches:
        for name in bench.corners or ():
            if name not in corner_names:
                raise ProblemError(f"bench {bench.name}: unknown corner {name}")

    def corners_of(figure):
        bench = next(bench for bench in benches if figure in bench.figures)
        return set(bench.corners or corner_names)

    def rule_corners(table, figure, where):
        if "corners" not in table:
            return None
        chosen = tuple(table["corners"])
        stray = set(chosen) - corners_of(figure)
        if stray:
            raise ProblemError(f"{where}: bench of {figure} does not run at {', '.join(sorted(stray))}")
        return chosen

    # Limits
    limits = []
    for figure, table in data.get("limits", {}).items():
        where = f"limit on {figure}"
        _check_keys(table, LIMIT_KEYS, where)
        if figure not in all_figures:
            raise ProblemError(f"{where}: no bench prints {figure}")
        if not {"min", "max"} & set(table):
            raise ProblemError(f"{where}: give min, max or both")
        chosen = rule_corners(table, figure, where)
        if chosen is None and len(corners_of(figure)) < len(corner_names):
            chosen = tuple(name for name in corner_names if name in corners_of(figure))
        for kind in ("min", "max"):
            if kind in table:
                try:
                    limits.append(Limit(figure, kind, float(table[kind]), chosen, table.get("scale")))
                except CostError as error:
                    raise ProblemError(str(error)) from None
    if not limits:
        raise ProblemError(f"{source.name}: no [limits]")

    secondary = None
    if "secondary" in data:
        table = data["secondary"]
        _check_keys(table, SECONDARY_KEYS, "secondary")
        figure = _need(table, "figure", "secondary")
        if figure not in all_figures:
            raise ProblemError(f"secondary: no bench prints {figure}")
        try:
            secondary = Secondary(figure, float(_need(table, "weight", "secondary")),
                                  float(_need(table, "scale", "secondary")),
                                  rule_corners(table, figure, "secondary"))
        except CostError as error:
            raise ProblemError(str(error)) from None

    problem = Problem(
        name=data.get("name", source.stem), source=source, root=root, kit=kit,
        factors=factors, cells=cells, benches=benches, corners=corners, limits=limits,
        secondary=secondary, p=float(data.get("p", 8)), width=float(data.get("width", 0.01)),
        centre_points=int(data.get("centre_points", 3)), workers=int(data.get("workers", 4)),
        max_batches=int(data.get("max_batches", 12)), resolution=int(data.get("resolution", 4)),
        generators=data.get("generators"), shrinks=int(data.get("shrinks", 3)),
        scratch=_path(root, data["scratch"]) if "scratch" in data else None,
        instances=instances)
    if problem.centre_points < 0 or problem.workers < 1 or problem.max_batches < 1:
        raise ProblemError(f"{source.name}: centre_points, workers or max_batches out of range")

    # Bins of the kit's MOS devices
    if any(instance.device in MOS_MODELS for instance in instances.values()):
        try:
            problem.bins = Bins.from_kit(kit)
        except BinError as error:
            raise ProblemError(str(error)) from None
        for factor in factors:
            for target in factor.targets:
                device = instances[target].device
                if problem.bins.known(device) and factor.parameter in ("l", "w"):
                    fingers, _ = problem._instance_value(target, "nf", problem.low)
                    try:
                        problem.bins.check_range(device, factor.parameter, factor.low, factor.high,
                                                 fingers, f"factor {factor.name}")
                    except BinError as error:
                        raise ProblemError(str(error)) from None

                    # Keep the region inside the sizes the bins cover
                    least, most = problem.bins.span(device, factor.parameter, fingers)
                    grid = factor.grid * (fingers if factor.parameter == "w" else 1)
                    factor.low = max(factor.low, snap_up(least, grid))
                    factor.high = min(factor.high, below(most, grid))
    return problem
