"""Flow bench: the logic through flow/run.sh, then its routed timing, router violations, area and power."""

import subprocess
import sys
from pathlib import Path

from measure import flow

WORK = Path("build") / "flow"


def main():
    try:
        run = subprocess.run(["flow/run.sh"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise flow.ReportError(f"cannot start flow/run.sh: {error}") from error
    if WORK.is_dir():
        (WORK / "run.log").write_text(run.stdout)
    if run.returncode != 0:
        print(run.stdout[-3000:], file=sys.stderr)
        raise flow.ReportError(f"flow/run.sh exited with {run.returncode}")
    flow.print_figures(flow.figures(WORK))


if __name__ == "__main__":
    try:
        main()
    except flow.ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
