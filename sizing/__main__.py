"""Command line of the sizing flow."""

import argparse
import sys

from . import flow, netedit, ngspice


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing", description="Size PutRailBuffer on GP metamodels.")
    parser.add_argument("--scheme", choices=("adaptive", "lhs"), default="adaptive",
                        help="uncertainty sampling, or Latin hypercube batches for comparison")
    parser.add_argument("--cap", type=int, default=300, help="most samples simulated")
    parser.add_argument("--batch", type=int, default=8, help="samples added per round")
    parser.add_argument("--initial", type=int, default=None, help="Latin hypercube start (default 4d+4)")
    parser.add_argument("--jobs", type=int, default=8, help="ngspice runs at once")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--candidates", type=int, default=5, help="candidates re-simulated at every corner")
    parser.add_argument("--maxiter", type=int, default=200, help="generations of the search")
    parser.add_argument("--work", default=str(flow.WORK), help="folder of the run folders")
    parser.add_argument("--out", default=str(flow.RECORDS), help="folder of the record")
    options = parser.parse_args(arguments)
    if not 3 <= options.candidates <= 5:
        parser.error("--candidates must be 3 to 5")

    # report setup and simulation errors without a traceback
    try:
        result = flow.run(flow.amplifier(), scheme=options.scheme, cap=options.cap, batch=options.batch,
                          initial=options.initial, jobs=options.jobs, seed=options.seed, work=options.work,
                          out=options.out, candidates=options.candidates, maxiter=options.maxiter,
                          log=lambda text: print(text, flush=True))
    except (netedit.EditError, ngspice.NgspiceError, RuntimeError, OSError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 2
    return 0 if result["ranking"][0]["feasible"] else 1


if __name__ == "__main__":
    sys.exit(main())
