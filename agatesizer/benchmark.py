"""Time a fresh sweep of the device tables and a sizing from them, on the cores this process may use."""

import argparse
import shutil
import sys
import tempfile
import time

from . import design, sizing, tables


def run(design_path):
    spec = design.load(design_path)
    sizing.precheck(spec)
    if shutil.which("ngspice") is None:
        raise tables.TableError("ngspice: not found on PATH")
    jobs = sizing.workers()

    # the tables go to a folder of their own, so the cached ones are neither used nor touched
    with tempfile.TemporaryDirectory(prefix="agatesizer_benchmark_") as folder:
        start = time.monotonic()
        library = tables.ensure(spec.temperatures, folder=folder, jobs=jobs, progress=False)
        sweep = time.monotonic() - start

        start = time.monotonic()
        sized = sizing.size(spec, library, jobs=jobs)
        search = time.monotonic() - start

    return [f"benchmark: {design_path} on {jobs} cores",
            f"  tables  {library.runs:4d} ngspice runs  {sweep:7.1f} s",
            f"  sizing  {sized['candidates']:4d} candidates    {search:7.1f} s",
            f"  sizing / tables  {search / sweep:.2f}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m agatesizer.benchmark", description=__doc__)
    parser.add_argument("design", nargs="?", default="designs/miller.toml")
    args = parser.parse_args(argv)
    try:
        lines = run(args.design)
    except (design.DesignError, sizing.SizingError, tables.TableError) as error:
        print(f"benchmark: {args.design}: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"benchmark: {error.filename or args.design}: {error.strerror or error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
