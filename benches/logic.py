"""Logic bench: closed-loop cases of the whole logic around the block models, a check of the
output clock's domain, the loop filter's unit test and an Icarus reset test. Prints one line a
case, then failures and the number of cases that passed."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

CASES_DIR = Path("tests") / "cases" / "logic"
MODEL = Path("build") / "model" / "rufous_model"

# case file and the block parameters it runs with
CASES = [
    ("cold_start", "typical"),
    ("retarget_drift", "typical"),
    ("unequal_drift", "typical"),
    ("retarget_slow", "typical"),
    ("cal_success", "typical"),
    ("cal_failure", "pd_low_gain"),
    ("locked_low_in_cal", "typical"),
    ("band_gap", "band_gap"),
    ("code_ends", "typical"),
    ("loss_relock", "typical"),
    ("bad_writes", "typical"),
    ("jitter_start", "jitter"),
    ("retarget_entries", "typical"),
    ("opposite_ends", "typical"),
    ("cal_dco_step", "typical"),
    ("band_move_retarget", "typical"),
    ("reference_stop", "typical"),
    ("true_gap", "true_gap"),
    ("drift_move_n16", "typical"),
    ("drift_move_n8", "typical"),
    ("drift_move_down", "typical"),
    ("lock_noise", "dco_jitter"),
    ("retarget_twice", "true_gap"),
    ("bias_wait", "typical"),
    ("move_write", "typical"),
    ("drift_move_rate", "typical"),
]

# cases that fail and are listed with their reason; each prints MISS, is neither a failure nor a
# passed case, and fails the bench once it passes, so that the list is kept short
LISTED_MISSES = {}

# band-move cases: the trace from the start of the drift ramp (us) and the moves it must show
MOVE_CASES = {
    "drift_move_n16": (250.0, 2),
    "drift_move_n8": (250.0, 1),
    "drift_move_down": (250.0, 1),
    "drift_move_rate": (250.0, 2),
}

# A cycle slip moves the phase error by a whole output period (625 ps at N = 16), far past this.
ERROR_IN_LOCK_PS = 100.0
# a band move's relock, with locked low
UNLOCKED_US = 20.0
# Cycles in the locked state with locked low: one where a loss or a retarget is seen, and many where
# a relock ran there, with loss of lock armed, instead of in phase acquisition.
LOCKED_STATE_LOW_CYCLES = 2
STATE_LOCKED, STATE_MOVE = 11, 14

# flop bits that the output clock may clock directly: the counter's gate synchroniser and first
# stage, and the watchdog's synchroniser, its clear and first stage; every other bit ripples
COUNT_CLK_FLOPS = 8


class BenchError(RuntimeError):
    """The bench itself cannot run."""


def model_result(output, returncode):
    """(passed, detail) of one model run from its printed lines and exit status."""
    expects = re.findall(r"^\s*(expect|EXPECT FAILED) ", output, re.M)
    summary = re.search(r"^expects = (\d+), failed = (\d+)$", output, re.M)
    values = re.findall(r"^value (\w+) = (\S+)$", output, re.M)
    shown = ", ".join(f"{name} {value}" for name, value in values)
    if summary is None:
        last = output.strip().splitlines()[-1:] or ["no output"]
        return False, f"no summary line, exit {returncode}: {last[0]}"
    total, failed = int(summary.group(1)), int(summary.group(2))
    if total == 0 or total != len(expects):
        return False, f"{total} expects in the summary against {len(expects)} printed"
    missed = [line.strip() for line in output.splitlines() if line.startswith("EXPECT FAILED")]
    if failed != len(missed):
        return False, f"summary says {failed} failed, {len(missed)} printed"
    if returncode != 0 and failed == 0:
        return False, f"exit {returncode} with every expect met"
    if failed:
        return False, f"{failed} of {total} expects missed: " + "; ".join(missed)
    return True, f"{total} expects met" + (f" ({shown})" if shown else "")


def lock_record(trace_text, from_us):
    """Band moves, the largest phase error with locked high (None if never high), the longest
    stretch with locked low in us and the longest run of cycles in the locked state with locked low,
    over the trace lines from from_us on."""
    lines = trace_text.splitlines()
    if not lines:
        raise ValueError("empty trace")
    header = lines[0].split(",")
    names = ("time_ns", "phase_error_ps", "locked", "state")
    if any(name not in header for name in names):
        raise ValueError(f"trace header lacks one of {', '.join(names)}: {lines[0]}")
    columns = [header.index(name) for name in names]

    moves, worst, longest, low_run, longest_low_run = 0, None, 0.0, 0, 0
    unlocked_from, last_state, last_time, rows = None, None, None, 0
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise ValueError(f"trace line {number} has {len(fields)} fields: {line}")
        try:
            time_ns, error_ps = float(fields[columns[0]]), float(fields[columns[1]])
            locked, state = int(fields[columns[2]]), int(fields[columns[3]])
        except ValueError:
            raise ValueError(f"trace line {number} is not numeric: {line}") from None
        if locked not in (0, 1):
            raise ValueError(f"trace line {number} has locked {locked}")

        if time_ns >= from_us * 1000.0:
            rows += 1
            if last_state == STATE_LOCKED and state == STATE_MOVE:
                moves += 1
            if locked:
                worst = abs(error_ps) if worst is None else max(worst, abs(error_ps))
                if unlocked_from is not None:
                    longest = max(longest, time_ns - unlocked_from)
                    unlocked_from = None
            elif unlocked_from is None:
                unlocked_from = time_ns
            low_run = low_run + 1 if state == STATE_LOCKED and not locked else 0
            longest_low_run = max(longest_low_run, low_run)
            last_time = time_ns
        last_state = state

    if rows == 0:
        raise ValueError(f"no trace line from {from_us} us on")
    if unlocked_from is not None:
        longest = max(longest, last_time - unlocked_from)
    return moves, worst, longest / 1000.0, longest_low_run


def move_result(trace_text, from_us, moves_wanted):
    """(passed, detail) of a band-move case's trace."""
    try:
        moves, worst, longest, low_run = lock_record(trace_text, from_us)
    except ValueError as error:
        return False, f"trace not read: {error}"
    if worst is None:
        return False, f"locked never high from {from_us} us on"
    detail = (f"{moves} move{'' if moves == 1 else 's'}, worst error in lock {worst:.1f} ps, "
              f"longest unlocked {longest:.2f} us, {low_run} cycles in the locked state unlocked")
    missed = []
    if moves != moves_wanted:
        missed.append(f"{moves_wanted} moves wanted")
    if worst >= ERROR_IN_LOCK_PS:
        missed.append(f"error in lock at or over {ERROR_IN_LOCK_PS:g} ps")
    if longest >= UNLOCKED_US:
        missed.append(f"unlocked for {UNLOCKED_US:g} us or more")
    if low_run > LOCKED_STATE_LOW_CYCLES:
        missed.append("a relock in the locked state")
    return not missed, detail + "".join(f", {text}" for text in missed)


def unit_result(output, returncode):
    """(passed, detail) of the loop filter's Verilator test."""
    summary = re.search(r"^(\d+) passed, (\d+) failed$", output, re.M)
    if summary is None:
        return False, f"no summary line, exit {returncode}"
    passed, failed = int(summary.group(1)), int(summary.group(2))
    if passed == 0:
        return False, "no test ran"
    if failed or returncode != 0:
        missed = [line for line in output.splitlines() if line.startswith("FAIL")]
        return False, f"{failed} of {passed + failed} failed: " + "; ".join(missed)
    return True, f"{passed} tests passed"


def reset_result(output, returncode):
    """(passed, detail) of the Icarus reset test."""
    summary = re.search(r"^(\d+) checks, (\d+) with an unknown output$", output, re.M)
    if summary is None:
        return False, f"no summary line, exit {returncode}"
    checks, unknown = int(summary.group(1)), int(summary.group(2))
    if checks == 0:
        return False, "no check ran"
    if unknown or returncode != 0:
        return False, f"{unknown} of {checks} checks saw an unknown output"
    return True, f"{checks} checks, no unknown output"


def count_clock_flops(netlist, clock="count_clk", top="rufous_tick_logic"):
    """Flop bits clocked by the port `clock` in a Yosys JSON netlist, with the flops' names."""
    module = netlist["modules"][top]
    bits = module["ports"][clock]["bits"]
    total, names = 0, []
    for name, cell in module["cells"].items():
        if cell["connections"].get("CLK") != bits:
            continue
        # the kit flops that the RTL instantiates are one bit each and carry no WIDTH
        if cell["type"].startswith("sg13g2_df"):
            total += 1
            names.append(f"{name}[1]")
            continue
        if "ff" not in cell["type"]:
            continue
        width = int(cell["parameters"]["WIDTH"], 2)
        total += width
        names.append(f"{name.removeprefix('$driver$')}[{width}]")
    return total, sorted(names)


def clock_domain_result(json_text, returncode):
    """(passed, detail) of the output clock's domain: at most COUNT_CLK_FLOPS bits on count_clk."""
    if returncode != 0:
        return False, f"yosys exited with {returncode}"
    try:
        total, names = count_clock_flops(json.loads(json_text))
    except (ValueError, KeyError) as error:
        return False, f"netlist not read: {error!r}"
    if total == 0:
        return False, "no flop on count_clk"
    detail = f"{total} flop bits on count_clk: {', '.join(names)}"
    return total <= COUNT_CLK_FLOPS, detail + ("" if total <= COUNT_CLK_FLOPS else f", over {COUNT_CLK_FLOPS}")


def tally(results, misses=LISTED_MISSES):
    """Printed lines, failures and passed cases; a listed miss is neither, until it passes."""
    lines, failures, passed_cases = [], 0, 0
    for name, passed, detail in results:
        if name in misses and not passed:
            lines.append(f"MISS {name}: {detail} (listed: {misses[name]})")
        elif name in misses:
            failures += 1
            lines.append(f"FAIL {name}: passes, but is listed as a miss: {detail}")
        else:
            failures += not passed
            passed_cases += passed
            lines.append(f"{'PASS' if passed else 'FAIL'} {name}: {detail}")
    return lines, failures, passed_cases


def run(command):
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"cannot start {command[0]}: {error}") from error
    return done.stdout + done.stderr, done.returncode


def build(folder):
    # the model binary comes from make all, before sign-off
    if not MODEL.exists():
        raise BenchError(f"{MODEL} is missing: run make all")
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in Path("rtl").glob("*.sv"))
    output, status = run(["iverilog", "-g2012", "-o", str(folder / "tb_reset"),
                          "tests/logic/tb_reset.sv", *sources])
    if status != 0:
        raise BenchError("iverilog failed:\n" + output[-2000:])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", Path("build") / "logic"))
    build(folder)
    results = []
    for name, params in CASES:
        case = CASES_DIR / f"{name}.case"
        parameters = CASES_DIR / f"{params}.params"
        if not case.exists() or not parameters.exists():
            results.append((name, False, f"missing {case if not case.exists() else parameters}"))
            continue
        trace = folder / (name + ".csv")
        output, status = run([str(MODEL), f"+params={parameters}", f"+case={case}", f"+trace={trace}"])
        passed, detail = model_result(output, status)
        if passed and name in MOVE_CASES:
            text = trace.read_text() if trace.exists() else ""
            passed, trace_detail = move_result(text, *MOVE_CASES[name])
            detail = f"{detail}; {trace_detail}"
        results.append((name, passed, detail))

    netlist = folder / "logic_clock.json"
    sources = sorted(str(path) for path in Path("rtl").glob("*.sv"))
    output, status = run(["yosys", "-q", "-p", f"read_slang {' '.join(sources)} --top rufous_tick_logic; "
                          f"proc; flatten; opt_clean; write_json {netlist}"])
    text = netlist.read_text() if status == 0 and netlist.exists() else ""
    results.append(("count_clk_domain", *clock_domain_result(text, status)))

    output, status = run(["make", "test-logic"])
    results.append(("loop_filter_unit", *unit_result(output, status)))

    output, status = run(["vvp", "-n", str(folder / "tb_reset")])
    results.append(("reset_icarus", *reset_result(output, status)))

    lines, failures, passed_cases = tally(results)
    print("\n".join(lines))
    print(f"failures = {failures}")
    print(f"cases = {passed_cases}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
