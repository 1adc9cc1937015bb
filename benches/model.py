import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "tia_frontend.osdi"
MODULE = ROOT / "model" / "tia_frontend.va"
ANALOG = ROOT / "spice" / "tia_analog.spice"

RANGES = ("low", "high")
SUFFIX = {"low": "", "high": "_high"}
APD = 470e-15
LIMIT_PEAK = 1.5e-3
PEAKS_UA = (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 1500)
THRESHOLD = 1e-3
PULSE_START = 1e-9
LIMIT_START = 2e-9
LIMIT_STOP = 13e-9
FIT_BAND = (1e6, 3e9)
DEVICE_STEP = 0.02
STATIC_SPAN = (-0.1, 0.3)
STATIC_STEP = 0.005
LIMIT_SHARE = 0.9
OPEN_RESISTANCE = 1e9
OUTPUT_RESISTANCE = 10.0
LOGIC_WIDTH = 0.02

# the active inverter's gate and output, which is the clamp's source, by their net names in tia_core
GATE = "xanalog.xcore.ga"
SOURCE = "xanalog.xcore.va"

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
PARAMETER = re.compile(r"^\s*parameter\s+(?:real|integer)\s+([a-z_][a-z0-9_]*)", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


# ngspice

def run_ngspice(deck, folder):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / deck.with_suffix(".log").name).write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {deck.name}:\n{log[-2000:]}")
    return log


def run_decks(folder, decks):
    """Logs of several decks, two ngspice processes at a time."""
    for name, text in decks.items():
        (folder / name).write_text(text)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run_ngspice, folder / name, folder) for name in decks}
        return {name: job.result() for name, job in jobs.items()}


def echoed(text, names):
    """The 'name = number' lines of a log, each of names present and finite."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unparsed line: {line!r}")
    for name in names:
        if name not in values or not math.isfinite(values[name]):
            raise BenchError(f"no value for {name}")
    return values


def read_wrdata(path, vectors, complex_values=False):
    """The sweep and the vectors of an ngspice wrdata file."""
    width = 3 if complex_values else 2
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read {path}: {error}")
    if table.shape[1] != width * vectors or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path} does not hold {vectors} vectors")
    sweep = table[:, 0]
    if complex_values:
        columns = [table[:, width * k + 1] + 1j * table[:, width * k + 2] for k in range(vectors)]
    else:
        columns = [table[:, width * k + 1] for k in range(vectors)]
    return sweep, columns


# fits

def levenberg_marquardt(residual, start, iterations=300):
    params = np.asarray(start, dtype=float)
    error = residual(params)
    cost = error @ error
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((error.size, params.size))
        for k in range(params.size):
            delta = np.zeros_like(params)
            delta[k] = 1e-6
            jacobian[:, k] = (residual(params + delta) - error) / 1e-6
        gradient = jacobian.T @ error
        hessian = jacobian.T @ jacobian
        while True:
            step = np.linalg.solve(hessian + damping * np.diag(np.diag(hessian) + 1e-12), -gradient)
            trial = residual(params + step)
            trial_cost = trial @ trial
            if trial_cost < cost:
                break
            damping *= 4
            if damping > 1e9:
                return params
        params, error = params + step, trial
        converged = cost - trial_cost < 1e-14 * cost
        cost, damping = trial_cost, max(damping / 3, 1e-9)
        if converged:
            break
    return params


def pole_response(frequency, gain, poles):
    response = gain * np.ones(len(frequency), dtype=complex)
    for pole in poles:
        response = response / (1 + 1j * frequency / pole)
    return response


def section_response(frequency, gain, pair, quality):
    """A second-order section, complex for a quality factor above one half."""
    ratio = 1j * frequency / pair
    return gain / (1 + ratio / quality + ratio * ratio)


def amplifier_response(frequency, gain, pole, zero, doublet, pair, quality):
    """A real pole, a pole-zero doublet and a second-order section."""
    shape = (1 + 1j * frequency / zero) / (1 + 1j * frequency / doublet)
    return section_response(frequency, 1.0, pair, quality) * pole_response(frequency, gain, [pole]) * shape


def gain_at_1mhz(frequency, response):
    return float(np.interp(6, np.log10(frequency), abs(response)))


def band_points(frequency, band, least):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < least:
        raise BenchError("too few points in the fit band")
    return inside


def shape_fit(frequency, response, shape, starts, band=FIT_BAND):
    """Gain at 1 MHz and the positive parameters of a shape that best fit a response, in log magnitude and phase.

    Each start is fitted, and the one of least misfit is kept, so that a fit held on the real
    axis or by a doublet at the wrong end of the band does not stand.
    """
    inside = band_points(frequency, band, 2 * len(starts[0]))
    gain = gain_at_1mhz(frequency, response)

    def residual(logs):
        error = np.log(shape(frequency[inside], gain, *np.exp(logs)) / response[inside])
        return np.concatenate([error.real, error.imag])

    best = None
    for start in starts:
        logs = levenberg_marquardt(residual, np.log(start))
        cost = float(residual(logs) @ residual(logs))
        if math.isfinite(cost) and (best is None or cost < best[0]):
            best = (cost, np.exp(logs))
    if best is None:
        raise BenchError("no fit converged")
    return gain, best[1]


def amplifier_fit(frequency, response, band=FIT_BAND):
    """Gain at 1 MHz, the first pole, the doublet and the pair above them.

    Three real poles would meet at one point wherever the upper two are complex, so the upper two
    are a second-order section. The doublet is the active inverter's input filter loading v2.
    """
    starts = [(1.5e9, 1.2 * doublet, doublet, 4e9, quality)
              for doublet in (60e6, 150e6, 400e6) for quality in (0.4, 1.0)]
    gain, (pole, zero, doublet, pair, quality) = shape_fit(frequency, response, amplifier_response, starts, band)
    return dict(a0=gain, fp1=pole, fdz=zero, fdp=doublet, fp2=pair, qp2=quality)


def buffer_fit(frequency, response, band=FIT_BAND):
    """Gain at 1 MHz and the buffer's second-order section, which peaks with its own feedback."""
    gain, (pair, quality) = shape_fit(frequency, response, section_response, [(3e9, 0.4), (3e9, 1.0)], band)
    return dict(gbuf=gain, fbuf=pair, qbuf=quality)


def input_fit(frequency, admittance, band=FIT_BAND):
    """Conductance and capacitances of the amplifier's input, gate and clamp together.

    The form is gin + s (cin + cmiller / (1 + s / (2 pi fmiller))). It is linear in the rest, so
    fmiller is searched on a grid.
    """
    s = 2j * math.pi * frequency
    inside = band_points(frequency, band, 8)
    weight = 1 / abs(admittance[inside])
    best = None
    for fmiller in np.geomspace(1e7, 3e9, 400):
        columns = np.stack([np.ones_like(s), s, s / (1 + s / (2 * math.pi * fmiller))], axis=1)
        solution, misfit = complex_lstsq(columns[inside] * weight[:, None], admittance[inside] * weight)
        if best is None or misfit < best[0]:
            best = (misfit, solution, fmiller)
    _, (gin, cin, cmiller), fmiller = best
    return dict(gin=gin, cin=cin, cmiller=cmiller, fmiller=fmiller)


def middle_voltage(s, vo, vx, p, switch):
    """The midpoint of RF1's segments: the switch's conductance and cb across RF1b, CF across RF1a."""
    upper = 1 / p["rf1b"] + switch + s * p["cb"]
    lower = 1 / p["rf1a"] + s * p["cf"]
    return (upper * vo + lower * vx) / (upper + lower + s * p["cmid"])


def network_current(s, vo, vx, p, switch):
    """Current that RF1's segments and CF carry from vo into x. CF spans RF1a alone, as drawn."""
    return (middle_voltage(s, vo, vx, p, switch) - vx) * (1 / p["rf1a"] + s * p["cf"])


def node_fit(frequency, vx, vo, input_current, devices, name, cf=None, cb=0.0, band=FIT_BAND):
    """CF, the midpoint's capacitances and the summing node's own, APD included, from one range's open-loop run.

    What the network brings from vo is what enters the amplifier's input plus what charges x:
    network_current = input_current + s cx vx, which is linear in cx alone. In the low range the
    closed switch ties the midpoint to vo, so cb (the open switch and its wiring across RF1b) shows
    little and is given, and cf and cmid are searched on a grid and then on a finer one around the
    best point. The high range is given cf, since it is one capacitor, and searches cmid and cb the
    same way. The closed switch's channel adds to cmid, so each range has its own.
    """
    s = 2j * math.pi * frequency
    inside = band_points(frequency, band, 4)
    switch = switch_conductance(devices, name)
    s_in, vo_in, vx_in = s[inside], vo[inside], vx[inside]
    column = (-s * vx)[inside]
    weight = 1 / (abs(s) * 1e-12 * (abs(vx) + abs(vo - vx)))[inside]
    a = np.concatenate([(column * weight).real, (column * weight).imag])
    free = "cf" if cf is None else "cb"

    def search(free_values, cmid_values):
        best = None
        for cmid in cmid_values:
            trial = dict(devices, cf=cf, cb=cb, cmid=cmid)
            trial[free] = free_values[:, None]
            network = network_current(s_in[None, :], vo_in[None, :], vx_in[None, :], trial, switch)
            target = (input_current[inside][None, :] - network) * weight[None, :]
            b = np.concatenate([target.real, target.imag], axis=1)
            cx = b @ a / (a @ a)
            misfit = np.sum((b - cx[:, None] * a[None, :]) ** 2, axis=1)
            k = int(np.argmin(misfit))
            if best is None or misfit[k] < best[0]:
                best = (float(misfit[k]), float(free_values[k]), float(cx[k]), float(cmid))
        return best

    def around(value, floor):
        values = np.geomspace(max(value, floor) / 1.1, max(value, floor) * 1.1, 81)
        return np.concatenate([[0.0], values]) if value == 0.0 else values

    _, found, cx, cmid = search(np.concatenate([[0.0], np.geomspace(1e-16, 3e-13, 300)]),
                                np.concatenate([[0.0], np.geomspace(1e-15, 3e-12, 300)]))
    _, found, cx, cmid = search(around(found, 1e-16), around(cmid, 1e-15))
    result = dict(cf=cf, cb=cb, cx=cx, cmid=cmid)
    result[free] = found
    return result


def complex_lstsq(matrix, target):
    """Real unknowns that best fit a complex system, and the squared misfit."""
    real_matrix = np.vstack([matrix.real, matrix.imag])
    real_target = np.concatenate([target.real, target.imag])
    solution = np.linalg.lstsq(real_matrix, real_target, rcond=None)[0]
    return solution, float(np.sum((real_matrix @ solution - real_target) ** 2))


def switch_conductance(p, name):
    return 1 / p["ron"] if name == "low" else 1 / p["roff"]


def feedback_resistance(p, name):
    return p["rf1a"] + 1 / (1 / p["rf1b"] + switch_conductance(p, name))


def switch_figures(devices):
    """The range switch from its device run: its resistances, and the share of the low range's RF1
    (and so of its transimpedance) that the closed switch across RF1b makes up."""
    closed = 1 / (1 / devices["rf1b"] + 1 / devices["ron"])
    return dict(switch_on_ohm=devices["ron"], switch_off_mohm=devices["roff"] / 1e6,
                switch_share_pct=100 * closed / feedback_resistance(devices, "low"))


def closed_loop(frequency, card):
    """Transimpedance at vout, as the model's equations give it with the APD and load outside."""
    s = 2j * math.pi * frequency
    amplifier = amplifier_response(frequency, card["a0"], card["fp1"], card["fdz"], card["fdp"], card["fp2"],
                                   card["qp2"])
    node = card["gin"] + s * (card["cin"] + APD + card["cmiller"] / (1 + s / (2 * math.pi * card["fmiller"])))
    # unit vx, so vo is -amplifier and the network's current per volt at x follows
    network = network_current(s, -amplifier, 1.0, card, switch_conductance(card, RANGES[card["high"]]))
    vx = 1 / (node - network)
    return section_response(frequency, card["gbuf"], card["fbuf"], card["qbuf"]) * amplifier * vx


def knee(excursion, corner, width):
    """Clamp conduction against the input excursion: zero below the corner, square over the width, then linear."""
    excursion = np.asarray(excursion, dtype=float)
    square = (excursion - corner) ** 2 / (2 * width)
    return np.where(excursion < corner, 0.0, np.where(excursion < corner + width, square, excursion - corner - width / 2))


def clamp_current(excursion, vo, source_current, vx0, vo0, rf1, gin):
    """What the clamp sinks with x held, the rest of the holding source's current once RF1, gin and the rest
    term of the model are taken out. ngspice gives the source's current as negative when it delivers."""
    feedback = (vx0 + excursion - vo) / rf1
    return -source_current - feedback - gin * excursion - (vo0 - vx0) / rf1


def clamp_drive(excursion, active):
    """The clamp's drive with x held: the excursion, and the fall of its source as the active path gives it at rest."""
    limited = active["eactive"] * np.tanh(np.asarray(excursion, dtype=float) / active["eactive"])
    return excursion + active["dclamp"] * np.tanh(limited / active["esource"])


def clamp_fit(excursion, current, active):
    """Corner, width and slope of the clamp's knee against its static drive that best fit its static current, from
    rest to the sweep's end.

    The knee is linear in its slope, so the corner and the width are searched on a grid.
    """
    inside = (excursion >= 0) & (excursion <= STATIC_SPAN[1] + 1e-9)
    if inside.sum() < 8:
        raise BenchError("too few points of the static sweep above rest")
    drive, current = clamp_drive(excursion[inside], active), current[inside]
    corners = np.arange(0, 0.15 + active["dclamp"] + 1e-9, 0.0025)
    widths = np.geomspace(1e-3, 0.3, 121)
    shapes = knee(drive[None, None, :], corners[:, None, None], widths[None, :, None])
    norms = np.sum(shapes * shapes, axis=2)
    slopes = np.sum(shapes * current, axis=2) / np.where(norms > 0, norms, np.inf)
    misfit = np.sum((slopes[:, :, None] * shapes - current) ** 2, axis=2)
    k, j = np.unravel_index(int(np.argmin(misfit)), misfit.shape)
    if not slopes[k, j] > 0:
        raise BenchError("the clamp conducts nothing in the static sweep")
    return dict(gclamp=float(slopes[k, j]), eclamp=float(corners[k]), wclamp=float(widths[j]))


def lowpass(time, signal, delays):
    """signal through first-order lags of each time constant, exact for a signal linear between its samples.

    signal is one trace or a stack of traces along its last axis, and the result gains a first axis of delays.
    """
    delays = np.asarray(delays, dtype=float).reshape((-1,) + (1,) * (np.ndim(signal) - 1))
    result = np.empty((delays.shape[0],) + np.shape(signal))
    result[:, ..., 0] = signal[..., 0]
    for k in range(1, len(time)):
        step = time[k] - time[k - 1]
        if step <= 0:
            raise BenchError("the transient's time does not rise")
        decay = np.exp(-step / delays)
        ramp = delays / step * (1 - decay)
        result[:, ..., k] = decay * result[:, ..., k - 1] + signal[..., k] * (1 - ramp) + signal[..., k - 1] * (ramp - decay)
    return result


def active_fit(time, excursion, gate, static_excursion, static_gate, static_source, static_current):
    """The active path: a drive limited at eactive behind a lag of tactive, and the clamp's source falling by up to
    dclamp with that drive, limited at esource.

    The lag and the drive's limit are fitted to the inverter's gate, over the 1.5 mA pulse's run and
    the static sweep from rest to its end, each carrying half the weight. The gate's scale is linear,
    so the rest is searched on a grid. The source is fitted to the static sweep, where the clamp's
    current through the driver raises it by a resistance that is fitted beside dclamp and then
    dropped, because the clamp's knee takes it in.
    """
    held = (static_excursion >= 0) & (static_excursion <= STATIC_SPAN[1] + 1e-9)
    during = (time >= LIMIT_START) & (time <= LIMIT_STOP)
    if held.sum() < 8 or during.sum() < 20:
        raise BenchError("too few points to fit the active path")
    rest = int(np.argmin(abs(static_excursion)))

    # gate
    target = np.concatenate([gate[during] - gate[0], static_gate[held] - static_gate[rest]])
    steps = np.gradient(time)[during]
    weight = np.concatenate([steps / steps.sum(), np.full(held.sum(), 1 / held.sum())])
    limits = np.geomspace(0.01, 0.3, 30)
    delays = np.geomspace(0.3e-9, 10e-9, 45)
    lags = lowpass(time, limits[:, None] * np.tanh(excursion[None, :] / limits[:, None]), delays)[:, :, during]
    held_drive = limits[:, None] * np.tanh(static_excursion[held][None, :] / limits[:, None])
    shapes = np.concatenate([lags, np.broadcast_to(held_drive, (len(delays),) + held_drive.shape)], axis=2)
    scales = np.sum(shapes * target * weight, axis=2) / np.sum(shapes * shapes * weight, axis=2)
    misfit = np.sum((scales[:, :, None] * shapes - target) ** 2 * weight, axis=2)
    k, j = np.unravel_index(int(np.argmin(misfit)), misfit.shape)
    if not scales[k, j] > 0:
        raise BenchError("the active inverter's gate does not rise with x")

    # source
    fall = static_source[rest] - static_source[held]
    drive = limits[j] * np.tanh(static_excursion[held] / limits[j])
    best = None
    for limit in np.geomspace(0.003, 0.3, 60):
        columns = np.stack([np.tanh(drive / limit), -static_current[held]], axis=1)
        solution = np.linalg.lstsq(columns, fall, rcond=None)[0]
        error = columns @ solution - fall
        if best is None or error @ error < best[0]:
            best = (float(error @ error), float(limit), float(solution[0]))
    if not best[2] > 0:
        raise BenchError("the clamp's source does not fall as x rises")
    return dict(tactive=float(delays[k]), eactive=float(limits[j]), esource=best[1], dclamp=best[2])


def limit_fit(excursion, vo, share=LIMIT_SHARE):
    """The input excursion at which the amplifier's own swing limits: where its static vo, with x held, has made
    90 % of its way from rest to its level at the sweep's end.

    A least-squares fit of a second tanh to the static transfer was tried and rejected, because it
    is ill-conditioned. It ran to the sweep's end at ff_cold_rhigh, where the output's limit alone fits as well.
    """
    inside = (excursion >= 0) & (excursion <= STATIC_SPAN[1] + 1e-9)
    if inside.sum() < 8:
        raise BenchError("too few points of the static sweep above rest")
    excursion, vo = excursion[inside], vo[inside]
    made = (vo[0] - vo) / (vo[0] - vo[-1])
    if not vo[0] - vo[-1] > 0:
        raise BenchError("vo does not fall in the static sweep")
    beyond = np.nonzero(made >= share)[0]
    k = int(beyond[0])
    if k == 0:
        return float(excursion[0])
    part = (share - made[k - 1]) / (made[k] - made[k - 1])
    return float(excursion[k - 1] + part * (excursion[k] - excursion[k - 1]))


def output_limit(swing, a0, elim):
    """vsat that gives the limited swing behind the amplifier's own limit of a0 elim.

    The caller scales a0 by tanh(excursion / elim) at the pulse's own excursion, where the drive
    is not yet fully limited.
    """
    if not 0 < swing < a0 * elim:
        raise BenchError(f"a limited swing of {swing:.3f} V lies outside the amplifier's own {a0 * elim:.3f} V")
    low, high = swing, swing
    while high * math.tanh(a0 * elim / high) < swing:
        high *= 2
    for _ in range(100):
        middle = (low + high) / 2
        if middle * math.tanh(a0 * elim / middle) < swing:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def db(value):
    return 20 * np.log10(np.abs(value))


def error_db(model, transistors):
    return abs(model - transistors)


def signed_error(model, transistors):
    """The model's figure less the transistors'."""
    return model - transistors


def error_pct(model, transistors):
    """Signed error of the model in percent of the transistors' figure."""
    if transistors <= 0:
        raise BenchError(f"the transistors' figure is {transistors:g}")
    return 100 * (model - transistors) / transistors


def at_frequency(frequency, level_db, where):
    if not frequency[0] <= where <= frequency[-1]:
        raise BenchError(f"{where:g} Hz lies outside the sweep")
    return float(np.interp(math.log10(where), np.log10(frequency), level_db))


def bandwidth(frequency, level_db):
    """First frequency where the level falls 3 dB below its value at 1 MHz."""
    reference = at_frequency(frequency, level_db, 1e6)
    start = int(np.searchsorted(frequency, 1e6))
    below = np.nonzero(level_db[start:] < reference - 3)[0]
    if len(below) == 0:
        raise BenchError("the response never falls 3 dB")
    k = start + below[0]
    share = (level_db[k - 1] - (reference - 3)) / (level_db[k - 1] - level_db[k])
    return float(frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share)


def crossing_time(time, voltage, level, after=0.0, rising=True):
    """First crossing of level after a time, upward unless told, interpolated."""
    start = int(np.searchsorted(time, after))
    below = voltage[start:] < level
    found = below[:-1] & ~below[1:] if rising else ~below[:-1] & below[1:]
    edges = np.nonzero(found)[0]
    if len(edges) == 0:
        raise BenchError(f"no {'upward' if rising else 'downward'} crossing of {level:g} V after {after:g} s")
    k = start + edges[0]
    share = (level - voltage[k]) / (voltage[k + 1] - voltage[k])
    return float(time[k] + share * (time[k + 1] - time[k]))


def pulse_width(time, voltage, base, start):
    """Width at half the limited swing, the level taken 2 to 5 ns after the pulse starts."""
    half = (base + limited_level(time, voltage, start)) / 2
    leading = crossing_time(time, voltage, half, start)
    return crossing_time(time, voltage, half, leading, rising=False) - leading


def limited_level(time, voltage, start):
    return window_mean(time, voltage, start + 2e-9, start + 5e-9)


def walk(crossings):
    if len(crossings) < 2:
        raise BenchError("walk needs two crossings or more")
    return max(crossings) - min(crossings)


def window_mean(time, voltage, start, stop):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise BenchError(f"no points between {start:g} and {stop:g} s")
    return float(np.mean(voltage[inside]))


# transistor runs

def transistor_deck(header, netlist, vdd, name, analog=ANALOG):
    """Closed loop, x held and swept, the loop opened at the first-stage gate twice, codes 0 and 31, and a 1.5 mA
    pulse.

    The zero-volt source between x and the gate carries no ac in the closed loop, so one circuit
    serves every run, and the open loop rests at the closed loop's operating point. In the first
    open run x is left to the network, for the summing node's fit. In the second a 1 F capacitor
    holds x to the gate's drive, so vo carries the network's closed-loop load and -vo/vin is the
    amplifier's gain as the loop sees it. The static sweep holds x from 0.1 V below its rest to 0.3 V above it
    through 1 mOhm, which is 1 TOhm in every other run.
    """
    gain = RANGES.index(name)
    pulse = (f"pwl(0 0 {LIMIT_START} 0 {LIMIT_START + 1e-9} {LIMIT_PEAK} {LIMIT_START + 5e-9} {LIMIT_PEAK} "
             f"{LIMIT_START + 6e-9} 0)")
    return f"""model bench, transistors in the {name} range
.include {header}
.include {netlist}
.include {analog}

* supply and enable
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
venable enable_source 0 {vdd}
renable enable_source en 50

* range select
vgain gain_source 0 {vdd * gain}
rgain gain_source high 50

* code lines, code 16 until altered
vpos pos_source 0 0
vneg neg_source 0 0
rpos3 pos_source pos3 50
rpos2 pos_source pos2 50
rpos1 pos_source pos1 50
rpos0 pos_source pos0 50
rneg3 neg_source neg3 50
rneg2 neg_source neg2 50
rneg1 neg_source neg1 50
rneg0 neg_source neg0 50
rnegfix neg_source negfix 50
vclock clock_low 0 0
rclock clock_low cmp_clk 50

* photodiode and load
iapd 0 x dc 0 ac 1 {pulse}
capd x 0 470f
cload vout 0 200f

* loop break at the first-stage gate, which takes the clamp with it
vbreak vin x dc 0 ac 0
cforce x force 1e-18
vforce force 0 dc 0 ac 0

* x held for the static sweep only
rhold x hold 1e12
vhold hold 0 dc 0
xanalog x vin vin summing summing vout vo vrep pos3 pos2 pos1 pos0 neg3 neg2 neg1 neg0 negfix high
+ cmp_clk cmp en vdd 0 tia_analog

.save v(x) v(vin) v(vo) v(vout) i(vbreak) i(vhold) v(xanalog.vdda) v({GATE}) v({SOURCE})

.control
set num_threads=1
op
echo op_x = $&v(x)
echo op_vo = $&v(vo)
echo op_vout = $&v(vout)
echo op_vdda = $&v(xanalog.vdda)
let static_low = v(x) {STATIC_SPAN[0]:+}
let static_high = v(x) {STATIC_SPAN[1]:+}
alter rhold = 1m
dc vhold $&static_low $&static_high {STATIC_STEP}
wrdata static_{name}.txt v(x) v(vo) i(vhold) v({GATE}) v({SOURCE})
alter rhold = 1e12

ac dec 20 100k 20g
wrdata closed_{name}.txt v(x) v(vo) v(vout)

alter @iapd[acmag]=0
alter @vbreak[acmag]=1
ac dec 20 100k 20g
wrdata open_{name}.txt v(x) v(vin) v(vo) v(vout) i(vbreak)

alter @vbreak[acmag]=0
alter cforce=1
alter @vforce[acmag]=1
ac dec 20 100k 20g
wrdata gain_{name}.txt v(vin) v(vo) v(vout)
alter cforce=1e-18

alter vpos dc={vdd}
op
echo code31_vo = $&v(vo)
alter vpos dc=0
alter vneg dc={vdd}
op
echo code0_vo = $&v(vo)
alter vneg dc=0

tran 10p {LIMIT_STOP} 0 25p
wrdata limit_{name}.txt v(x) v(vo) v(vout) v({GATE})
.endc
.end
"""


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def net(name):
    """A net by its own name, whichever piece of it an extraction names."""
    return name.lower().split("__")[0]


def core_devices(netlist_text):
    """Each subcircuit instance of tia_core as its nodes, model and parameters."""
    devices, inside = [], False
    for line in logical_lines(netlist_text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "tia_core"
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            values = " ".join(word for word in words[1:] if "=" in word)
            if len(nodes) >= 3:
                devices.append((nodes[:-1], nodes[-1], values))
    return devices


def feedback_network(netlist_text):
    """RF1's two segments and the range switch across the upper one, as found in tia_core.

    RF1a runs from fb to a midpoint and RF1b from there to vo. The switch is every transistor
    whose drain and source are vo and that midpoint, and it must hold both polarities.
    """
    devices = core_devices(netlist_text)
    resistors = [(net(nodes[0]), net(nodes[1]), model, values) for nodes, model, values in devices
                 if "res" in model.lower() and net(nodes[0]) != net(nodes[1])]
    direct = [r for r in resistors if {r[0], r[1]} == {"vo", "fb"}]
    if direct:
        raise BenchError(f"tia_core holds {len(direct)} resistors straight from vo to fb, not RF1 in two segments")
    upper = [r for r in resistors if "vo" in r[:2]]
    lower = [r for r in resistors if "fb" in r[:2]]
    middles = {end for r in upper for end in r[:2] if end != "vo"} & {end for r in lower for end in r[:2] if end != "fb"}
    if len(middles) != 1:
        raise BenchError(f"tia_core joins vo and fb through {len(middles)} midpoints of resistors, not one")
    middle = middles.pop()
    rf1b = [r for r in upper if middle in r[:2]]
    rf1a = [r for r in lower if middle in r[:2]]
    if len(rf1a) != 1 or len(rf1b) != 1:
        raise BenchError(f"tia_core holds {len(rf1a)} resistors from fb and {len(rf1b)} from vo to {middle}, not one each")

    switch = []
    for nodes, model, values in devices:
        if "fet" not in model.lower() or len(nodes) != 4 or {net(nodes[0]), net(nodes[2])} != {"vo", middle}:
            continue
        kind = "nfet" if "nfet" in model.lower() else "pfet" if "pfet" in model.lower() else None
        if kind is None:
            raise BenchError(f"can't tell the polarity of {model}")
        switch.append((kind, net(nodes[0]) == "vo", model, values))
    if {device[0] for device in switch} != {"nfet", "pfet"}:
        raise BenchError(f"tia_core holds no transmission gate from vo to {middle}")
    return dict(rf1a=rf1a[0][2:], rf1b=rf1b[0][2:], switch=switch, middle=middle)


def device_deck(header, netlist, network, vo, vx, supply):
    """RF1's segments and the switch alone, each across 20 mV about the closed loop's levels.

    The switch's gates sit at the levels that its drive gives from vdda, closed and then open.
    """
    half = DEVICE_STEP / 2
    lines = []
    for segment, top, bottom in (("rf1a", vo + half, vx - half), ("rf1b", vo + half, vo - half)):
        model, values = network[segment]
        lines += [f"v{segment}_top {segment}_top 0 {top:.6f}",
                  f"v{segment}_bottom {segment}_bottom 0 {bottom:.6f}",
                  f"x{segment} {segment}_top {segment}_bottom 0 {model} {values}"]
    lines += [f"vswitch_top switch_top 0 {vo + half:.6f}",
              f"vswitch_bottom switch_bottom 0 {vo - half:.6f}",
              f"vgate_n gate_n 0 {supply:.6f}",
              "vgate_p gate_p 0 0",
              f"vwell well 0 {supply:.6f}"]
    for k, (kind, drain_at_vo, model, values) in enumerate(network["switch"]):
        drain, source = ("switch_top", "switch_bottom") if drain_at_vo else ("switch_bottom", "switch_top")
        gate, bulk = ("gate_n", "0") if kind == "nfet" else ("gate_p", "well")
        lines.append(f"xswitch{k} {drain} {gate} {source} {bulk} {model} {values}")
    devices = "\n".join(lines)
    return f"""model bench, RF1's segments and the range switch alone
.include {header}
.include {netlist}

{devices}

.control
set num_threads=1
op
echo rf1a_current = $&i(vrf1a_top)
echo rf1b_current = $&i(vrf1b_top)
echo switch_on_current = $&i(vswitch_top)
alter vgate_n dc=0
alter vgate_p dc={supply:.6f}
op
echo switch_off_top = $&i(vswitch_top)
echo switch_off_bottom = $&i(vswitch_bottom)
.endc
.end
"""


def resistance(top, bottom, current):
    """Resistance from a source's own current, which ngspice gives as negative when it delivers."""
    if current >= 0:
        raise BenchError(f"the device draws {current:g} A from the upper source")
    return (top - bottom) / -current


def open_resistance(step, top_current, bottom_current):
    """The open switch's resistance from the current through it, at least OPEN_RESISTANCE.

    Junction leakage into the bulk is as large as the channel's current, so the mean of what the
    upper source delivers and the lower one takes is used. Below 1 nS its sign is noise, and the
    open switch carries nothing beside RF1b, so the floor stands in.
    """
    through = (bottom_current - top_current) / 2
    if through <= step / OPEN_RESISTANCE:
        return OPEN_RESISTANCE
    return step / through


def transistor_runs(folder, header, netlist, vdd, analog=ANALOG):
    """Each range's operating points and sweeps, and the feedback devices' resistances."""
    decks = {f"transistors_{name}.sp": transistor_deck(header, netlist, vdd, name, analog) for name in RANGES}
    logs = run_decks(folder, decks)
    runs = {}
    for name in RANGES:
        op = echoed(logs[f"transistors_{name}.sp"], ["op_x", "op_vo", "op_vout", "op_vdda", "code31_vo", "code0_vo"])
        runs[name] = dict(
            op=op,
            closed=read_wrdata(folder / f"closed_{name}.txt", 3, complex_values=True),
            open=read_wrdata(folder / f"open_{name}.txt", 5, complex_values=True),
            gain=read_wrdata(folder / f"gain_{name}.txt", 3, complex_values=True),
            limit=read_wrdata(folder / f"limit_{name}.txt", 4),
            static=read_wrdata(folder / f"static_{name}.txt", 5))

    try:
        network = feedback_network(pathlib.Path(netlist).read_text())
    except OSError as error:
        raise BenchError(f"can't read {netlist}: {error}")
    op = runs["low"]["op"]
    vo, vx = op["op_vo"], op["op_x"]
    log = run_decks(folder, {"devices.sp": device_deck(header, netlist, network, vo, vx, op["op_vdda"])})["devices.sp"]
    currents = echoed(log, ["rf1a_current", "rf1b_current", "switch_on_current", "switch_off_top", "switch_off_bottom"])
    half = DEVICE_STEP / 2
    devices = dict(
        rf1a=resistance(vo + half, vx - half, currents["rf1a_current"]),
        rf1b=resistance(vo + half, vo - half, currents["rf1b_current"]),
        ron=resistance(vo + half, vo - half, currents["switch_on_current"]),
        roff=open_resistance(DEVICE_STEP, currents["switch_off_top"], currents["switch_off_bottom"]))
    return runs, devices


# fits of the card

def small_signal_card(run, devices, name, cf=None, cb=0.0):
    """The amplifier, the summing node, the feedback network and the buffer from one range's open-loop runs.

    The low range is given cb and the high range cf (see node_fit and fit_cards)."""
    frequency, (vx, vin, vo, vout, source_current) = run["open"]
    input_current = -source_current
    amplifier_input = input_fit(frequency, input_current / vin)
    node = node_fit(frequency, vx, vo, input_current, devices, name, cf=cf, cb=cb)
    gain_frequency, (gate, loaded_vo, _) = run["gain"]
    return dict(
        high=RANGES.index(name), **amplifier_fit(gain_frequency, -loaded_vo / gate),
        rf1a=devices["rf1a"], rf1b=devices["rf1b"], ron=devices["ron"], roff=devices["roff"],
        cmid=node["cmid"], cf=node["cf"], cb=node["cb"],
        gin=amplifier_input["gin"], cin=amplifier_input["cin"] + node["cx"] - APD,
        cmiller=amplifier_input["cmiller"], fmiller=amplifier_input["fmiller"],
        **buffer_fit(frequency, -vout / vo))


def range_card(run, devices, name, cf=None, cb=0.0):
    """Every parameter of one range's card from that range's runs and the feedback devices."""
    op = run["op"]
    card = small_signal_card(run, devices, name, cf=cf, cb=cb)

    time, (x_limited, _, out, gate) = run["limit"]
    swing = limited_level(time, out, LIMIT_START) - op["op_vout"]
    excursion_limited = limited_level(time, x_limited, LIMIT_START) - op["op_x"]
    if swing <= 0:
        raise BenchError(f"the output swing at {LIMIT_PEAK:g} A in the {name} range is {swing:.3f} V")
    sweep, (x, vo, source_current, static_gate, static_source) = run["static"]
    excursion = x - op["op_x"]
    elim = limit_fit(excursion, vo)
    vsat = output_limit(swing / card["gbuf"], card["a0"] * math.tanh(excursion_limited / elim), elim)
    current = clamp_current(excursion, vo, source_current, op["op_x"], op["op_vo"], feedback_resistance(devices, name),
                            card["gin"])
    active = active_fit(time, x_limited - op["op_x"], gate, excursion, static_gate, static_source, current)
    clamp = clamp_fit(excursion, current, active)

    card.update(
        elim=elim, vsat=vsat, **clamp, **active,
        dac_step_mv=1000 * (op["code0_vo"] - op["code31_vo"]) / 31,
        vx0=op["op_x"], vo0=op["op_vo"], vout0=op["op_vout"],
        rout=OUTPUT_RESISTANCE, vlogic=LOGIC_WIDTH)
    return card


def fit_cards(runs, devices, card=range_card):
    """Both ranges' cards. CF comes from the low range and cb from the high range, twice over, since
    each range's fit is given the other's; both cards carry both."""
    low = card(runs["low"], devices, "low")
    high = card(runs["high"], devices, "high", cf=low["cf"])
    low = card(runs["low"], devices, "low", cb=high["cb"])
    high = card(runs["high"], devices, "high", cf=low["cf"])
    low["cb"] = high["cb"]
    return {"low": low, "high": high}


# model runs

CARD_NAME = {"low": "frontend", "high": "frontend_high"}


def module_parameters(module=MODULE):
    try:
        names = PARAMETER.findall(pathlib.Path(module).read_text())
    except OSError as error:
        raise BenchError(f"can't read {module}: {error}")
    if not names:
        raise BenchError(f"{module} declares no parameters")
    return names


def check_card(card, declared):
    """A card must set every parameter that the module declares, and nothing else.

    A parameter left out would silently take its default from the module.
    """
    missing = [name for name in declared if name not in card]
    unknown = [name for name in card if name not in declared]
    if missing or unknown:
        raise BenchError(f"the card leaves out {missing} and sets undeclared {unknown}")
    for name, value in card.items():
        if not math.isfinite(value):
            raise BenchError(f"the card's {name} is {value}")


def model_card(cards, declared):
    lines = []
    for name, card in cards.items():
        check_card(card, declared)
        values = " ".join(f"{key}={card[key]:.8g}" for key in declared)
        lines.append(f".model {CARD_NAME[name]} tia_frontend {values}")
    return "\n".join(lines) + "\n"


def model_deck(vdd):
    """Both ranges at code 16 for ac and walk, at codes 0 and 31, and the low range powered down."""
    instances = []
    for name in RANGES:
        suffix, card = SUFFIX[name], CARD_NAME[name]
        instances += [
            f"* {name} range",
            f"iac{suffix} 0 xac{suffix} dc 0 ac 1",
            f"cac{suffix} xac{suffix} 0 470f",
            f"cloadac{suffix} voutac{suffix} 0 200f",
            f"nac{suffix} xac{suffix} voac{suffix} voutac{suffix} en high low low low low vdd 0 {card}",
            f"ccode0{suffix} xcode0{suffix} 0 470f",
            f"ncode0{suffix} xcode0{suffix} vocode0{suffix} voutcode0{suffix} en low low low low low vdd 0 {card}",
            f"ccode31{suffix} xcode31{suffix} 0 470f",
            f"ncode31{suffix} xcode31{suffix} vocode31{suffix} voutcode31{suffix} en high high high high high vdd 0 {card}"]
        for k, peak in enumerate(PEAKS_UA):
            top, end = PULSE_START + 1e-9, PULSE_START + 5e-9
            walker = f"walk{suffix}{k}"
            instances += [
                f"i{walker} 0 x{walker} pwl(0 0 {PULSE_START} 0 {top} {peak}u {end} {peak}u {end + 1e-9} 0)",
                f"c{walker} x{walker} 0 470f",
                f"cload{walker} vout{walker} 0 200f",
                f"n{walker} x{walker} vo{walker} vout{walker} en high low low low low vdd 0 {card}"]
    circuit = "\n".join(instances)
    echoes = "\n".join(f"echo model_{level}{SUFFIX[name]} = $&v({node}{SUFFIX[name]})"
                       for name in RANGES
                       for level, node in (("op_vout", "voutac"), ("code0_vo", "vocode0"), ("code31_vo", "vocode31")))
    ac_vectors = " ".join(f"v(voutac{SUFFIX[name]})" for name in RANGES)
    walk_vectors = " ".join(f"v(voutwalk{SUFFIX[name]}{k})" for name in RANGES for k in range(len(PEAKS_UA)))
    return f"""model bench, Verilog-A model in both ranges
.include model_card.spice

vsupply vdd 0 {vdd}
venable en 0 {vdd}
vdisable off 0 0
vhigh high 0 {vdd}
vlow low 0 0

{circuit}

* power-down
coff xoff 0 470f
noff xoff vooff voutoff off high low low low low vdd 0 {CARD_NAME["low"]}

.control
set num_threads=1
pre_osdi {OSDI}
op
{echoes}
echo model_off_vout = $&v(voutoff)
ac dec 20 100k 20g
wrdata model_ac.txt {ac_vectors}
tran 2p {PULSE_START + 10e-9} 0 5p
wrdata model_walk.txt {walk_vectors}
.endc
.end
"""


def write_csv(path, header, rows):
    lines = [",".join(header)] + [",".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# agreement

def range_figures(name, run, card, model_op, frequency, model_out, time, outputs):
    """Figures of one range, the model's against the transistors' where they are compared."""
    suffix, op = SUFFIX[name], run["op"]
    closed_frequency, (_, _, transistor_out) = run["closed"]
    if len(closed_frequency) != len(frequency) or not np.allclose(closed_frequency, frequency, rtol=1e-6):
        raise BenchError("the model's and the transistors' ac sweeps differ")
    transistor_db, model_db = db(transistor_out), db(model_out)
    transistor_zt = at_frequency(frequency, transistor_db, 1e6)
    model_zt = at_frequency(frequency, model_db, 1e6)
    transistor_bw = bandwidth(frequency, transistor_db)
    model_bw = bandwidth(frequency, model_db)

    rest = model_op[f"model_op_vout{suffix}"]
    crossings = [crossing_time(time, voltage, rest + THRESHOLD, PULSE_START) - PULSE_START for voltage in outputs]
    limit_time, (_, _, limit_out, _) = run["limit"]
    model_width = 1e9 * pulse_width(time, outputs[-1], rest, PULSE_START)
    transistor_width = 1e9 * pulse_width(limit_time, limit_out, op["op_vout"], LIMIT_START)

    figures = {
        f"zt_error{suffix}_db": error_db(model_zt, transistor_zt),
        f"model_zt{suffix}_dbohm": model_zt,
        f"transistor_zt{suffix}_dbohm": transistor_zt,
        f"zt_error_f3{suffix}_db": error_db(at_frequency(frequency, model_db, transistor_bw),
                                            at_frequency(frequency, transistor_db, transistor_bw)),
        f"bw_error{suffix}_pct": error_pct(model_bw, transistor_bw),
        f"model_bw{suffix}_mhz": model_bw / 1e6,
        f"transistor_bw{suffix}_mhz": transistor_bw / 1e6,
        f"walk{suffix}_ns": 1e9 * walk(crossings),
        f"model_width{suffix}_ns": model_width,
        f"transistor_width{suffix}_ns": transistor_width,
        f"width_error{suffix}_ns": signed_error(model_width, transistor_width),
        # the step and the swing are fitted to the transistors, so they agree by construction
        f"transistor_step{suffix}_mv": card["dac_step_mv"],
        f"fitted_step{suffix}_mv": 1000 * (model_op[f"model_code0_vo{suffix}"]
                                           - model_op[f"model_code31_vo{suffix}"]) / 31,
        f"transistor_swing{suffix}_mv": 1000 * (limited_level(limit_time, limit_out, LIMIT_START) - op["op_vout"]),
        f"fitted_swing{suffix}_mv": 1000 * (limited_level(time, outputs[-1], PULSE_START) - rest),
    }
    curves = dict(transistor_db=transistor_db, model_db=model_db, crossings=crossings)
    return figures, curves


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff's environment is incomplete: {error}")
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing, run make model")
    # ngspice reads .spiceinit from its working folder, and signoff's lies elsewhere
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    # transistors
    runs, devices = transistor_runs(folder, header, netlist, vdd)
    cards = fit_cards(runs, devices)
    (folder / "model_card.spice").write_text(model_card(cards, module_parameters()))

    # model
    log = run_decks(folder, {"model.sp": model_deck(vdd)})["model.sp"]
    levels = [f"model_{level}{SUFFIX[name]}" for name in RANGES for level in ("op_vout", "code0_vo", "code31_vo")]
    model_op = echoed(log, levels + ["model_off_vout"])
    frequency, model_out = read_wrdata(folder / "model_ac.txt", len(RANGES), complex_values=True)
    time, outputs = read_wrdata(folder / "model_walk.txt", len(RANGES) * len(PEAKS_UA))

    # agreement
    figures, curves = {}, {}
    for k, name in enumerate(RANGES):
        walkers = outputs[k * len(PEAKS_UA):(k + 1) * len(PEAKS_UA)]
        figures_of_range, curves[name] = range_figures(name, runs[name], cards[name], model_op, frequency,
                                                       model_out[k], time, walkers)
        figures.update(figures_of_range)
    figures["walk_threshold_mv"] = 1000 * THRESHOLD
    figures.update(switch_figures(devices))
    figures["model_off_vout_mv"] = 1000 * model_op["model_off_vout"]

    write_csv(folder / "zt.csv",
              ["frequency_hz"] + [f"{side}{SUFFIX[name]}_dbohm" for name in RANGES for side in ("transistors", "model")],
              zip(frequency, *[curves[name][key] for name in RANGES for key in ("transistor_db", "model_db")]))
    for name in RANGES:
        write_csv(folder / f"walk{SUFFIX[name]}.csv", ["peak_ua", "crossing_ns"],
                  [(peak, 1e9 * crossing) for peak, crossing in zip(PEAKS_UA, curves[name]["crossings"])])

    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
