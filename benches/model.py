"""Model bench: block fits at the corner on transistors, then the closed-loop model's cases."""

import fcntl
import hashlib
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import jitter as jitter_bench
from benches import pd_gain
from measure import jitter, model, ngspice, wave
from measure.ngspice import deck

ROOT = Path.cwd()
WORKERS = 2                 # ngspice processes at once, one thread each
REFERENCE_MHZ = 100.0
BANDS = range(8)
COARSE_CODES = (0, 256, 511)
FINE_CODES = (0, 128, 256, 384, 511)
# The tail DAC settles with about 1.7 ns at slow, so a held code is read 8 ns after its capture,
# and a slot is longer than 10 ns where the band is too slow for the window.
DCO_SLOT = 10e-9
DCO_SETTLE = 8e-9
DCO_FIRST = 0.5e-9
DCO_STEP = 5e-12
DCO_CROSSINGS = 6          # in the read window, else the setting is walked again in a longer slot
DCO_ROUGH_AFTER = 2e-9
NOISE_KICKS = 12            # half the jitter bench's 24, to halve the kick run
DIVIDER_MODULI = (8, 12, 16)
DIVIDER_STOP = 22e-9
DIVIDER_SETTLE = 12e-9
DIVIDER_POINTS = 50
KEEPER_CODES = (0, 5, 10, 15)
PD_PERIOD = 4e-9            # as bench pd_gain: at slow the saturated outputs take about 1.4 ns, past the high phase of 2.5 ns
PD_FIRST = 1e-9
PD_SWEEPS = [(-60e-12, 1.5e-12, 81), (-120e-12, 3e-12, 81)]
PD_STEP = 1.5e-12
PD_MARGIN = 1.3             # sweep of a middle code, in units of its predicted level 3
PD_FINE = 0.25e-12          # bench pd: step around each 1 ps threshold
PD_FINE_REACH = 0.75e-12
PD_OUTPUTS = [f"up{k}" for k in range(4)] + [f"dn{k}" for k in range(4)]

FITS = ROOT / "build" / "fit"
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

def dco_walk(header, netlist, folder, settings, name, lengths=None):
    """One transient that walks the settings (band, code), each for a slot of its own length.

    Returns the MHz of each setting whose read window holds DCO_CROSSINGS crossings or more, and
    for each of the others a rough frequency from the whole slot after the DAC's first settling,
    from which a longer slot can be sized. The first setting gets a spare slot first, for the
    start-up of the ring and its bias.
    """
    lengths = list(lengths or [DCO_SLOT] * len(settings))
    if len(lengths) != len(settings) or min(lengths) < DCO_SLOT:
        raise ValueError("every setting needs a slot of DCO_SLOT or longer")
    slots = [settings[0]] + list(settings)
    lengths = [lengths[0]] + lengths
    captures = DCO_FIRST + np.concatenate([[0.0], np.cumsum(lengths)])
    stop = captures[-1]
    changes = [0.0] + [capture - 0.5 * DCO_SLOT for capture in captures[1:-1]]
    clock = ["0 0"]
    for capture in captures[:-1]:
        high = capture + 0.5 * DCO_SLOT
        clock += [f"{capture:.6e} 0", f"{capture + 40e-12:.6e} {{vdd}}",
                  f"{high:.6e} {{vdd}}", f"{high + 40e-12:.6e} 0"]
    clock_body = re.sub(r"(.{1,90})(\s|$)", r"\1\n+ ", " ".join(clock)).rstrip("+ \n")
    text = deck("model_dco", header, netlist,
                params={"slot": f"{DCO_SLOT:.4g}", "first": f"{DCO_FIRST:.4g}", "tstep": f"{DCO_STEP:.4g}",
                        "stop": f"{stop:.6g}"},
                sources={"vband": level_source("vband", "band", [band for band, _ in slots], changes),
                         "vcode": level_source("vcode", "code", [code for _, code in slots], changes),
                         "vclk": f"vclk clk_src 0 pwl({clock_body})"},
                control=["set num_threads=1", "tran $&tstep $&stop 0 $&tstep",
                         f"wrdata {name}.txt v(outp)-v(outn)"])
    ngspice.run(text, folder, name)
    data = ngspice.read_wrdata(folder / f"{name}.txt")
    rises = wave.crossings(data[:, 0], data[:, 1], 0.0, "rise")
    falls = wave.crossings(data[:, 0], data[:, 1], 0.0, "fall")
    frequencies, short = {}, {}
    for index, setting in enumerate(slots[1:], 1):
        start, end = captures[index] + DCO_SETTLE, captures[index + 1] - 0.1e-9
        if len(model.window_crossings(rises, falls, start, end)) >= DCO_CROSSINGS:
            frequencies[setting] = 1e-6 * model.slot_frequency(rises, falls, start, end, DCO_CROSSINGS)
        else:
            short[setting] = model.slot_frequency(rises, falls, captures[index] + DCO_ROUGH_AFTER, end)
    return frequencies, short


def dco_walk_all(header, netlist, folder, settings, name, lengths=None):
    """The walk, then a second walk with longer slots for every setting that read too few crossings."""
    curve, short = dco_walk(header, netlist, folder, settings, name, lengths)
    if short:
        longer = [model.slot_length(rough, DCO_SETTLE, DCO_CROSSINGS) for rough in short.values()]
        print(f"fit: DCO {len(short)} settings read fewer than {DCO_CROSSINGS} crossings in "
              f"{(DCO_SLOT - DCO_SETTLE) * 1e9:.1f} ns, walked again in slots of "
              f"{min(longer) * 1e9:.0f} to {max(longer) * 1e9:.0f} ns", flush=True)
        again, still = dco_walk(header, netlist, folder, list(short), name + "_long", longer)
        if still:
            raise RuntimeError(f"the DCO still reads too few crossings at {sorted(still)}")
        curve |= again
    return curve


def zigzag(bands, codes):
    settings = []
    for index, band in enumerate(bands):
        settings += [(band, code) for code in (codes if index % 2 == 0 else codes[::-1])]
    return settings


def lock_bands(curve):
    """For each N, the band whose mid-code frequency is nearest 2N times the reference."""
    return {n: min(BANDS, key=lambda band: abs(curve[(band, 256)] - 2 * n * REFERENCE_MHZ)) for n in range(8, 17)}


def fit_dco(header, netlist, folder, pool, then=lambda curve: None):
    """Both walks, each split into a low and a high half of its bands that run side by side.

    then(curve) is called with the first walk's table before the second walk is queued.
    """
    def walks(bands, codes, name, length_of=lambda band: DCO_SLOT):
        halves = [bands[:len(bands) // 2], bands[len(bands) // 2:]]
        jobs = []
        for index, half in enumerate(halves):
            if not half:
                continue
            settings = zigzag(half, codes)
            jobs.append(pool.submit(dco_walk_all, header, netlist, folder / f"{name}{index}", settings,
                                    f"{name}{index}", [length_of(band) for band, _ in settings]))
        curve = {}
        for job in jobs:
            curve |= job.result()
        return curve

    curve = walks(list(BANDS), list(COARSE_CODES), "dco_coarse")
    queued = then(curve)
    bands = sorted(set(lock_bands(curve).values()))
    extra = [code for code in FINE_CODES if code not in COARSE_CODES]
    # each band's slot from its slowest code, so the fine walk needs no second pass
    curve |= walks(bands, extra, "dco_fine",
                   lambda band: max(DCO_SLOT, model.slot_length(1e6 * curve[(band, 0)], DCO_SETTLE, DCO_CROSSINGS)))
    for band in BANDS:
        codes = sorted(code for b, code in curve if b == band)
        values = [curve[(band, code)] for code in codes]
        print(f"fit: DCO band {band}: " + ", ".join(f"{code} {value:.1f}" for code, value in zip(codes, values))
              + " MHz", flush=True)
        if np.any(np.diff(values) <= 0):
            raise RuntimeError(f"the DCO does not speed up with code in band {band}")
    return curve, bands, queued


def bandwidth_point(curve):
    """The N whose lock point has the largest DCO step a code, with its band, code and step."""
    points = {}
    for n in range(8, 17):
        band, code, step = lock_point(curve, n)
        if code is not None:
            points[n] = (band, code, step)
    if not points:
        raise RuntimeError("no N has a lock code in the fitted table")
    n = max(points, key=lambda key: points[key][2])
    return (n, *points[n])


def dco_noise(header, netlist, folder, band, code, ring_mhz):
    """White period jitter of the DCO a ring period at a held code, from the jitter bench's decks.

    The ISF comes from the jitter bench's charge kicks and the device noise from its .noise at
    bias points of the cycle, combined as that bench combines them. Flicker is left out, because
    the model's DCO carries white period jitter only.
    """
    phases, shifts, period, _, _, grid, cycle_input = jitter_bench.isf_run(
        header, netlist, folder, band, code, 1e-6 / ring_mhz, kicks=NOISE_KICKS)
    h = jitter.sensitivity(phases, shifts, jitter_bench.KICK_CHARGE, period)
    held, _ = jitter_bench.noise_run(header, netlist, folder, band, code, float(np.max(np.abs(cycle_input))))
    shared = jitter_bench.spectra(folder, "shared", 1 / period)
    local = jitter_bench.spectra(folder, "local", 1 / period)
    points = np.array(list(held.values()))
    _, h_grid = jitter.on_grid(phases, h, len(grid))
    level = np.abs(cycle_input)
    white_local = np.interp(level, points, local[:, 0])
    white_shared = np.clip(np.interp(level, points, shared[:, 0]) - white_local, 0, None)
    white_terms = jitter_bench.STAGES * np.mean(h_grid ** 2 * (white_local + white_shared))
    return model.period_jitter(white_terms, 1 / period), 1e-6 / period


def fit_dco_and_noise(header, netlist, folder, pool):
    """The DCO's table, and its noise at the bandwidth case's lock point as the first walk finds it."""
    point = {}

    def queue_noise(coarse):
        n, band, code, _ = bandwidth_point(coarse)
        point.update(n=n, band=band, code=int(round(code)))
        return pool.submit(dco_noise, header, netlist, folder / "noise", band, point["code"],
                           curve_mhz(coarse, band, code))

    curve, bands, job = fit_dco(header, netlist, folder, pool, queue_noise)
    jitter_s, ring_mhz = job.result()
    print(f"fit: DCO white period jitter {jitter_s * 1e12:.3f} ps rms a period at the lock point of "
          f"N = {point['n']} in the first walk (band {point['band']}, code {point['code']}, ring {ring_mhz:.1f} MHz "
          f"in the kick run), from .noise and the ISF of {NOISE_KICKS} kicks", flush=True)
    return curve, bands, jitter_s * 1e12


def curve_mhz(curve, band, code):
    codes = sorted(c for b, c in curve if b == band)
    return float(np.interp(code, codes, [curve[(band, c)] for c in codes]))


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


def fit_keeper(header, netlist, folder, keeper, sweeps):
    """Offset and thresholds at one keeper code, from the first sweep that holds every threshold."""
    folder.mkdir(parents=True, exist_ok=True)
    for sweep in sweeps:
        offset, thresholds = detector_run(header, netlist, folder, keeper, sweep)
        if np.all(np.isfinite(thresholds)):
            return offset, thresholds
        print(f"fit: keeper {keeper}: a threshold lies beyond {-sweep[0] * 1e12:.0f} ps, swept wider", flush=True)
    raise RuntimeError(f"keeper code {keeper}: a threshold lies beyond the widest sweep")


def inner_sweep(offset, level3):
    """A sweep of PD_STEP from the offset less PD_MARGIN times level 3 to as far above it."""
    reach = PD_MARGIN * level3 + PD_STEP
    compares = int(np.ceil(2 * reach / PD_STEP)) + 1
    start = PD_STEP * np.floor((offset - reach) / PD_STEP)
    return (start, PD_STEP, compares)


def fit_detector(header, netlist, folder, pool, then=lambda: None):
    """The end codes on the fixed sweeps, then the codes between on sweeps sized from the ends.

    then() is called once the end codes are queued, so that other jobs queue behind them.
    """
    table, offsets = {}, {}
    ends = (KEEPER_CODES[-1], KEEPER_CODES[0])
    jobs = {keeper: pool.submit(fit_keeper, header, netlist, folder / f"pd_k{keeper}", keeper, PD_SWEEPS)
            for keeper in ends}
    queued = then()
    for keeper in ends:
        offsets[keeper], table[keeper] = jobs[keeper].result()
    middle = [keeper for keeper in KEEPER_CODES if keeper not in ends]
    offset = float(np.mean(list(offsets.values())))
    jobs = {}
    for keeper in middle:
        level3 = model.interpolate_log(list(ends[::-1]), [table[code][-1] for code in ends[::-1]], keeper)
        sweeps = [inner_sweep(offset, level3)] + PD_SWEEPS
        jobs[keeper] = pool.submit(fit_keeper, header, netlist, folder / f"pd_k{keeper}", keeper, sweeps)
    for keeper in middle:
        offsets[keeper], table[keeper] = jobs[keeper].result()
    for keeper in KEEPER_CODES:
        print(f"fit: keeper {keeper}: offset {offsets[keeper] * 1e12:+.2f} ps, thresholds "
              + " ".join(f"{value * 1e12:.2f}" for value in table[keeper]) + " ps", flush=True)
    fitted = {}
    for keeper in range(16):
        for index, level in enumerate(model.LEVELS):
            fitted[(keeper, level)] = model.interpolate_log(
                KEEPER_CODES, [table[code][index] for code in KEEPER_CODES], keeper)
    return float(np.mean([offsets[code] for code in KEEPER_CODES])), fitted, table, queued


# parameter file

def fit(header, netlist, folder):
    """The parameter file of the model at this corner."""
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    # Only the pool's workers run ngspice; the DCO's chain of walks and noise waits in a thread of
    # its own, so that no worker sits blocked on another job.
    with ThreadPoolExecutor(WORKERS) as pool, ThreadPoolExecutor(1) as chain:
        dco_job = chain.submit(fit_dco_and_noise, header, netlist, folder, pool)
        offset, thresholds, table, divider_jobs = fit_detector(header, netlist, folder, pool, lambda: {
            modulus: pool.submit(divider_run, header, netlist, folder / f"divider_n{modulus}", modulus)
            for modulus in DIVIDER_MODULI})
        curve, bands, jitter_ps = dco_job.result()
        delays = {modulus: job.result() for modulus, job in divider_jobs.items()}
    for modulus, delay in delays.items():
        print(f"fit: divider N = {modulus}: {delay * 1e12:.1f} ps from the output clock edge to fb", flush=True)
    delays = {n: model.interpolate_linear(list(delays), list(delays.values()), n) for n in range(8, 17)}

    entries = [("dco_mhz", band, code, value) for (band, code), value in sorted(curve.items())]
    entries += [("divider_delay_ps", n, 0, delays[n] * 1e12) for n in range(8, 17)]
    entries += [("pd_offset_ps", 0, 0, offset * 1e12)]
    entries += [("pd_threshold_ps", keeper, level, value * 1e12) for (keeper, level), value in sorted(thresholds.items())]
    # The reference's jitter is the input's own, from its -150 dBc/Hz floor.
    entries += [("ref_jitter_ps", 0, 0, 0.2), ("dco_jitter_ps", 0, 0, jitter_ps)]
    path = folder / "model_params.txt"
    model.write_parameters(path, [
        f"rufous-tick model parameters, fitted at corner {corner} ({os.environ.get('SIGNOFF_PROCESS', '?')}, "
        f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C) by bench model",
        f"dco_mhz: DCO at a held code, {DCO_SETTLE * 1e9:g} ns after the bank's capture, bands with lock points "
        f"{bands} on codes {list(FINE_CODES)}, the rest on {list(COARSE_CODES)}",
        f"divider_delay_ps: output clock edge to fb, simulated at N = {list(DIVIDER_MODULI)}, linear in N between",
        f"pd_threshold_ps: simulated at keeper codes {list(KEEPER_CODES)}, log-linear in the code between",
        "ref_jitter_ps: the reference input's own; dco_jitter_ps: white period jitter a DCO period, from .noise "
        "and the ISF",
    ], entries)
    print(f"fit: parameters in {path}", flush=True)
    return path, curve


def fit_key(header, netlist):
    """A digest of all that the fit reads: the corner's header and cells, the subcircuits above them,
    the benches and the measurements.

    Comment lines of the header and cells are left out, because signoff names the bench in them.
    """
    digest = hashlib.sha256()
    for path in (header, netlist):
        lines = Path(path).read_text().splitlines()
        digest.update("\n".join(line for line in lines if not line.startswith("*")).encode())
    for path in [*sorted((ROOT / "spice").glob("*.sp")), *sorted((ROOT / "benches").glob("*.sp")),
                 *sorted((ROOT / "benches").glob("*.py")), *sorted((ROOT / "measure").glob("*.py"))]:
        digest.update(path.read_bytes())
    for name in sorted(os.environ):
        if name.startswith("SIGNOFF_") and name not in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            digest.update(f"{name}={os.environ[name]}\n".encode())
    return digest.hexdigest()[:16]


def shared_fit(header, netlist, mode):
    """The fit at this corner, made once for the benches model and pd, which run side by side.

    The first bench to take the lock fits and builds the model; the other waits and reads the same
    files. A fit that stops leaves no done file, and the next bench fits again.
    """
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    folder = FITS / f"{corner}-{fit_key(header, netlist)}"
    folder.mkdir(parents=True, exist_ok=True)
    done = folder / "fit.done"
    waited = time.monotonic()
    with open(folder / "fit.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if done.is_file():
            print(f"fit: read from {folder.relative_to(ROOT)} after waiting {time.monotonic() - waited:.0f} s "
                  f"({done.read_text().strip()})", flush=True)
        else:
            before = cpu_seconds()
            params, _ = fit(header, netlist, folder)
            quiet_parameters(params)
            done.write_text(f"fitted by bench {mode} in {os.environ.get('SIGNOFF_DIR', '?')}, "
                            f"{cpu_seconds() - before:.0f} s of ngspice\n")
            print(f"fit: made in {folder.relative_to(ROOT)}", flush=True)
        build_model()
    fit_cpu = re.search(r"(\d+) s of ngspice", done.read_text())
    if not fit_cpu:
        raise RuntimeError(f"{done} does not say the fit's CPU time")
    params = folder / "model_params.txt"
    curve = {(band, code): value for (name, band, code), value in model.read_parameters(params).items()
             if name == "dco_mhz"}
    if not curve:
        raise RuntimeError(f"{params} holds no dco_mhz entries")
    return params, curve, float(fit_cpu[1])


# closed-loop model

def build_model():
    # benches at other corners build it at the same time
    MODEL.parent.mkdir(parents=True, exist_ok=True)
    with open(MODEL.parent.parent / "model.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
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
    """Every case of the model; a case that fails is reported and the others still run.

    The retarget and entry cases time the settling of the phase error to 20 ps, which the DCO's
    random jitter (about 8 ps rms of phase error in lock at typical) would cross at random long
    after the loop has settled, so they run on the same parameters with the DCO's jitter at 0.
    Cold start and the bandwidth run with it.
    """
    figures, failures = {}, []
    quiet = quiet_path(params)

    for n in range(8, 17):
        band, code, step = lock_point(curve, n)
        if code is None:
            failures.append(f"N = {n}: {2 * n * REFERENCE_MHZ:.0f} MHz lies outside band {band} of the fitted DCO, "
                            f"so N = {n} has no lock code")
            print(f"lock point N = {n}: none, {2 * n * REFERENCE_MHZ:.0f} MHz lies outside band {band}")
        else:
            print(f"lock point N = {n}: band {band}, code {code:.1f}, {step * 1e6:.0f} ppm a code, "
                  f"{step * REF_PERIOD_NS * 1e3:.2f} ps a reference cycle a code")

    def attempt(label, work):
        try:
            work()
        except (RuntimeError, ValueError) as error:
            failures.append(f"{label}: {error}")
            print(f"{label}: failed: {error}", flush=True)

    def cold_start():
        trace, printed = run_case("cold_start", params, folder)
        release = command_time_us("cold_start", ["release"])
        figures["cold"] = lock_us(trace, release)
        print(f"cold start: locked {figures['cold']:.2f} us after release "
              f"(harness first lock {printed.get('first_lock_us')} us)")

    plain = {}

    def retarget():
        trace, printed = run_case("retarget", quiet, folder)
        write = command_time_us("retarget", ["write", "1", str(RETARGET_TO)])
        figures["retarget"] = settle_us(trace, write)
        band_from, code_from = code_at(trace, write - 0.05)
        band_to, code_to = final_code(trace)
        plain.update(trace=trace, band=band_to, code=code_to)
        print(f"retarget: N = {RETARGET_FROM} locked at band {band_from:.0f} code {code_from:.2f}, N = {RETARGET_TO} "
              f"settles at band {band_to:.0f} code {code_to:.2f}; within {SETTLE_WINDOW_PS:g} ps of final "
              f"{figures['retarget']:.3f} us after the write, locked after {lock_us(trace, write):.3f} us "
              f"(harness settle_us {printed.get('settle_us')}, lock_us {printed.get('lock_us')})")

    def retarget_drift():
        drifts = {}
        for sign in (1, -1):
            tag = f"retarget_drift_{'up' if sign > 0 else 'down'}"
            trace, printed = run_case("retarget_drift", quiet, folder, {"percent": sign * 1.0}, tag=tag)
            write = command_time_us("retarget_drift", ["write", "1", str(RETARGET_TO)])
            drifts[sign] = settle_us(trace, write)
            band_from, code_from = code_at(trace, write - 0.05)
            band_to, code_to = final_code(trace)
            print(f"retarget after {sign:+d}% drift: from band {band_from:.0f} code {code_from:.2f} to band "
                  f"{band_to:.0f} code {code_to:.2f}, settled {drifts[sign]:.3f} us, locked after "
                  f"{lock_us(trace, write):.3f} us (harness settle_us {printed.get('settle_us')})")
        figures["drift"] = max(drifts.values())

    def entry_errors():
        # the table's own entry error, topped up by a drift of the new band alone at the write,
        # which the carried drift cannot see
        if not plain:
            raise RuntimeError("the plain retarget did not run")
        write = command_time_us("retarget", ["write", "1", str(RETARGET_TO)])
        own = entered_code(plain["trace"], write)[1] - plain["code"]
        step = local_step(curve, int(plain["band"]), plain["code"])
        output_period_ps = 1e6 / (RETARGET_TO * REFERENCE_MHZ)
        print(f"entry: the table's entry for N = {RETARGET_TO} lands {own:+.2f} codes from lock; the fitted DCO "
              f"steps {step * 1e6:.0f} ppm a code there")
        entry = {}
        for codes in ENTRY_ERRORS:
            for edge, name in ((-output_period_ps, "early"), (output_period_ps, "late")):
                tag = f"entry{codes}_{name}"
                values = {"band": int(plain["band"]), "percent": f"{100 * (codes - own) * step:.4f}",
                          "edge": f"{edge:.1f}"}
                trace, printed = run_case("entry_error", quiet, folder, values, tag=tag)
                write = command_time_us("entry_error", ["write", "1", str(RETARGET_TO)])
                entered = entered_code(trace, write)[1]
                settled = final_code(trace)[1]
                entry[tag] = (settle_us(trace, write), lock_us(trace, write), printed.get("fallbacks"))
                print(f"entry {codes} codes, first edge {name} ({edge:+.0f} ps): entered at code {entered:.2f}, "
                      f"settled at {settled:.2f} ({entered - settled:+.2f} codes); within {SETTLE_WINDOW_PS:g} ps "
                      f"after {entry[tag][0]:.3f} us, locked after {entry[tag][1]:.3f} us, "
                      f"falls back to frequency acquisition {printed.get('fallbacks', float('nan')):.0f} times")
        figures["entry"] = entry

    def bandwidth():
        # closed-loop bandwidth in both gears, with noise, where the DCO's step a code is largest
        n_fast = bandwidth_point(curve)[0]
        result = {}
        for gear, control in (("acquisition", 1), ("tracking", 2)):
            traces = [run_case("bandwidth", params, folder, {"n": n_fast, "control": control},
                               tag=f"bandwidth_{gear}_{seed}", seed=seed)[0] for seed in NOISE_SEEDS]
            print(f"bandwidth, {gear} gear held, N = {n_fast}, reference and DCO jitter as the stimulus, "
                  f"{len(NOISE_SEEDS)} seeds:")
            result[gear] = bandwidth_mhz(traces)
            print(f"  -3 dB at {result[gear]:.2f} MHz", flush=True)
        figures.update(n_fast=n_fast, acq=result["acquisition"],
                       ratio=result["tracking"] / result["acquisition"])

    attempt("cold start", cold_start)
    attempt("retarget", retarget)
    attempt("retarget after drift", retarget_drift)
    attempt("entry errors", entry_errors)
    attempt("bandwidth", bandwidth)
    return figures, failures


def quiet_path(params):
    return Path(params).with_name("model_params_quiet.txt")


def quiet_parameters(params):
    """A copy of the parameter file beside it with the DCO's jitter at 0."""
    text = Path(params).read_text()
    text, count = re.subn(r"^dco_jitter_ps 0 0 \S+$", "dco_jitter_ps 0 0 0", text, flags=re.MULTILINE)
    if count != 1:
        raise RuntimeError(f"{params} has no single dco_jitter_ps entry")
    path = quiet_path(params)
    path.write_text(text.replace("\n", "\n# dco_jitter_ps set to 0 for the settling cases\n", 1))
    return path


# bench pd: keeper code from the logic's calibration around the model, steps on transistors

def calibration_n(curve):
    """N = 16, where the logic calibrates at start-up, or the highest N with a lock code below it."""
    for n in range(16, 7, -1):
        if lock_point(curve, n)[1] is not None:
            return n
    raise RuntimeError("no N has a lock code in the fitted table")


def calibrated_keeper(params, curve, folder):
    n = calibration_n(curve)
    if n != 16:
        print(f"calibration: N = 16 has no lock code in the fitted table, so the logic calibrates at N = {n}")
    trace, printed = run_case("calibrate", params, folder, {"n": n})
    for name in ("keeper", "cal_failed", "locked"):
        if name not in printed:
            raise RuntimeError(f"the calibration case printed no {name}")
    if printed["cal_failed"] != 0:
        raise RuntimeError(f"the logic's calibration failed at N = {n} (cal_failed)")
    if printed["locked"] != 1:
        raise RuntimeError(f"the loop is not locked at the end of the calibration case at N = {n}")
    keeper = int(printed["keeper"])
    print(f"calibration: the logic picks keeper code {keeper} at N = {n}, model fitted at this corner", flush=True)
    return keeper


def step_sweep(offset, level3, step):
    """The pd_gain step run at a finer step or wider span: tstart and cycles to hold every threshold."""
    reach = PD_MARGIN * level3 + 2 * step
    start = step * np.floor((offset - reach) / step)
    cycles = int(np.ceil((offset + reach - start) / step)) + 1
    return {**pd_gain.STEP_RUN, "tstart": float(start), "tstep": step, "cycles": max(cycles, pd_gain.STEP_RUN["cycles"])}


def output_flip(result, output):
    return wave.flip(result["states"][output], result["inputs"])


def measure_steps(header, netlist, folder, keeper, offset, level3):
    """Thresholds at the keeper code from a 1 ps sweep, each refined by a sweep of PD_FINE around it."""
    os.environ.setdefault("ROOT", str(ROOT))
    coarse_values = step_sweep(offset, level3, pd_gain.STEP_RUN["tstep"])
    coarse = pd_gain.run(header, netlist, folder / "steps", keeper, coarse_values)
    outputs = pd_gain.OUTPUTS
    coarse_flips = {name: output_flip(coarse, name) for name in outputs}
    missing = [name for name, value in coarse_flips.items() if not np.isfinite(value)]
    if missing:
        raise RuntimeError(f"keeper {keeper}: {', '.join(missing)} never flip in the 1 ps sweep")
    print(f"pd: keeper {keeper}, 1 ps sweep from {coarse_values['tstart'] * 1e12:+.0f} ps: "
          + " ".join(f"{name} {value * 1e12:+.1f}" for name, value in coarse_flips.items()) + " ps", flush=True)

    def refine(name):
        # The first compare of a run is a lead-in and is dropped, because the detector's state
        # before it is the operating point's, not that of a neighbouring compare.
        # pd_gain.sp has no node shunt, and a run can stop with "timestep too small" at a source's
        # corner, as the model's detector deck did at fast; the run is then repeated once with one
        # more lead-in compare, which moves every corner in time, and that compare is dropped too.
        centre = coarse_flips[name]
        for lead in (1, 2):
            values = {**pd_gain.STEP_RUN, "tstart": centre - PD_FINE_REACH - lead * PD_FINE, "tstep": PD_FINE,
                      "cycles": int(round(2 * PD_FINE_REACH / PD_FINE)) + 1 + lead}
            try:
                result = pd_gain.run(header, netlist, folder / f"fine_{name}_{lead}", keeper, values)
                break
            except RuntimeError as error:
                if "timestep too small" not in str(error).lower() or lead == 2:
                    raise
                print(f"pd: {name} fine run stopped with timestep too small, run again from one compare "
                      f"earlier", flush=True)
        try:
            return model.count_threshold(result["states"][name][lead:], result["inputs"][lead:],
                                         name.startswith("up"))
        except ValueError as error:
            raise RuntimeError(f"keeper {keeper}: {name} within {PD_FINE_REACH * 1e12:.2f} ps of its 1 ps "
                               f"threshold {centre * 1e12:+.1f} ps: {error}") from None

    with ThreadPoolExecutor(WORKERS) as pool:
        fine = dict(zip(outputs, pool.map(refine, outputs)))
    up = [fine[f"up{k}"] for k in range(4)]
    dn = [fine[f"dn{k}"] for k in range(4)]
    return up, dn, pd_gain.steps([coarse_flips[f"up{k}"] for k in range(4)], [coarse_flips[f"dn{k}"] for k in range(4)])


def run_pd(header, netlist, folder, params, curve):
    keeper = calibrated_keeper(params, curve, folder)
    entries = model.read_parameters(params)
    offset = entries[("pd_offset_ps", 0, 0)] * 1e-12
    level3 = entries[("pd_threshold_ps", keeper, 3)] * 1e-12
    up, dn, coarse_steps = measure_steps(header, netlist, folder, keeper, offset, level3)
    steps = pd_gain.steps(up, dn)
    print(f"pd: keeper {keeper}, thresholds at {PD_FINE * 1e12:g} ps: up "
          + " ".join(f"{value * 1e12:+.2f}" for value in up) + ", dn "
          + " ".join(f"{value * 1e12:+.2f}" for value in dn) + " ps", flush=True)
    print("pd: steps at 1 ps (up 1-0, 2-1, 3-2, then down): "
          + " ".join(f"{value * 1e12:.1f}" for value in coarse_steps) + " ps", flush=True)
    print(f"pd: steps at {PD_FINE * 1e12:g} ps: " + " ".join(f"{value * 1e12:.2f}" for value in steps) + " ps",
          flush=True)
    return keeper, steps


def main(mode):
    header, netlist = ngspice.header_and_netlist()
    folder = ngspice.run_folder()
    if mode not in ("model", "pd"):
        raise RuntimeError(f"unknown mode {mode}: model or pd")
    before = cpu_seconds()
    params, curve, fit_cpu = shared_fit(header, netlist, mode)
    print(f"CPU: fit {fit_cpu:.0f} s of ngspice, by whichever bench made it", flush=True)

    if mode == "pd":
        # calibration with the DCO's jitter at 0, as in the model's settling cases
        keeper, steps = run_pd(header, netlist, folder, quiet_path(params), curve)
        print(f"CPU: calibration and steps {cpu_seconds() - before:.0f} s in this bench", flush=True)
        print("run: keeper code from the model fitted at this corner, every step on transistors (schematic)")
        ngspice.figure("keeper_code", keeper)
        for value in steps:
            ngspice.figure("lsb_ps", value * 1e12)
        ngspice.figure("cpu_s", cpu_seconds() - before)
        return 0

    figures, failures = run_model(params, curve, folder)
    print(f"CPU: {cpu_seconds() - before:.0f} s in this bench, with the fit where this bench made it", flush=True)
    print("run: every figure below comes from the model, fitted at this corner by the runs above")
    for tag, (settle, lock, fallbacks) in figures.get("entry", {}).items():
        ngspice.figure(f"{tag}_settle_us", settle)
        ngspice.figure(f"{tag}_lock_us", lock)
    for name, key in (("bandwidth_n", "n_fast"), ("retarget_us", "retarget"), ("retarget_drift_us", "drift"),
                      ("acq_bandwidth_mhz", "acq"), ("gear_ratio", "ratio"), ("cold_start_us", "cold")):
        if key in figures:
            ngspice.figure(name, figures[key])
    ngspice.figure("fit_cpu_s", fit_cpu)
    ngspice.figure("cpu_s", cpu_seconds() - before)
    # A case that ran and missed (no lock code for an N, a run ending out of lock) leaves its figure
    # unprinted, so that its row fails as not measured while the other rows are judged.
    for failure in failures:
        print(f"model: failed: {failure}", flush=True)
        print(f"model: failed: {failure}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "model"))
    except (RuntimeError, ValueError) as error:
        print(f"{sys.argv[1] if len(sys.argv) > 1 else 'model'}: {error}", file=sys.stderr)
        sys.exit(1)
