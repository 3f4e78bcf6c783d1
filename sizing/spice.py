# ============================================================================
# spice.py : ngspice runs of trial sizes at each corner
# ============================================================================

import math
import os
import queue
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from .convergence import first_unconverged
from .netlist import set_parameters

RESCAP_FILES = {"typical": "nom", "high": "high", "low": "low"}

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

THREAD_VARIABLES = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS",
                    "NUMEXPR_NUM_THREADS", "VECLIB_MAXIMUM_THREADS")

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")
TRAILING_PAIRS = re.compile(r"^(\s*[A-Za-z_]\w*\s*=\s*\S+)*\s*$")
ERROR_LINES = (
    re.compile(r"(?i)(?<![a-z_])error\s*(:|on line)"),
    re.compile(r"(?i)^\s*(error|fatal)\b(?!\s*=)"),
    re.compile(r"(?i)\bmeas\w*\b.*\bfailed\b"),
    re.compile(r"(?i)timestep too small"),
    re.compile(r"(?i)could not find a valid modelname"),
    re.compile(r"(?i)simulation interrupted"),
)
NORMAL_END = (
    re.compile(r"^Note: Simulation executed from \.control section"),
    re.compile(r"^ngspice-\S+ done"),
)


class SimulationError(RuntimeError):
    pass


# --- Corner header -----------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"


def corner_header(corner, kit):
    """Model and corner setup of one corner, from the kit folder."""
    kit = Path(kit)
    combined = kit / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SimulationError(f"corner {corner.name}: no kit at {kit} ({combined} is missing)")
    for level, what in ((corner.res, "res"), (corner.cap, "cap")):
        if level not in RESCAP_FILES:
            raise SimulationError(
                f"corner {corner.name}: {what} level '{level}' is not typical, high or low")
    process = corner.process.lower()
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{RESCAP_FILES[corner.res]}.spice",
        f"continuous/parameters_cap_{RESCAP_FILES[corner.cap]}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{corner.res}__cap_{corner.cap}.spice",
        f"rescap/res_{corner.res}__cap_{corner.cap}__lin.spice",
    ]
    lines = [f"* corner {corner.name}: {process}, {corner.vdd:g} V, {corner.temp:g} C, "
             f"res {corner.res}, cap {corner.cap}"]
    for name in ("MC_MM_SWITCH", "MC_PR_SWITCH"):
        lines.append(f".param {name}=0")
    for name in ("corner_factor", "process_mc_factor", "mismatch_factor"):
        lines.append(f".param {name}=1")
    for name in files:
        path = combined / name
        if not path.is_file():
            raise SimulationError(f"corner {corner.name}: the kit has no {path}")
        lines.append(f".include {path}")
    lines += [".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


# --- Deck --------------------------------------------------------------------

def check_bench(text, where):
    control = re.search(r"(?ims)^\s*\.control\b(.*?)^\s*\.endc\b", text)
    if not control:
        raise SimulationError(f"{where}: the bench has no .control section")
    if not re.search(r"(?im)^\s*set\s+num_threads\s*=\s*1\s*$", control.group(1)):
        raise SimulationError(f"{where}: the bench's .control must set num_threads=1")


INCLUDE = re.compile(r"(?i)^(\s*\.(?:include|inc|lib)\s+)([\"']?)([^\"'\s]+)([\"']?)(.*)$")


def compose_deck(bench, header, includes, folder=None, copies=None):
    """Title line of the bench, corner header, cell copies, rest of the bench.

    The deck runs from another folder, so a relative include of the bench is
    made absolute from the bench's own folder. An include of a sized cell is
    dropped, because its copy is already included above.
    """
    copies = {Path(original).resolve(): copy for original, copy in (copies or {}).items()}
    title, _, rest = bench.partition("\n")
    lines = []
    for line in rest.rstrip("\n").split("\n"):
        match = INCLUDE.match(line)
        if match and folder is not None:
            lead, quote, target, closing, tail = match.groups()
            path = Path(target)
            if not path.is_absolute():
                path = (Path(folder) / path).resolve()
            if path in copies:
                line = f"* {line.strip()} (sized copy included above)"
            else:
                line = f"{lead}{quote}{path}{closing}{tail}"
        lines.append(line)
    parts = [title, header.rstrip("\n")]
    parts += [f".include {path}" for path in includes]
    parts += lines
    return "\n".join(parts) + "\n"


# --- Log ---------------------------------------------------------------------

def parse_log(path, figures, returncode=0):
    """Figures of one run, refusing any log that does not end cleanly."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no log at {path}")
    text = path.read_text(encoding="utf-8", errors="replace")
    lines = text.splitlines()

    for number, line in enumerate(lines, 1):
        if any(pattern.search(line) for pattern in ERROR_LINES):
            raise SimulationError(f"{path}: ngspice error at line {number}: {line.strip()}")
    found = first_unconverged(lines)
    if found:
        raise SimulationError(f"{path}: operating point not converged at line {found[0]}: {found[1]}")
    if returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with status {returncode}")
    ending = [line.strip() for line in lines if line.strip()]
    if not ending or not any(p.match(ending[-1]) for p in NORMAL_END):
        raise SimulationError(f"{path}: the log ends without ngspice's normal end")
    return parse_figures(path, lines, figures)


def parse_figures(path, lines, figures):
    """Each named figure of a log's lines, printed once as one finite number."""
    wanted = {name.lower(): name for name in figures}
    values = {}
    for number, line in enumerate(lines, 1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = wanted[match.group(1).lower()]
        token, _, remainder = match.group(2).partition(" ")
        if not NUMBER.fullmatch(token) or not TRAILING_PAIRS.match(remainder):
            raise SimulationError(
                f"{path}: figure {name} at line {number} is '{match.group(2)}', not one number")
        value = float(token)
        if not math.isfinite(value):
            raise SimulationError(f"{path}: figure {name} at line {number} is {token}")
        if name in values and not math.isclose(values[name], value, rel_tol=1e-12, abs_tol=0.0):
            raise SimulationError(
                f"{path}: figure {name} printed twice with different values "
                f"({values[name]:g} and {value:g})")
        values[name] = value
    missing = [name for name in figures if name not in values]
    if missing:
        raise SimulationError(f"{path}: figure {', '.join(missing)} missing from the log")
    return values


def run_post(script, folder, figures, wall_limit):
    """Run a bench's post script in its run folder and read the figures it prints."""
    log = Path(folder) / "post.log"
    with open(log, "w", encoding="utf-8") as handle:
        try:
            process = subprocess.run([sys.executable, str(script)], cwd=folder, stdout=handle,
                                     stderr=subprocess.STDOUT, timeout=wall_limit)
        except subprocess.TimeoutExpired:
            raise SimulationError(
                f"{log}: post script had no end after {wall_limit:g} s of wall clock") from None
    lines = log.read_text(encoding="utf-8", errors="replace").splitlines()
    if process.returncode != 0:
        last = lines[-1].strip() if lines else "no output"
        raise SimulationError(f"{log}: post script exited with status {process.returncode}: {last}")
    return parse_figures(log, lines, figures)


# --- Runs --------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    point: int
    corner: Corner
    bench: object
    sizes: tuple


class Ngspice:
    """Runs every bench at every corner for a list of trial points.

    At most `workers` ngspice processes run at once, each in its own folder.
    """

    def __init__(self, problem, scratch, workers=None, program="ngspice"):
        self.problem = problem
        self.scratch = Path(scratch)
        self.workers = max(1, int(workers or problem.workers))
        self.program = program
        self.headers = {corner.name: corner_header(corner, problem.kit) for corner in problem.corners}
        self.benches = {}
        for bench in problem.benches:
            text = Path(bench.deck).read_text(encoding="utf-8")
            check_bench(text, bench.deck)
            self.benches[bench.name] = text
        self.cells = {Path(path).name: Path(path).read_text(encoding="utf-8")
                      for path in problem.cells}
        if len(self.cells) != len(problem.cells):
            raise SimulationError("two cell files share one name")
        self.runs = 0

    def _write_cells(self, folder, sizes):
        edits = self.problem.edits(sizes)
        cells = folder / "cells"
        cells.mkdir(parents=True, exist_ok=True)
        paths = []
        for path in self.problem.cells:
            name = Path(path).name
            text = self.cells[name]
            for (subckt, instance), values in edits.get(str(path), {}).items():
                text = set_parameters(text, subckt, instance, values, where=str(path))
            (cells / name).write_text(text, encoding="utf-8")
            paths.append((cells / name).resolve())
        return paths

    def _run(self, job, slot):
        folder = self.scratch / f"worker_{slot}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        # Cell copies are included by paths relative to the run folder, so that
        # a failed run kept under failed/ still runs on its own cells.
        includes = [path.relative_to(folder.resolve()) for path in self._write_cells(folder, job.sizes)]
        deck = compose_deck(self.benches[job.bench.name], self.headers[job.corner.name], includes,
                            Path(job.bench.deck).parent, dict(zip(self.problem.cells, includes)))
        (folder / "run.sp").write_text(deck, encoding="utf-8")
        init = SPICEINIT + f"setcs sourcepath = ( $sourcepath '{self.problem.root}' )\n"
        (folder / ".spiceinit").write_text(init, encoding="utf-8")

        environment = dict(os.environ)
        environment.update({name: "1" for name in THREAD_VARIABLES})
        cpu = job.bench.cpu_limit

        # CPU seconds are counted by the kernel, so a loaded machine does not
        # trip the limit; the wall-clock guard only catches a hung process.
        def limit():
            resource.setrlimit(resource.RLIMIT_CPU, (cpu, cpu + 5))

        log = folder / "run.log"
        with open(log, "w", encoding="utf-8") as handle:
            try:
                process = subprocess.run([self.program, "-b", "run.sp"], cwd=folder, env=environment,
                                         stdout=handle, stderr=subprocess.STDOUT,
                                         preexec_fn=limit, timeout=job.bench.wall_limit)
                returncode = process.returncode
            except subprocess.TimeoutExpired:
                returncode = None
        try:
            if returncode is None:
                raise SimulationError(f"{log}: no end after {job.bench.wall_limit:g} s of wall clock")
            if returncode < 0:
                raise SimulationError(f"{log}: ngspice killed by signal {-returncode}"
                                      + (" (CPU limit)" if -returncode in (9, 24) else ""))
            if not job.bench.post:
                return parse_log(log, job.bench.figures, returncode)
            parse_log(log, [], returncode)
            return run_post(job.bench.post, folder, job.bench.figures, job.bench.wall_limit)
        except SimulationError as error:
            kept = self.scratch / "failed" / f"p{job.point:03d}_{job.corner.name}_{job.bench.name}"
            if kept.exists():
                shutil.rmtree(kept)
            shutil.copytree(folder, kept)
            raise SimulationError(
                f"point {job.point}, corner {job.corner.name}, bench {job.bench.name}: {error} "
                f"(kept in {kept})") from None

    def evaluate(self, points):
        """Figures {corner: {figure: value}} of each trial point."""
        jobs = [Job(index, corner, bench, tuple(point))
                for index, point in enumerate(points)
                for bench in self.problem.benches
                for corner in self.problem.corners
                if bench.corners is None or corner.name in bench.corners]
        slots = queue.Queue()
        for slot in range(self.workers):
            slots.put(slot)

        def work(job):
            slot = slots.get()
            try:
                return job, self._run(job, slot)
            finally:
                slots.put(slot)

        results = [{corner.name: {} for corner in self.problem.corners} for _ in points]
        started = time.monotonic()
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = [pool.submit(work, job) for job in jobs]
            done, pending = wait(futures, return_when=FIRST_EXCEPTION)
            for future in pending:
                future.cancel()
            for future in futures:
                if future.cancelled():
                    continue
                job, figures = future.result()
                results[job.point][job.corner.name].update(figures)
        self.runs += len(jobs)
        self.seconds = time.monotonic() - started
        return results
