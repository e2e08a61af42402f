"""The benches' CPU figure: child processes' time, counted once they have been waited for."""

import subprocess
import sys

from measure import ngspice


def test_a_busy_child_adds_its_cpu_time_and_an_idle_one_adds_almost_none():
    start = ngspice.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"],
                   check=True)
    busy = ngspice.cpu_seconds() - start
    # 0.3 s of work and the interpreter's start-up; counted twice it would read 0.6 s or more
    assert 0.28 < busy < 0.5
    start = ngspice.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time; time.sleep(0.3)"], check=True)
    assert ngspice.cpu_seconds() - start < 0.2
