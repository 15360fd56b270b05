import argparse
import sys
from pathlib import Path

from mimet import logic, plots


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mimet.caltrace",
                                     description="calibration by the RTL on a chain model, drawn strobe by strobe")
    parser.add_argument("chain", type=Path, help="chain model JSON")
    parser.add_argument("png", type=Path)
    parser.add_argument("--workdir", type=Path, default=Path("build/caltrace"))
    args = parser.parse_args(argv)

    result = logic.calibrate(args.chain, args.workdir)
    if result["status"] != "done":
        print(f"caltrace: calibration ended in {result['status']}, cause {result['cause']}", file=sys.stderr)
        return 1
    title = (f"calibration on {args.chain.stem} (RTL in Icarus on the chain model): "
             f"trim {result['cmp_trim']}, pu {result['pu_code']}, pd {result['pd_code']}")
    plots.calibration_plot(result["trace"], args.png, title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
