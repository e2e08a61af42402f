"""Model bench: block fits at the corner on transistors, then the closed-loop model's cases."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import model, ngspice, wave

ROOT = Path.cwd()
REFERENCE_MHZ = 100.0
BANDS = range(8)
COARSE_CODES = (0, 256, 511)
FINE_CODES = (0, 128, 256, 384, 511)
# The tail DAC settles with about 1.7 ns at slow, so a held code is read 8 ns after its capture.
DCO_SLOT = 10e-9
DCO_SETTLE = 8e-9
DCO_FIRST = 0.5e-9
DCO_STEP = 5e-12
DIVIDER_MODULI = (8, 12, 16)
DIVIDER_STOP = 22e-9
DIVIDER_SETTLE = 12e-9
DIVIDER_POINTS = 50
KEEPER_CODES = (0, 5, 10, 15)
PD_PERIOD = 4e-9            # as bench pd_gain: at slow the saturated outputs take about 1.4 ns, past the high phase of 2.5 ns
PD_FIRST = 1e-9
PD_SWEEPS = [(-60e-12, 1.5e-12, 81), (-120e-12, 3e-12, 81)]
PD_OUTPUTS = [f"up{k}" for k in range(4)] + [f"dn{k}" for k in range(4)]

MODEL = ROOT / "build" / "model" / "rufous_model"
CASES = ROOT / "model" / "cases"
REF_PERIOD_NS = 10.0
SETTLE_WINDOW_PS = 20.0
SETTLE_TAIL = 64            # cycles at the end of a run that set the final phase error
RETARGET_FROM, RETARGET_TO = 10, 12
ENTRY_ERRORS = (4, 13)
NOISE_START_US = 320.0     # 20 us after CTRL holds the gear
NOISE_SEEDS = (1, 2, 3)
NOISE_SEGMENT = 128        # cycles, 0.78 MHz bins


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# decks

def deck(name, header, netlist, params=None, sources=None, control=None):
    """benches/NAME.sp with the corner's header and cells, some .param values and sources replaced."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$ROOT", str(ROOT))
    title, rest = text.split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}"] + rest.split("\n")
    text = "\n".join(lines)
    for key, value in (params or {}).items():
        pattern = re.compile(rf"(^\.param\b.*?\s){re.escape(key)}=\S+", re.MULTILINE | re.IGNORECASE)
        text, count = pattern.subn(rf"\g<1>{key}={value}", text, count=1)
        if count != 1:
            raise RuntimeError(f"benches/{name}.sp has no .param {key}")
    for element, line in (sources or {}).items():
        pattern = re.compile(rf"^{re.escape(element)}\s.*(\n\+.*)*", re.MULTILINE)
        text, count = pattern.subn(line.replace("\\", "\\\\"), text, count=1)
        if count != 1:
            raise RuntimeError(f"benches/{name}.sp has no source {element}")
    if control is not None:
        start = text.index(".control")
        stop = text.index(".endc")
        text = text[:start] + ".control\n" + "\n".join(control) + "\n" + text[stop:]
    return text


def level_source(name, node, levels, changes):
    """A level that holds levels[k] from changes[k] on, stepping in 1 ps."""
    points = [f"0 {levels[0]}"]
    for time, before, after in zip(changes[1:], levels, levels[1:]):
        if before != after:
            points += [f"{time:.6e} {before}", f"{time + 1e-12:.6e} {after}"]
    body = " ".join(points)
    wrapped = re.sub(r"(.{1,90})(\s|$)", r"\1\n+ ", body).rstrip("+ \n")
    return f"{name} {node} 0 pwl({wrapped})"


# DCO

def dco_walk(header, netlist, folder, settings, name):
    """One transient that walks the settings (band, code), each for one slot; MHz of the DCO each.

    The first setting gets a slot of its own first, for the start-up of the ring and its bias.
    """
    slots = [settings[0]] + list(settings)
    changes = [0.0] + [DCO_FIRST + (index - 0.5) * DCO_SLOT for index in range(1, len(slots))]
    stop = DCO_FIRST + len(slots) * DCO_SLOT
    text = deck("model_dco", header, netlist,
                params={"slot": f"{DCO_SLOT:.4g}", "first": f"{DCO_FIRST:.4g}", "tstep": f"{DCO_STEP:.4g}",
                        "stop": f"{stop:.6g}"},
                sources={"vband": level_source("vband", "band", [band for band, _ in slots], changes),
                         "vcode": level_source("vcode", "code", [code for _, code in slots], changes)},
                control=["set num_threads=1", "tran $&tstep $&stop 0 $&tstep",
                         f"wrdata {name}.txt v(outp)-v(outn)"])
    ngspice.run(text, folder, name)
    data = ngspice.read_wrdata(folder / f"{name}.txt")
    rises = wave.crossings(data[:, 0], data[:, 1], 0.0, "rise")
    falls = wave.crossings(data[:, 0], data[:, 1], 0.0, "fall")
    frequencies = {}
    for index, setting in enumerate(slots[1:], 1):
        capture = DCO_FIRST + index * DCO_SLOT
        frequencies[setting] = 1e-6 * model.slot_frequency(rises, falls, capture + DCO_SETTLE,
                                                           capture + DCO_SLOT - 0.1e-9)
    return frequencies


def zigzag(bands, codes):
    settings = []
    for index, band in enumerate(bands):
        settings += [(band, code) for code in (codes if index % 2 == 0 else codes[::-1])]
    return settings


def lock_bands(curve):
    """For each N, the band whose mid-code frequency is nearest 2N times the reference."""
    return {n: min(BANDS, key=lambda band: abs(curve[(band, 256)] - 2 * n * REFERENCE_MHZ)) for n in range(8, 17)}


def fit_dco(header, netlist, folder):
    curve = dco_walk(header, netlist, folder, zigzag(list(BANDS), list(COARSE_CODES)), "dco_coarse")
    bands = sorted(set(lock_bands(curve).values()))
    extra = [code for code in FINE_CODES if code not in COARSE_CODES]
    curve |= dco_walk(header, netlist, folder, zigzag(bands, extra), "dco_fine")
    for band in BANDS:
        codes = sorted(code for b, code in curve if b == band)
        values = [curve[(band, code)] for code in codes]
        print(f"fit: DCO band {band}: " + ", ".join(f"{code} {value:.1f}" for code, value in zip(codes, values))
              + " MHz", flush=True)
        if np.any(np.diff(values) <= 0):
            raise RuntimeError(f"the DCO does not speed up with code in band {band}")
    return curve, bands


# divider

def divider_run(header, netlist, folder, modulus):
    name = f"divider_n{modulus}"
    text = deck("model_divider", header, netlist,
                params={"n": modulus, "points": DIVIDER_POINTS, "stop": f"{DIVIDER_STOP:.4g}"},
                control=["set num_threads=1", "tran $&tstep $&stop 0 $&tstep",
                         f"wrdata {name}.txt v(out_p)-v(out_n) v(xdut.q1) v(fb)"])
    ngspice.run(text, folder, name)
    data = ngspice.read_wrdata(folder / f"{name}.txt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    t = data[:, 0]
    return model.divider_delay(wave.crossings(t, data[:, 1], 0.0, "rise"),
                               wave.crossings(t, data[:, 3], vdd / 2, "rise"),
                               wave.crossings(t, data[:, 5], vdd / 2, "rise"), DIVIDER_SETTLE)


def fit_divider(header, netlist, folder):
    delays = {}
    for modulus in DIVIDER_MODULI:
        delays[modulus] = divider_run(header, netlist, folder, modulus)
        print(f"fit: divider N = {modulus}: {delays[modulus] * 1e12:.1f} ps from the output clock edge to fb",
              flush=True)
    return {n: model.interpolate_linear(list(delays), list(delays.values()), n) for n in range(8, 17)}


# detector

def detector_run(header, netlist, folder, keeper, sweep):
    start, step, compares = sweep
    name = f"pd_k{keeper}_{int(round(-start * 1e12))}"
    text = deck("model_pd", header, netlist,
                params={"keeper": keeper, "period": f"{PD_PERIOD:.4g}", "first": f"{PD_FIRST:.4g}",
                        "tstep": f"{step:.4g}", "tstart": f"{start:.4g}", "compares": compares},
                # a 20 ps step limit put about 10 ps of solver noise on the outputs at fast
                control=["set num_threads=1", "tran 2p $&stop 0 5p",
                         f"wrdata {name}.txt " + " ".join(f"v({output}_in)" for output in PD_OUTPUTS)])
    ngspice.run(text, folder, name)
    data = ngspice.read_wrdata(folder / f"{name}.txt")
    if data.shape[1] != 2 * len(PD_OUTPUTS):
        raise ValueError(f"{name}.txt: expected {2 * len(PD_OUTPUTS)} columns, found {data.shape[1]}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    inputs = start + step * np.arange(compares)
    # each output read just before the next compare
    samples = PD_FIRST + PD_PERIOD * np.arange(compares) + 0.9 * PD_PERIOD
    if samples[-1] > data[-1, 0]:
        raise ValueError(f"{name}: the run ends before its last compare is read")
    states = [(np.interp(samples, data[:, 0], data[:, 2 * column + 1]) > vdd / 2).astype(int)
              for column in range(len(PD_OUTPUTS))]
    return model.detector_thresholds(inputs, states[:4], states[4:])


def fit_detector(header, netlist, folder):
    offsets, table = [], {}
    for keeper in KEEPER_CODES:
        for sweep in PD_SWEEPS:
            offset, thresholds = detector_run(header, netlist, folder, keeper, sweep)
            if np.all(np.isfinite(thresholds)):
                break
            print(f"fit: keeper {keeper}: a threshold lies beyond {-sweep[0] * 1e12:.0f} ps, swept wider",
                  flush=True)
        else:
            raise RuntimeError(f"keeper code {keeper}: a threshold lies beyond the widest sweep")
        offsets.append(offset)
        table[keeper] = thresholds
        print(f"fit: keeper {keeper}: offset {offset * 1e12:+.2f} ps, thresholds "
              + " ".join(f"{value * 1e12:.2f}" for value in thresholds) + " ps", flush=True)
    fitted = {}
    for keeper in range(16):
        for index, level in enumerate(model.LEVELS):
            fitted[(keeper, level)] = model.interpolate_log(
                list(table), [table[code][index] for code in table], keeper)
    return float(np.mean(offsets)), fitted


# parameter file

def fit(header, netlist, folder):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    # the divider goes first: its start-up stall is the likeliest failure, and the DCO the longest run
    delays = fit_divider(header, netlist, folder)
    offset, thresholds = fit_detector(header, netlist, folder)
    curve, bands = fit_dco(header, netlist, folder)

    entries = [("dco_mhz", band, code, value) for (band, code), value in sorted(curve.items())]
    entries += [("divider_delay_ps", n, 0, delays[n] * 1e12) for n in range(8, 17)]
    entries += [("pd_offset_ps", 0, 0, offset * 1e12)]
    entries += [("pd_threshold_ps", keeper, level, value * 1e12) for (keeper, level), value in sorted(thresholds.items())]
    # The reference's jitter is the input's own, from its -150 dBc/Hz floor; the DCO's random
    # jitter needs the jitter bench's .noise and ISF estimate, which is not built, so it stays 0.
    entries += [("ref_jitter_ps", 0, 0, 0.2), ("dco_jitter_ps", 0, 0, 0.0)]
    path = folder / "model_params.txt"
    model.write_parameters(path, [
        f"rufous-tick model parameters, fitted at corner {corner} ({os.environ.get('SIGNOFF_PROCESS', '?')}, "
        f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C) by bench model",
        f"dco_mhz: DCO at a held code, {DCO_SETTLE * 1e9:g} ns after the bank's capture, bands with lock points "
        f"{bands} on codes {list(FINE_CODES)}, the rest on {list(COARSE_CODES)}",
        f"divider_delay_ps: output clock edge to fb, simulated at N = {list(DIVIDER_MODULI)}, linear in N between",
        f"pd_threshold_ps: simulated at keeper codes {list(KEEPER_CODES)}, log-linear in the code between",
        "ref_jitter_ps: the reference input's own; dco_jitter_ps: not fitted, the DCO noise estimate is not built",
    ], entries)
    print(f"fit: parameters in {path}", flush=True)
    return path, curve


# closed-loop model

def build_model():
    done = subprocess.run(["make", "--no-print-directory", "model"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not MODEL.is_file():
        raise RuntimeError("make model failed: " + (done.stdout + done.stderr).strip()[-400:])


def run_case(name, params, folder, values=None, tag=None, seed=1):
    """One scenario from model/cases, with its {placeholders} filled in; the trace and the printed values."""
    text = (CASES / f"{name}.case").read_text()
    for key, value in (values or {}).items():
        if "{" + key + "}" not in text:
            raise RuntimeError(f"model/cases/{name}.case has no {{{key}}}")
        text = text.replace("{" + key + "}", str(value))
    left = re.search(r"\{\w+\}", text)
    if left:
        raise RuntimeError(f"model/cases/{name}.case has a placeholder left: {left.group()}")
    tag = tag or name
    case = folder / f"{tag}.case"
    case.write_text(text)
    trace = folder / f"{tag}.csv"
    command = [str(MODEL), f"+params={Path(params).resolve()}", f"+case={case}", f"+trace={trace}", f"+seed={seed}"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{tag}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"model case {tag} failed: " + (done.stdout + done.stderr).strip()[-300:])
    printed = {key: float(value) for key, value in re.findall(r"^value (\w+) = (\S+)", done.stdout, re.MULTILINE)}
    return model.read_trace(trace), printed


def command_time_us(name, command):
    """Time of the first line of a case that runs this command (with its first argument)."""
    for line in (CASES / f"{name}.case").read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words[1:1 + len(command)] == list(command):
            return float(words[0])
    raise RuntimeError(f"model/cases/{name}.case has no {' '.join(command)}")


def lock_point(curve, n):
    """Band by the nearest mid-code frequency, code by interpolation, and the DCO's relative step a code."""
    target = 2 * n * REFERENCE_MHZ
    band = min(BANDS, key=lambda b: abs(curve[(b, 256)] - target))
    codes = sorted(code for b, code in curve if b == band)
    values = [curve[(band, code)] for code in codes]
    if not values[0] <= target <= values[-1]:
        return band, None, None
    code = float(np.interp(target, values, codes))
    segment = int(np.clip(np.searchsorted(codes, code) - 1, 0, len(codes) - 2))
    slope = (values[segment + 1] - values[segment]) / (codes[segment + 1] - codes[segment])
    return band, code, slope / target


def settle_us(trace, start_us):
    times = trace["time_ns"]
    return 1e-3 * model.settling_time(times, trace["phase_error_ps"], start_us * 1e3, SETTLE_WINDOW_PS, SETTLE_TAIL)


def lock_us(trace, start_us):
    return 1e-3 * model.lock_time(trace["time_ns"], trace["locked"], start_us * 1e3)


def code_at(trace, time_us):
    index = int(np.searchsorted(trace["time_ns"], time_us * 1e3))
    if index >= len(trace["time_ns"]):
        raise RuntimeError(f"the trace ends before {time_us} us")
    return trace["band"][index], trace["code"][index] + trace["code_fraction"][index]


def final_code(trace):
    return trace["band"][-1], float(np.mean(trace["code"][-SETTLE_TAIL:] + trace["code_fraction"][-SETTLE_TAIL:]))


def bandwidth_mhz(traces):
    """-3 dB frequency of fb against the reference's own jitter, from the cross-spectrum of each
    run after NOISE_START_US, averaged over the runs."""
    transfers = []
    for trace in traces:
        keep = trace["time_ns"] >= NOISE_START_US * 1e3
        cycles = trace["cycle"][keep]
        # the trace is written at the falling edge, half a period after the rising edge compared
        reference = 1e3 * (trace["time_ns"][keep] - REF_PERIOD_NS / 2 - REF_PERIOD_NS * cycles)
        frequencies, transfer = model.transfer_noise(reference, reference + trace["phase_error_ps"][keep],
                                                     NOISE_SEGMENT)
        transfers.append(transfer)
    transfer = np.mean(transfers, axis=0)
    for mhz in (0.5, 1, 2, 4, 6, 8, 10, 13, 16, 20, 25):
        index = int(np.argmin(np.abs(frequencies * REFERENCE_MHZ - mhz)))
        print(f"  {frequencies[index] * REFERENCE_MHZ:6.2f} MHz  |H| {abs(transfer[index]):.3f}  "
              f"{np.degrees(np.angle(transfer[index])):7.1f} deg", flush=True)
    return model.bandwidth_3db(frequencies * REFERENCE_MHZ, transfer)


def entered_code(trace, write_us):
    """Band and code of the first cycle after the write that has left the old lock point."""
    before = int(np.searchsorted(trace["time_ns"], write_us * 1e3)) - 1
    if before < 0:
        raise RuntimeError("the trace starts after the write")
    band, code = trace["band"][before], trace["code"][before]
    for index in range(before + 1, len(trace["code"])):
        if trace["band"][index] != band or abs(trace["code"][index] - code) > 8:
            return trace["band"][index], trace["code"][index] + trace["code_fraction"][index]
    raise RuntimeError("the loop never leaves the old lock point after the write")


def local_step(curve, band, code):
    """The fitted DCO's relative step a code at a point of a band."""
    codes = sorted(c for b, c in curve if b == band)
    segment = int(np.clip(np.searchsorted(codes, code) - 1, 0, len(codes) - 2))
    low, high = codes[segment], codes[segment + 1]
    frequency = np.interp(code, codes, [curve[(band, c)] for c in codes])
    return (curve[(band, high)] - curve[(band, low)]) / (high - low) / frequency


def run_model(params, curve, folder):
    build_model()

    # cold start
    trace, printed = run_case("cold_start", params, folder)
    release = command_time_us("cold_start", ["release"])
    cold = lock_us(trace, release)
    print(f"cold start: locked {cold:.2f} us after release (harness first lock {printed.get('first_lock_us')} us)")

    # retarget 1.0 to 1.2 GHz
    trace, printed = run_case("retarget", params, folder)
    write = command_time_us("retarget", ["write", "1", str(RETARGET_TO)])
    retarget = settle_us(trace, write)
    band_from, code_from = code_at(trace, write - 0.05)
    band_to, code_to = final_code(trace)
    trace_plain, band_to_plain, code_to_plain = trace, band_to, code_to
    print(f"retarget: N = {RETARGET_FROM} locked at band {band_from:.0f} code {code_from:.2f}, N = {RETARGET_TO} "
          f"settles at band {band_to:.0f} code {code_to:.2f}; within {SETTLE_WINDOW_PS:g} ps of final "
          f"{retarget:.3f} us after the write, locked after {lock_us(trace, write):.3f} us "
          f"(harness settle_us {printed.get('settle_us')}, lock_us {printed.get('lock_us')})")

    # the same after a 1% drift since the table was filled, both signs
    drifts = {}
    for sign in (1, -1):
        tag = f"retarget_drift_{'up' if sign > 0 else 'down'}"
        trace, printed = run_case("retarget_drift", params, folder, {"percent": sign * 1.0}, tag=tag)
        write = command_time_us("retarget_drift", ["write", "1", str(RETARGET_TO)])
        drifts[sign] = settle_us(trace, write)
        band_from, code_from = code_at(trace, write - 0.05)
        band_to, code_to = final_code(trace)
        print(f"retarget after {sign:+d}% drift: from band {band_from:.0f} code {code_from:.2f} to band "
              f"{band_to:.0f} code {code_to:.2f}, settled {drifts[sign]:.3f} us, locked after "
              f"{lock_us(trace, write):.3f} us (harness settle_us {printed.get('settle_us')})")

    # entry errors of finding R1: the table's own entry error, topped up by a drift of the new
    # band alone at the write, which the carried drift cannot see
    write = command_time_us("retarget", ["write", "1", str(RETARGET_TO)])
    own = entered_code(trace_plain, write)[1] - code_to_plain
    step = local_step(curve, int(band_to_plain), code_to_plain)
    output_period_ps = 1e6 / (RETARGET_TO * REFERENCE_MHZ)
    print(f"entry: the table's entry for N = {RETARGET_TO} lands {own:+.2f} codes from lock; the fitted DCO "
          f"steps {step * 1e6:.0f} ppm a code there")
    entry = {}
    for codes in ENTRY_ERRORS:
        for edge, name in ((-output_period_ps, "early"), (output_period_ps, "late")):
            tag = f"entry{codes}_{name}"
            values = {"band": int(band_to_plain), "percent": f"{100 * (codes - own) * step:.4f}",
                      "edge": f"{edge:.1f}"}
            trace, printed = run_case("entry_error", params, folder, values, tag=tag)
            write = command_time_us("entry_error", ["write", "1", str(RETARGET_TO)])
            entered = entered_code(trace, write)[1]
            settled = final_code(trace)[1]
            entry[tag] = (settle_us(trace, write), lock_us(trace, write), printed.get("fallbacks"))
            print(f"entry {codes} codes, first edge {name} ({edge:+.0f} ps): entered at code {entered:.2f}, "
                  f"settled at {settled:.2f} ({entered - settled:+.2f} codes); within {SETTLE_WINDOW_PS:g} ps "
                  f"after {entry[tag][0]:.3f} us, locked after {entry[tag][1]:.3f} us, "
                  f"falls back to frequency acquisition {printed.get('fallbacks', float('nan')):.0f} times")

    # closed-loop bandwidth in both gears, with noise, where the DCO's step a code is largest
    gains = {}
    for n in range(8, 17):
        band, code, step = lock_point(curve, n)
        if code is not None:
            gains[n] = step
            print(f"lock point N = {n}: band {band}, code {code:.1f}, {step * 1e6:.0f} ppm a code, "
                  f"{step * REF_PERIOD_NS * 1e3:.2f} ps a reference cycle a code")
    if not gains:
        raise RuntimeError("no N has a lock code in the fitted table")
    n_fast = max(gains, key=gains.get)
    bandwidth = {}
    for gear, control in (("acquisition", 1), ("tracking", 2)):
        traces = [run_case("bandwidth", params, folder, {"n": n_fast, "control": control},
                           tag=f"bandwidth_{gear}_{seed}", seed=seed)[0] for seed in NOISE_SEEDS]
        print(f"bandwidth, {gear} gear held, N = {n_fast}, reference jitter as the stimulus, "
              f"{len(NOISE_SEEDS)} seeds:")
        bandwidth[gear] = bandwidth_mhz(traces)
        print(f"  -3 dB at {bandwidth[gear]:.2f} MHz", flush=True)

    return {"cold": cold, "retarget": retarget, "drift": max(drifts.values()), "entry": entry,
            "acq": bandwidth["acquisition"], "ratio": bandwidth["tracking"] / bandwidth["acquisition"],
            "n_fast": n_fast}


def main():
    header, netlist = ngspice.header_and_netlist()
    folder = ngspice.run_folder()
    before = cpu_seconds()
    params, curve = fit(header, netlist, folder)
    fit_cpu = cpu_seconds() - before
    print(f"CPU: fit {fit_cpu:.0f} s of ngspice", flush=True)
    figures = run_model(params, curve, folder)
    print(f"CPU: fit and model {cpu_seconds() - before:.0f} s", flush=True)

    print("run: every figure below comes from the model, fitted at this corner by the runs above")
    for tag, (settle, lock, fallbacks) in figures["entry"].items():
        ngspice.figure(f"{tag}_settle_us", settle)
        ngspice.figure(f"{tag}_lock_us", lock)
    ngspice.figure("bandwidth_n", figures["n_fast"])
    ngspice.figure("retarget_us", figures["retarget"])
    ngspice.figure("retarget_drift_us", figures["drift"])
    ngspice.figure("acq_bandwidth_mhz", figures["acq"])
    ngspice.figure("gear_ratio", figures["ratio"])
    ngspice.figure("cold_start_us", figures["cold"])
    ngspice.figure("fit_cpu_s", fit_cpu)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
