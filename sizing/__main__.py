# ============================================================================
# __main__.py : command line of the sizing tool
# ============================================================================

import argparse
import sys
from functools import partial
from pathlib import Path

import numpy as np

from .apply import ApplyError, apply
from .compare import BUDGET, WORKERS, CompareError, compare, start_of, worst_case
from .cost import CostError
from .doe import DesignError, fractional_factorial
from .grid import BinError
from .netlist import NetlistError
from .problem import ProblemError, load
from .run import Recorder, ResumeError, optimise
from .surface import SurfaceError
from .spice import Ngspice, SimulationError, compose_deck

RUNS = Path(__file__).resolve().parent / "runs"


def dry_run(problem, scratch):
    design = fractional_factorial(len(problem.factors), problem.generators,
                                  problem.resolution, problem.centre_points)
    simulator = Ngspice(problem, scratch)
    centre = problem.place((problem.low + problem.high) / 2.0)
    half = (problem.high - problem.low) / 2.0
    print(f"{problem.name}: {len(problem.factors)} factors, {design.label}, {design.runs} runs, "
          f"{len(problem.corners)} corners, {len(problem.benches)} benches")
    print("run  " + "  ".join(f"{name:>12}" for name in problem.names))
    for index, row in enumerate(design.matrix, 1):
        sizes = problem.place(centre + half * row)
        print(f"{index:3d}  " + "  ".join(f"{size:12.4f}" for size in sizes))

    # First deck, for inspection
    folder = Path(scratch) / "dry_run"
    includes = simulator._write_cells(folder, centre)
    bench = problem.benches[0]
    corner = problem.corners[0]
    deck = compose_deck(simulator.benches[bench.name], simulator.headers[corner.name], includes,
                        Path(bench.deck).parent, dict(zip(problem.cells, includes)))
    (folder / "run.sp").write_text(deck, encoding="utf-8")
    print(f"deck of bench {bench.name} at {corner.name}: {folder / 'run.sp'}")


def compare_dry_run(problem, scratch, budget):
    dry_run(problem, scratch)
    most = worst_case(problem)
    if most > budget:
        raise CompareError(f"{problem.name}: the response-surface run may take {most} simulations, "
                           f"more than the budget of {budget}; lower max_batches")
    start, half = start_of(problem)
    print(f"response surface: at most {most} simulations in {problem.max_batches} batches")
    print(f"nelder-mead: budget {budget} simulations, first simplex of one half-width a factor")
    print("     " + "  ".join(f"{name:>12}" for name in problem.names))
    print("x0   " + "  ".join(f"{size:12.4f}" for size in start))
    print("step " + "  ".join(f"{size:12.4f}" for size in half))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="size the factors of a problem")
    run.add_argument("problem", help="problem TOML file")
    run.add_argument("--dry-run", action="store_true", help="check the problem and show the first batch")
    run.add_argument("--scratch", help="folder for the run folders (default: work/ in the records)")
    run.add_argument("--records", default=str(RUNS), help="folder for the records (default sizing/runs)")
    run.add_argument("--run", dest="label", help="name of the record folder (default: problem name)")
    run.add_argument("--workers", type=int, help="ngspice processes at once")
    run.add_argument("--resume", action="store_true",
                     help="go on after the last recorded batch of an interrupted run")

    against = commands.add_parser("compare", help="response surface against Nelder-Mead on a problem")
    against.add_argument("problem", help="problem TOML file")
    against.add_argument("--dry-run", action="store_true",
                         help="check the problem and show both starts")
    against.add_argument("--scratch", help="folder for the run folders (default: work/ in the records)")
    against.add_argument("--records", default=str(RUNS), help="folder for the records (default sizing/runs)")
    against.add_argument("--run", dest="label", default="compare",
                         help="name of the record folder (default: compare)")
    against.add_argument("--workers", type=int, default=WORKERS,
                         help=f"ngspice processes at once (default {WORKERS})")
    against.add_argument("--budget", type=int, default=BUDGET,
                         help=f"simulations a method may take (default {BUDGET})")

    put = commands.add_parser("apply", help="write final sizes into the cells")
    put.add_argument("final", help="final.json of a run")
    put.add_argument("--dry-run", action="store_true", help="show the changes only")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "apply":
            changes = apply(arguments.final, dry_run=arguments.dry_run)
            print(f"{len(changes)} values changed" + (" (dry run)" if arguments.dry_run else ""))
            return 0

        problem = load(arguments.problem)
        records = Path(arguments.records) / (arguments.label or problem.name)
        scratch = Path(arguments.scratch) if arguments.scratch else problem.scratch or records / "work"
        if arguments.command == "compare":
            if arguments.workers < 1:
                raise CompareError(f"{arguments.workers} workers")
            if arguments.dry_run:
                compare_dry_run(problem, scratch, arguments.budget)
                return 0
            summary, failures = compare(problem, records, scratch, arguments.budget,
                                        arguments.workers, echo=partial(print, flush=True))
            print(f"records in {records}")
            for failure in failures:
                print(f"sizing: {failure}", file=sys.stderr)
            return 1 if failures else 0
        if arguments.workers:
            problem.workers = arguments.workers
        if arguments.dry_run:
            dry_run(problem, scratch)
            return 0
        recorder = Recorder(records, problem, resume=arguments.resume)
        simulator = Ngspice(problem, scratch)
        outcome = optimise(problem, simulator, recorder, echo=print, resume=arguments.resume)
        for name, value in zip(problem.names, outcome.sizes):
            print(f"  {name:16s} {value:g}")
        print(f"records in {recorder.folder}")
        return 0
    except (ApplyError, BinError, CompareError, CostError, DesignError, NetlistError, ProblemError,
            ResumeError, SimulationError, SurfaceError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    np.set_printoptions(precision=4)
    sys.exit(main())
