"""Figures of the logic's flow from the reports that flow/run.sh writes."""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DRC_REPORT = Path("reports") / "ihp-sg13g2" / "rufous_tick_logic" / "base" / "5_route_drc.rpt"

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
SUMMARY = {
    "setup_slack_ns": (rf"^setup worst slack {NUMBER} ns$", float),
    "hold_slack_ns": (rf"^hold worst slack {NUMBER} ns$", float),
    "setup_failures": (r"^setup failing endpoints (\d+)$", int),
    "hold_failures": (r"^hold failing endpoints (\d+)$", int),
}
# path sections that every timing report must hold
SECTIONS = ("worst setup paths", "worst hold paths", "band and code outputs, setup", "band and code outputs, hold")


class ReportError(RuntimeError):
    """A report is missing or cannot be read."""


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def one_match(pattern, text, what, path):
    matches = re.findall(pattern, text, re.M)
    if len(matches) != 1:
        raise ReportError(f"{path}: {len(matches)} lines of {what}, expected one")
    return matches[0]


def corner_timing(path, corner):
    """Worst slacks and failing endpoints of one corner's timing report."""
    text = read_text(path)
    if one_match(r"^corner (\S+)$", text, "corner", path) != corner:
        raise ReportError(f"{path} is not the {corner} corner's report")
    figures = {name: kind(one_match(pattern, text, name, path)) for name, (pattern, kind) in SUMMARY.items()}
    for title in SECTIONS:
        body = text.split(f"==== {title} ====")
        if len(body) != 2:
            raise ReportError(f"{path}: no section '{title}'")
        if not re.search(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)$", body[1].split("\n====")[0], re.M):
            raise ReportError(f"{path}: section '{title}' shows no path")
    return figures


def timing(folder):
    """Worst setup and hold slack over the corners, and failing endpoints summed over them."""
    per_corner = [corner_timing(Path(folder) / f"timing_{corner}.rpt", corner) for corner in CORNERS]
    return {
        "failures": sum(c["setup_failures"] + c["hold_failures"] for c in per_corner),
        "setup_slack_ns": min(c["setup_slack_ns"] for c in per_corner),
        "hold_slack_ns": min(c["hold_slack_ns"] for c in per_corner),
    }


def route_violations(path):
    """Violations that the detailed router lists in its final report."""
    text = read_text(path)
    count = len(re.findall(r"^violation type: \S", text, re.M))
    bounds = len(re.findall(r"^\s*bbox = \(", text, re.M))
    if count != bounds:
        raise ReportError(f"{path}: {count} violations against {bounds} boxes")
    return count


def power_and_cells(path):
    """Cell count, standard-cell area and total power at typical from the power report."""
    text = read_text(path)
    total = one_match(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s", text, "total power", path)
    return {
        "area_um2": float(one_match(rf"^cell area {NUMBER} um2$", text, "cell area", path)),
        "cell_count": int(one_match(r"^cell count (\d+)$", text, "cell count", path)),
        "power_mw": float(total[3]) * 1e3,
    }


def figures(folder):
    folder = Path(folder)
    result = timing(folder)
    result["route_violations"] = route_violations(folder / DRC_REPORT)
    result.update(power_and_cells(folder / "power_typical.rpt"))
    return result


def print_figures(result):
    for name in ("failures", "setup_slack_ns", "hold_slack_ns", "route_violations"):
        value = result[name]
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"area_um2 = {result['area_um2']:.1f}")
    print(f"cell_count = {result['cell_count']}")
    print(f"power_mw = {result['power_mw']:.4f}")


if __name__ == "__main__":
    try:
        print_figures(figures(sys.argv[1]))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
