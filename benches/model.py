import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "tia_frontend.osdi"
ANALOG = ROOT / "spice" / "tia_analog.spice"

APD = 470e-15
LIMIT_PEAK = 1.5e-3
PEAKS_UA = (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 1500)
THRESHOLD = 1e-3
PULSE_START = 1e-9
LIMIT_START = 4e-9
FIT_BAND = (1e6, 3e9)
AMPLIFIER_POLES = 3
RF1_STEP = 0.02

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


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


def pole_fit(frequency, response, count, band=FIT_BAND):
    """Gain at 1 MHz and real poles that fit a response over the band, in log magnitude and phase."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 2 * count:
        raise BenchError("too few points in the fit band")
    gain = float(np.interp(6, np.log10(frequency), abs(response)))

    def residual(log_poles):
        error = np.log(pole_response(frequency[inside], gain, np.exp(log_poles)) / response[inside])
        return np.concatenate([error.real, error.imag])

    start = np.log(np.geomspace(1e9, 1e10, count))
    poles = np.sort(np.exp(levenberg_marquardt(residual, start)))
    return gain, poles


def input_fit(frequency, admittance, band=FIT_BAND):
    """Conductance and capacitances of the amplifier's input, gate and clamp together.

    The form is gin + s (cin + cmiller / (1 + s / (2 pi fmiller))). It is linear in the rest, so
    fmiller is searched on a grid.
    """
    s = 2j * math.pi * frequency
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 8:
        raise BenchError("too few points in the fit band")
    weight = 1 / abs(admittance[inside])
    best = None
    for fmiller in np.geomspace(1e7, 3e9, 400):
        columns = np.stack([np.ones_like(s), s, s / (1 + s / (2 * math.pi * fmiller))], axis=1)
        solution, misfit = complex_lstsq(columns[inside] * weight[:, None], admittance[inside] * weight)
        if best is None or misfit < best[0]:
            best = (misfit, solution, fmiller)
    _, (gin, cin, cmiller), fmiller = best
    return dict(gin=gin, cin=cin, cmiller=cmiller, fmiller=fmiller)


def node_fit(frequency, vx, vo, input_current, rf1, band=FIT_BAND):
    """CF and the summing node's own capacitance, APD included, from the open-loop run.

    What RF1 and CF bring from vo is what enters the amplifier's input plus what charges x:
    (vo - vx) (1/rf1 + s cf) = input_current + s cx vx.
    """
    s = 2j * math.pi * frequency
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 4:
        raise BenchError("too few points in the fit band")
    columns = np.stack([s * (vo - vx), -s * vx], axis=1)
    target = input_current - (vo - vx) / rf1
    weight = 1 / (abs(s) * 1e-12 * (abs(vx) + abs(vo - vx)))
    (cf, cx), _ = complex_lstsq(columns[inside] * weight[inside, None], target[inside] * weight[inside])
    return dict(cf=cf, cx=cx)


def complex_lstsq(matrix, target):
    """Real unknowns that best fit a complex system, and the squared misfit."""
    real_matrix = np.vstack([matrix.real, matrix.imag])
    real_target = np.concatenate([target.real, target.imag])
    solution = np.linalg.lstsq(real_matrix, real_target, rcond=None)[0]
    return solution, float(np.sum((real_matrix @ solution - real_target) ** 2))


def closed_loop(frequency, p):
    """Transimpedance at vout, as the model's equations give it with the APD and load outside."""
    s = 2j * math.pi * frequency
    amplifier = pole_response(frequency, p["a0"], [p["fp1"], p["fp2"], p["fp3"]])
    node = p["gin"] + s * (p["cin"] + APD + p["cmiller"] / (1 + s / (2 * math.pi * p["fmiller"])))
    vx = 1 / ((1 + amplifier) * (1 / p["rf1"] + s * p["cf"]) + node)
    return pole_response(frequency, p["gbuf"], [p["fbuf"]]) * amplifier * vx


def knee(excursion, corner):
    """Clamp conduction against the input excursion: zero below the corner, then square, then linear."""
    if excursion < corner:
        return 0.0
    if excursion < 2 * corner:
        return (excursion - corner) ** 2 / (2 * corner)
    return excursion - 1.5 * corner


def clamp_conductance(excursion, vsat, a0, rf1, vx0, vo0, gin=0.0, peak=LIMIT_PEAK):
    """Clamp conductance that takes what RF1 and the input's rest conductance do not at the limited input excursion."""
    feedback = (vx0 + excursion - (vo0 - vsat)) / rf1 + gin * excursion
    share = knee(excursion, vsat / a0)
    if share <= 0 or feedback >= peak:
        raise BenchError(f"input excursion {excursion:.3f} V in limiting leaves no current to the clamp")
    return (peak - feedback) / share


def db(value):
    return 20 * np.log10(np.abs(value))


def error_db(model, transistors):
    return abs(model - transistors)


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
    half = (base + window_mean(time, voltage, start + 2e-9, start + 5e-9)) / 2
    leading = crossing_time(time, voltage, half, start)
    return crossing_time(time, voltage, half, leading, rising=False) - leading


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

def bench_preamble(title, header, netlist, analog, vdd):
    return f"""{title}
.include {header}
.include {netlist}
.include {analog}

* supply and enable
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
venable enable_source 0 {vdd}
renable enable_source en 50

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
"""


def transistor_deck(header, netlist, vdd, analog=ANALOG):
    return bench_preamble("model bench, transistors in closed loop", header, netlist, analog, vdd) + f"""
* photodiode and load
iapd 0 x dc 0 ac 1 pwl(0 0 {LIMIT_START} 0 {LIMIT_START + 1e-9} {LIMIT_PEAK} {LIMIT_START + 5e-9} {LIMIT_PEAK} {LIMIT_START + 6e-9} 0)
capd x 0 470f
cload vout 0 200f

xanalog x x x summing summing vout vo vrep pos3 pos2 pos1 pos0 neg3 neg2 neg1 neg0 negfix
+ cmp_clk cmp en vdd 0 tia_analog

.save v(x) v(vo) v(vout)

.control
set num_threads=1
op
echo op_x = $&v(x)
echo op_vo = $&v(vo)
echo op_vout = $&v(vout)
ac dec 20 100k 20g
wrdata transistor_ac.txt v(x) v(vo) v(vout)

alter vpos dc={vdd}
op
echo code31_vo = $&v(vo)
alter vpos dc=0
alter vneg dc={vdd}
op
echo code0_vo = $&v(vo)
alter vneg dc=0

tran 10p {LIMIT_START + 12e-9}
wrdata transistor_limit.txt v(x) v(vo) v(vout)
.endc
.end
"""


def open_loop_deck(header, netlist, vdd, analog=ANALOG):
    return bench_preamble("model bench, transistors with the loop open at the input", header, netlist, analog,
                          vdd) + """
* photodiode and load
iapd 0 x dc 0
capd x 0 470f
cload vout 0 200f

* the loop opens at the first-stage gate, which takes the clamp with it
* the source holds both at x in dc, so the operating point is the closed loop's
vbreak vin x dc 0 ac 1
xanalog x vin vin summing summing vout vo vrep pos3 pos2 pos1 pos0 neg3 neg2 neg1 neg0 negfix
+ cmp_clk cmp en vdd 0 tia_analog

.save v(x) v(vin) v(vo) i(vbreak)

.control
set num_threads=1
op
echo open_x = $&v(x)
echo open_vo = $&v(vo)
ac dec 20 100k 20g
wrdata transistor_open.txt v(x) v(vin) v(vo) i(vbreak)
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


def feedback_resistor(netlist_text):
    """RF1's device, the one resistor of tia_core between vo and fb, as its model and parameters."""
    found, inside = [], False
    for line in logical_lines(netlist_text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "tia_core"
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("x") and len(words) >= 5:
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1]
            if {nodes[0].lower(), nodes[1].lower()} == {"vo", "fb"} and "res" in model.lower():
                found.append((model, " ".join(word for word in words[1:] if "=" in word)))
    if len(found) != 1:
        raise BenchError(f"tia_core holds {len(found)} resistors between vo and fb, not one")
    return found[0]


def resistor_deck(header, netlist, device, top, bottom):
    model, values = device
    return f"""model bench, RF1 alone
.include {header}
.include {netlist}

vtop top 0 {top:.6f}
vbottom bottom 0 {bottom:.6f}
xrf1 top bottom 0 {model} {values}

.control
set num_threads=1
op
echo rf1_current = $&i(vtop)
.endc
.end
"""


def resistance(top, bottom, current):
    """Resistance from a source's own current, which ngspice gives as negative when it delivers."""
    if current >= 0:
        raise BenchError(f"RF1 draws {current:g} A from the upper source")
    return (top - bottom) / -current


def transistor_runs(folder, header, netlist, vdd, analog=ANALOG):
    deck = folder / "transistors.sp"
    deck.write_text(transistor_deck(header, netlist, vdd, analog))
    log = run_ngspice(deck, folder)
    op = echoed(log, ["op_x", "op_vo", "op_vout", "code31_vo", "code0_vo"])
    ac = read_wrdata(folder / "transistor_ac.txt", 3, complex_values=True)
    limit = read_wrdata(folder / "transistor_limit.txt", 3)

    deck = folder / "open_loop.sp"
    deck.write_text(open_loop_deck(header, netlist, vdd, analog))
    log = run_ngspice(deck, folder)
    open_op = echoed(log, ["open_x", "open_vo"])
    if abs(open_op["open_x"] - op["op_x"]) > 1e-3 or abs(open_op["open_vo"] - op["op_vo"]) > 1e-3:
        raise BenchError("the open-loop run rests away from the closed loop's operating point")
    open_ac = read_wrdata(folder / "transistor_open.txt", 4, complex_values=True)

    # rf1 alone, 20 mV across it about the loop's own levels, so its current is well above the solver's floor
    try:
        device = feedback_resistor(pathlib.Path(netlist).read_text())
    except OSError as error:
        raise BenchError(f"can't read {netlist}: {error}")
    top, bottom = op["op_vo"] + RF1_STEP / 2, op["op_x"] - RF1_STEP / 2
    deck = folder / "rf1.sp"
    deck.write_text(resistor_deck(header, netlist, device, top, bottom))
    log = run_ngspice(deck, folder)
    rf1 = resistance(top, bottom, echoed(log, ["rf1_current"])["rf1_current"])
    return op, ac, open_ac, rf1, limit


def small_signal_parameters(open_ac, rf1):
    frequency, (vx, vin, vo, source_current) = open_ac
    input_current = -source_current
    a0, amplifier_poles = pole_fit(frequency, -vo / vin, AMPLIFIER_POLES)
    amplifier_input = input_fit(frequency, input_current / vin)
    node = node_fit(frequency, vx, vo, input_current, rf1)
    return dict(
        a0=a0, fp1=amplifier_poles[0], fp2=amplifier_poles[1], fp3=amplifier_poles[2],
        rf1=rf1, cf=node["cf"], gin=amplifier_input["gin"], cin=amplifier_input["cin"] + node["cx"] - APD,
        cmiller=amplifier_input["cmiller"], fmiller=amplifier_input["fmiller"])


def fit_parameters(op, ac, open_ac, rf1, limit):
    params = small_signal_parameters(open_ac, rf1)
    frequency, (_, vo, vout) = ac
    gbuf, (fbuf,) = pole_fit(frequency, -vout / vo, 1)

    time, (x, _, out) = limit
    swing = window_mean(time, out, LIMIT_START + 2e-9, LIMIT_START + 5e-9) - op["op_vout"]
    excursion = window_mean(time, x, LIMIT_START + 2e-9, LIMIT_START + 5e-9) - op["op_x"]
    vsat = swing / gbuf
    if vsat <= 0:
        raise BenchError(f"the output swing at {LIMIT_PEAK:g} A is {swing:.3f} V")
    params.update(
        gbuf=gbuf, fbuf=fbuf, vsat=vsat,
        gclamp=clamp_conductance(excursion, vsat, params["a0"], rf1, op["op_x"], op["op_vo"], params["gin"]),
        dac_step_mv=1000 * (op["code0_vo"] - op["code31_vo"]) / 31,
        vx0=op["op_x"], vo0=op["op_vo"], vout0=op["op_vout"])
    return params


# model runs

def model_card(p):
    values = " ".join(f"{name}={value:.8g}" for name, value in p.items())
    return f".model frontend tia_frontend {values}\n"


def model_deck(vdd):
    instances = []
    for k, peak in enumerate(PEAKS_UA):
        top, end = PULSE_START + 1e-9, PULSE_START + 5e-9
        instances += [
            f"iwalk{k} 0 xwalk{k} pwl(0 0 {PULSE_START} 0 {top} {peak}u {end} {peak}u {end + 1e-9} 0)",
            f"cwalk{k} xwalk{k} 0 470f",
            f"cloadwalk{k} voutwalk{k} 0 200f",
            f"nwalk{k} xwalk{k} vowalk{k} voutwalk{k} en high low low low low vdd 0 frontend"]
    walk_vectors = " ".join(f"v(voutwalk{k})" for k in range(len(PEAKS_UA)))
    walk_lines = "\n".join(instances)
    return f"""model bench, Verilog-A model
.include model_card.spice

vsupply vdd 0 {vdd}
venable en 0 {vdd}
vdisable off 0 0
vhigh high 0 {vdd}
vlow low 0 0

* small signal at code 16
iac 0 xac dc 0 ac 1
cac xac 0 470f
cloadac voutac 0 200f
nac xac voac voutac en high low low low low vdd 0 frontend

* trim codes 0 and 31, and power-down
ccode0 xcode0 0 470f
ncode0 xcode0 vocode0 voutcode0 en low low low low low vdd 0 frontend
ccode31 xcode31 0 470f
ncode31 xcode31 vocode31 voutcode31 en high high high high high vdd 0 frontend
coff xoff 0 470f
noff xoff vooff voutoff off high low low low low vdd 0 frontend

* walk
{walk_lines}

.control
set num_threads=1
pre_osdi {OSDI}
op
echo model_op_vout = $&v(voutac)
echo model_code0_vo = $&v(vocode0)
echo model_code31_vo = $&v(vocode31)
echo model_off_vout = $&v(voutoff)
ac dec 20 100k 20g
wrdata model_ac.txt v(voutac)
tran 2p {PULSE_START + 10e-9} 0 5p
wrdata model_walk.txt {walk_vectors}
.endc
.end
"""


def write_csv(path, header, rows):
    lines = [",".join(header)] + [",".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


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
    op, ac, open_ac, rf1, limit = transistor_runs(folder, header, netlist, vdd)
    params = fit_parameters(op, ac, open_ac, rf1, limit)
    (folder / "model_card.spice").write_text(model_card(params))

    # model
    deck = folder / "model.sp"
    deck.write_text(model_deck(vdd))
    log = run_ngspice(deck, folder)
    model_op = echoed(log, ["model_op_vout", "model_code0_vo", "model_code31_vo", "model_off_vout"])
    model_frequency, (model_out,) = read_wrdata(folder / "model_ac.txt", 1, complex_values=True)
    time, outputs = read_wrdata(folder / "model_walk.txt", len(PEAKS_UA))

    # agreement
    frequency, (_, _, transistor_out) = ac
    if len(frequency) != len(model_frequency) or not np.allclose(frequency, model_frequency, rtol=1e-6):
        raise BenchError("the two ac sweeps differ")
    transistor_db, model_db = db(transistor_out), db(model_out)
    transistor_zt = at_frequency(frequency, transistor_db, 1e6)
    model_zt = at_frequency(frequency, model_db, 1e6)
    transistor_bw = bandwidth(frequency, transistor_db)
    model_bw = bandwidth(frequency, model_db)
    f3_error = error_db(at_frequency(frequency, model_db, transistor_bw),
                        at_frequency(frequency, transistor_db, transistor_bw))
    write_csv(folder / "zt.csv", ["frequency_hz", "transistors_dbohm", "model_dbohm"],
              zip(frequency, transistor_db, model_db))

    # walk
    level = model_op["model_op_vout"] + THRESHOLD
    crossings = [crossing_time(time, voltage, level, PULSE_START) - PULSE_START for voltage in outputs]
    write_csv(folder / "walk.csv", ["peak_ua", "crossing_ns"],
              [(peak, 1e9 * crossing) for peak, crossing in zip(PEAKS_UA, crossings)])

    limit_time, (_, _, limit_out) = limit
    transistor_width = pulse_width(limit_time, limit_out, op["op_vout"], LIMIT_START)
    model_width = pulse_width(time, outputs[-1], model_op["model_op_vout"], PULSE_START)

    figures = {
        "zt_error_db": error_db(model_zt, transistor_zt),
        "model_zt_dbohm": model_zt,
        "transistor_zt_dbohm": transistor_zt,
        "zt_error_f3_db": f3_error,
        "model_bw_mhz": model_bw / 1e6,
        "transistor_bw_mhz": transistor_bw / 1e6,
        "walk_ns": 1e9 * walk(crossings),
        "walk_threshold_mv": 1000 * THRESHOLD,
        "model_step_mv": 1000 * (model_op["model_code0_vo"] - model_op["model_code31_vo"]) / 31,
        "transistor_step_mv": params["dac_step_mv"],
        "model_off_vout_mv": 1000 * model_op["model_off_vout"],
        "model_swing_mv": 1000 * (window_mean(time, outputs[-1], PULSE_START + 2e-9, PULSE_START + 5e-9)
                                  - model_op["model_op_vout"]),
        "transistor_swing_mv": 1000 * (window_mean(limit_time, limit_out, LIMIT_START + 2e-9, LIMIT_START + 5e-9)
                                       - op["op_vout"]),
        "model_width_ns": 1e9 * model_width,
        "transistor_width_ns": 1e9 * transistor_width,
    }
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
