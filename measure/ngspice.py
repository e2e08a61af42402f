"""Running ngspice decks from the command benches."""

import os
import re
import resource
import subprocess
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# CPU seconds of every ngspice run, by the folder it ran in
_cpu_lock = threading.Lock()
_cpu_by_folder = {}

# lines that make a run worthless, whatever it printed after them
FATAL = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
    r"no such command|is not a valid .* line|unable to open input file|"
    r"too (few|many) parameters for subcircuit|could not find a valid modelname",
    re.IGNORECASE | re.MULTILINE,
)


def header_and_netlist():
    """The corner's model header and the bench's cells, as signoff hands them over."""
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise RuntimeError(f"{name} is not set: run this bench through signoff")
        if not Path(value).is_file():
            raise RuntimeError(f"{name} names no file: {value}")
        paths.append(Path(value))
    return tuple(paths)


def run_folder():
    """The folder that signoff gives this run."""
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise RuntimeError("SIGNOFF_DIR is not set: run this bench through signoff")
    return Path(value)


def deck(name, header, netlist, params=None, sources=None, control=None):
    """benches/NAME.sp with the corner's header and cells, some .param values and sources replaced."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$ROOT", str(ROOT))
    title, rest = text.split("\n", 1)
    text = "\n".join([title, f".include {header}", f".include {netlist}", rest])
    for key, value in (params or {}).items():
        pattern = re.compile(rf"(^\.param\b.*?\s){re.escape(key)}=\S+", re.MULTILINE | re.IGNORECASE)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{key}={value}", text, count=1)
        if count != 1:
            raise RuntimeError(f"benches/{name}.sp has no .param {key}")
    for element, line in (sources or {}).items():
        pattern = re.compile(rf"^{re.escape(element)}\s.*(\n\+.*)*", re.MULTILINE)
        text, count = pattern.subn(lambda match: line, text, count=1)
        if count != 1:
            raise RuntimeError(f"benches/{name}.sp has no source {element}")
    if control is not None:
        start, stop = text.index(".control"), text.index(".endc")
        text = text[:start] + ".control\n" + "\n".join(control) + "\n" + text[stop:]
    return text


KLU_OPTION = re.compile(r"^(\.options?\b[^\n]*?)[ \t]+klu\b", re.IGNORECASE | re.MULTILINE)
NO_OPERATING_POINT = re.compile(r"op failed|singular matrix", re.IGNORECASE)


def without_klu(deck_text):
    """The deck on ngspice's default solver: klu dropped from its .option line, which must hold it."""
    text, count = KLU_OPTION.subn(r"\1", deck_text)
    if count != 1:
        raise ValueError(f"the deck has {count} .option lines with klu, not one")
    return re.sub(r"^\.options?[ \t]*$", "* klu dropped", text, flags=re.IGNORECASE | re.MULTILINE)


def run(deck_text, folder, name):
    """Write folder/name.sp, run ngspice in batch mode there, and return its log.

    The run is bounded by its own transient length and ngspice's step and iteration limits, never
    by the clock, so that a loaded machine gives the same result as an idle one.

    KLU finds an operating point only where Newton's first attempt converges, and stops on a
    singular matrix where gmin or source stepping is needed. A deck on KLU that stops on its
    operating point therefore runs once more on the default solver, as folder/name_sparse.sp.
    """
    try:
        return run_once(deck_text, folder, name)
    except RuntimeError as error:
        if not (KLU_OPTION.search(deck_text) and NO_OPERATING_POINT.search(str(error))):
            raise
        print(f"ngspice: {name} found no operating point with KLU ({error}); run again on the default solver",
              flush=True)
        return run_once(without_klu(deck_text), folder, f"{name}_sparse")


def run_once(deck_text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    text = deck_text if deck_text.rstrip().lower().endswith(".end") else deck_text.rstrip() + "\n.end\n"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    with _cpu_lock:
        key = folder.resolve()
        _cpu_by_folder[key] = _cpu_by_folder.get(key, 0.0) + usage.ru_utime + usage.ru_stime
    output = log.read_text(errors="replace")
    found = FATAL.search(output)
    if found:
        start = output.rfind("\n", 0, found.start()) + 1
        stop = output.find("\n", found.end())
        line = output[start:stop if stop >= 0 else len(output)].strip()
        raise RuntimeError(f"ngspice failed on {deck}: {line} (see {log})")
    if process.returncode != 0:
        raise RuntimeError(f"ngspice exited with {process.returncode} on {deck} (see {log})")
    return output


def cpu_under(folder):
    """CPU seconds of the ngspice runs made in a folder and the folders below it."""
    top = Path(folder).resolve()
    with _cpu_lock:
        return sum(seconds for path, seconds in _cpu_by_folder.items() if path == top or top in path.parents)


def read_wrdata(path):
    """The columns of an ngspice wrdata file as one array, a column for each printed value."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no wrdata file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line[:80]!r}") from None
    if not rows:
        raise ValueError(f"{path} holds no data")
    if len({len(row) for row in rows}) != 1:
        raise ValueError(f"{path} has rows of different lengths")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    return data


def value(log, name):
    """The number that a log prints as 'name = number'; a missing or failed measure raises."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise RuntimeError(f"the run printed no {name}")
    try:
        number = float(found[-1])
    except ValueError:
        raise RuntimeError(f"{name} is not a number: {found[-1]!r}") from None
    if not np.isfinite(number):
        raise RuntimeError(f"{name} is not finite")
    return number


def cpu_seconds():
    """CPU time (user and system) of every child process that this bench has waited for so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figure(name, value):
    """One figure in the form that signoff reads."""
    if value is None or not np.isfinite(value):
        raise ValueError(f"figure {name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)
