#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import sys
from pathlib import Path

WAVE_FILE = "wave.txt"
PARAM_FILE = "params.txt"

# Limits of the measurement itself, not of the design
SETPOINT_TOLERANCE = 0.02        # mean output against its set point
RESIDUAL_LIMIT_V = 2e-3          # rms output left after the DC level and the tones are removed
PHASE_ANCHOR_DEG = (-170.0, 10.0)  # loop phase at the lowest tone of a lagging loop
LOCAL_ANCHOR_DEG = (-90.0, 90.0)   # local-loop phase at its lowest frequency
BAND = 0.02                      # wake-up band around the set point
MIN_RECORD_AFTER_EDGE_S = 1.5e-6
MIN_RECORD_AFTER_WAKE_S = 1.0e-6
SWITCH_ON_V = 1.0                # gate drive at which MPH or MNL conducts
HANDOVER_BAND_V = (1.05, 1.35)   # output level where the follower hand-over acts, thresholds +-50 mV


class MeasureError(Exception):
    pass


# INPUT FILES
def read_lines(path):
    """Non-blank lines of a file that a run wrote."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    return [line for line in lines if line.strip()]


def read_waveform(path):
    lines = read_lines(path)
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = [bare_name(name) for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path} does not start with a time column")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path} line {number}: not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time falls")
    # Steps shorter than the printed resolution repeat a time; the last point of each stands.
    keep = [index for index in range(len(time)) if index + 1 == len(time) or time[index + 1] > time[index]]
    if len(keep) < len(time):
        columns = {name: [values[index] for index in keep] for name, values in columns.items()}
    return columns


def bare_name(name):
    """v(vout) as ngspice heads a column becomes vout."""
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_params(path):
    params = {}
    for number, line in enumerate(read_lines(path), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path} line {number}: expected 'name value'")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
    return params


def need(table, name, where):
    if name not in table:
        raise MeasureError(f"{where} has no {name}")
    return table[name]


# WAVEFORM ARITHMETIC
def window(time, values, start, end):
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s is outside the record "
                           f"{time[0]:.4g} to {time[-1]:.4g} s")
    pairs = [(t, v) for t, v in zip(time, values) if start <= t <= end]
    if len(pairs) < 8:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s holds {len(pairs)} points")
    return [p[0] for p in pairs], [p[1] for p in pairs]


def integral(time, values):
    return sum((t1 - t0) * (v0 + v1) / 2
               for t0, t1, v0, v1 in zip(time, time[1:], values, values[1:]))


def mean(time, values):
    return integral(time, values) / (time[-1] - time[0])


def rms(time, values):
    return math.sqrt(integral(time, [v * v for v in values]) / (time[-1] - time[0]))


def phasor(time, values, frequency):
    """Complex amplitude of one tone; the window must hold whole periods."""
    span = time[-1] - time[0]
    periods = span * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError(f"{span:.4g} s holds {periods:.4f} periods of {frequency:.4g} Hz")
    omega = 2 * math.pi * frequency
    real = integral(time, [v * math.cos(omega * t) for t, v in zip(time, values)])
    imaginary = integral(time, [v * math.sin(omega * t) for t, v in zip(time, values)])
    return 2 * complex(real, -imaginary) / span


def residual_rms(time, values, frequencies):
    """rms left after the mean and each tone are taken out."""
    level = mean(time, values)
    tones = [(f, phasor(time, values, f)) for f in frequencies]
    rest = []
    for t, v in zip(time, values):
        model = level
        for frequency, amplitude in tones:
            model += (amplitude * cmath.exp(2j * math.pi * frequency * t)).real
        rest.append(v - model)
    return rms(time, rest)


def resample(time, values, queries):
    """values at rising query times, linear between points; queries must lie in the record."""
    if queries[0] < time[0] or queries[-1] > time[-1]:
        raise MeasureError(f"{queries[0]:.4g} to {queries[-1]:.4g} s is outside the record")
    found, index = [], 0
    for query in queries:
        while time[index + 1] < query:
            index += 1
        t0, t1 = time[index], time[index + 1]
        share = (query - t0) / (t1 - t0)
        found.append(values[index] + share * (values[index + 1] - values[index]))
    return found


def aligned_error(time, vout, source_time, source, gain, delay):
    """vout less gain times the source as it was one delay earlier."""
    earlier = resample(source_time, source, [t - delay for t in time])
    return [v - gain * s for v, s in zip(vout, earlier)]


def tone_delay(time, output, source, frequency):
    """Delay of output behind source at one tone, from their phases; the window holds whole periods."""
    turn = cmath.phase(phasor(time, source, frequency) / phasor(time, output, frequency))
    return turn / (2 * math.pi * frequency)


def band_rms(time, values, level, band):
    """rms of values over the stretches where level lies inside band."""
    low, high = band
    square, span = 0.0, 0.0
    for t0, t1, a, b, l0, l1 in zip(time, time[1:], values, values[1:], level, level[1:]):
        if low <= (l0 + l1) / 2 <= high:
            square += (t1 - t0) * (a * a + b * b) / 2
            span += t1 - t0
    if span <= 0:
        raise MeasureError(f"the level never lies between {low} and {high} V")
    return math.sqrt(square / span)


def crossings(time, values, level, direction):
    """Interpolated times where values pass level; direction +1 rising, -1 falling."""
    found = []
    for t0, t1, v0, v1 in zip(time, time[1:], values, values[1:]):
        if direction > 0 and v0 < level <= v1 or direction < 0 and v0 > level >= v1:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def check_setpoint(level, setpoint):
    if abs(level - setpoint) > SETPOINT_TOLERANCE * abs(setpoint):
        raise MeasureError(f"mean vout {level:.4f} V is more than {100 * SETPOINT_TOLERANCE:g}% "
                           f"from its set point {setpoint:.4f} V")


def check_residual(time, values, frequencies):
    rest = residual_rms(time, values, frequencies)
    if rest > RESIDUAL_LIMIT_V:
        raise MeasureError(f"vout carries {1000 * rest:.2f} mV rms outside its tones")
    return rest


def switch_states(wave, start, end):
    """Hand-over switch states over the window; a switch that moves fails the run."""
    states = {}
    for name in ("nsf_on", "psf_on"):
        time, values = window(wave["time"], need(wave, name, "waveform"), start, end)
        high = max(values)
        low = min(values)
        if high - low > 0.5:
            raise MeasureError(f"{name} moved between {low:.2f} and {high:.2f} V during the measurement")
        states[name] = 1 if low > 1.0 else 0
    return states


# LOOP PHASE
def unwrap_degrees(phases):
    unwrapped = [phases[0]]
    for phase in phases[1:]:
        step = phase - unwrapped[-1]
        step -= 360 * round(step / 360)
        unwrapped.append(unwrapped[-1] + step)
    return unwrapped


def phase_margin(frequencies, gains):
    """Phase margin of a loop gain given at rising frequencies, lowest tone first."""
    magnitudes = [abs(g) for g in gains]
    phases = unwrap_degrees([math.degrees(cmath.phase(g)) for g in gains])
    low, high = PHASE_ANCHOR_DEG
    if not low <= phases[0] <= high:
        raise MeasureError(f"loop phase {phases[0]:.1f} deg at the lowest tone is not that of a "
                           f"regulating loop")
    if magnitudes[0] < 1:
        raise MeasureError(f"loop gain {magnitudes[0]:.3g} is below 1 at the lowest tone")
    for index in range(1, len(gains)):
        if magnitudes[index] < 1:
            phase, crossover = unity_crossing(frequencies, magnitudes, phases, index)
            return 180 + phase, crossover
    raise MeasureError("loop gain does not fall through 1 within the tones")


def unity_crossing(frequencies, magnitudes, phases, index):
    """Phase and frequency where the gain passes 1 between points index - 1 and index, log-log."""
    upper = math.log(magnitudes[index - 1])
    lower = math.log(magnitudes[index])
    share = upper / (upper - lower)
    f0, f1 = frequencies[index - 1], frequencies[index]
    phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
    return phase, f0 * (f1 / f0) ** share


def worst_margin(frequencies, gains):
    """Smallest phase margin over every unity-gain crossing of a loop gain, and its frequency.

    None when the gain stays below 1 at every frequency, where the loop cannot encircle -1.
    """
    magnitudes = [abs(g) for g in gains]
    if max(magnitudes) < 1:
        return None
    phases = unwrap_degrees([math.degrees(cmath.phase(g)) for g in gains])
    low, high = LOCAL_ANCHOR_DEG
    if not low <= phases[0] <= high:
        raise MeasureError(f"loop phase {phases[0]:.1f} deg at the lowest frequency is not that "
                           f"of a regulating loop")
    if magnitudes[-1] >= 1:
        raise MeasureError("loop gain is still above 1 at the highest frequency")
    worst = None
    for index in range(1, len(gains)):
        if (magnitudes[index - 1] < 1) == (magnitudes[index] < 1):
            continue
        phase, crossover = unity_crossing(frequencies, magnitudes, phases, index)
        margin = 180 - abs(phase)
        if worst is None or margin < worst[0]:
            worst = (margin, crossover)
    return worst


# BANDWIDTH
def bandwidth(frequencies, gains, reference):
    """-3 dB frequency against the DC gain, log-log between tones."""
    target = reference / math.sqrt(2)
    magnitudes = [abs(g) for g in gains]
    if magnitudes[0] < target:
        raise MeasureError(f"gain {magnitudes[0]:.3g} at the lowest tone is already below "
                           f"{target:.3g}")
    for index in range(1, len(gains)):
        if magnitudes[index] < target:
            upper = math.log(magnitudes[index - 1])
            lower = math.log(magnitudes[index])
            share = (upper - math.log(target)) / (upper - lower)
            f0, f1 = frequencies[index - 1], frequencies[index]
            return f0 * (f1 / f0) ** share, False
    return frequencies[-1], True


# WAKE-UP
def first_band_entry(time, vout, setpoint, start):
    return next((t for t, v in zip(time, vout)
                 if t >= start and abs(v - setpoint) <= BAND * setpoint), None)


def wake_up(time, vout, setpoint, start, first_edge):
    """Last entry into the band after start; vout must stay in the band to the end."""
    if first_edge is None:
        raise MeasureError("the class-D stage never switched")
    if time[-1] - first_edge < MIN_RECORD_AFTER_EDGE_S:
        raise MeasureError(f"the record ends {1e6 * (time[-1] - first_edge):.2f} us after the "
                           f"first class-D edge")
    low = (1 - BAND) * setpoint
    high = (1 + BAND) * setpoint
    inside = [low <= v <= high for v in vout]
    if not inside[-1]:
        raise MeasureError(f"vout ends at {vout[-1]:.4f} V, outside the band")
    first = first_band_entry(time, vout, setpoint, start)
    if first is None:
        raise MeasureError("vout never reached the band")
    entry = start
    for index in range(1, len(time)):
        if inside[index] and not inside[index - 1] and time[index] >= start:
            v0, v1 = vout[index - 1], vout[index]
            level = low if v0 < low else high
            entry = time[index - 1] + (level - v0) * (time[index] - time[index - 1]) / (v1 - v0)
    if time[-1] - entry < MIN_RECORD_AFTER_WAKE_S:
        raise MeasureError(f"the record ends {1e6 * (time[-1] - entry):.2f} us after the last "
                           f"band entry")
    after = [abs(v - setpoint) for t, v in zip(time, vout) if t >= entry]
    return entry - start, first, max(after)


def first_rise(time, values, level, start=None):
    for t in crossings(time, values, level, +1):
        if start is None or t >= start:
            return t
    return None


# RINGING
def ringing(time, vout, setpoint, t_step, hold):
    """Peak to peak left in the last third of each of the two steps."""
    before_time, before = window(time, vout, t_step - hold / 3, t_step)
    check_setpoint(mean(before_time, before), setpoint)
    results = []
    for begin in (t_step, t_step + hold):
        _, tail = window(time, vout, begin + 2 * hold / 3, begin + hold)
        results.append(max(tail) - min(tail))
    return max(results), results[0], results[1]


# BENCHES
def run_files(folder):
    """Waveform, parameters and the record window of one run."""
    wave = read_waveform(folder / WAVE_FILE)
    params = read_params(folder / PARAM_FILE)
    return wave, params, need(params, "tpre", "params"), need(params, "tend", "params")


def small_signal_record(folder, frequencies=None):
    """vout over the record of a tone bench, at its set point and free of other signals."""
    wave, params, start, end = run_files(folder)
    if frequencies is None:
        frequencies = sorted(f for name, f in params.items() if name.startswith("tone_"))
    time, vout = window(wave["time"], need(wave, "vout", "waveform"), start, end)
    level = mean(time, vout)
    check_setpoint(level, need(params, "vset", "params"))
    check_residual(time, vout, frequencies)
    states = switch_states(wave, start, end)
    return wave, params, time, vout, level, frequencies, states


def bench_pm(folder):
    wave, params, time, vout, level, frequencies, states = small_signal_record(folder)
    if len(frequencies) < 3:
        raise MeasureError("params list fewer than three tones")
    start, end = time[0], time[-1]
    _, tap = window(wave["time"], need(wave, "tap", "waveform"), start, end)
    _, fb = window(wave["time"], need(wave, "fb", "waveform"), start, end)
    gains = [-phasor(time, tap, f) / phasor(time, fb, f) for f in frequencies]
    margin, crossover = phase_margin(frequencies, gains)
    return {"pm_deg": margin, "crossover_mhz": crossover / 1e6, "loop_gain_low": abs(gains[0]),
            "vout_mean": level, **states}


def bench_bw(folder):
    _, params, time, vout, level, frequencies, states = small_signal_record(folder)
    tone = need(params, "tone", "params")
    reference = level / (need(params, "vset", "params") / 3)
    gains = [phasor(time, vout, f) / tone for f in frequencies]
    corner, bounded = bandwidth(frequencies, gains, reference)
    return {"bw_mhz": corner / 1e6, "dc_gain": reference, "bw_is_lower_bound": int(bounded),
            **states}


def bench_zout(folder):
    frequencies = (1e6, 5e6, 10e6)
    _, params, time, vout, level, _, states = small_signal_record(folder, frequencies)
    probe = need(params, "iprobe", "params")
    z1, z5, z10 = (abs(phasor(time, vout, f)) / probe for f in frequencies)
    return {"z1m_ohm": z1, "z5m_ohm": z5, "z10m_ohm": z10, "vout_mean": level, **states}


def bench_step(folder):
    wave = read_waveform(folder / WAVE_FILE)
    params = read_params(folder / PARAM_FILE)
    vset = need(params, "vset", "params")
    t_step, hold = need(params, "tstep", "params"), need(params, "thold", "params")
    time, vout = wave["time"], need(wave, "vout", "waveform")
    ring, ring_source, ring_sink = ringing(time, vout, vset, t_step, hold)
    _, during = window(time, vout, t_step, t_step + 2 * hold)
    return {"ring_mv": 1000 * ring, "ring_source_mv": 1000 * ring_source,
            "ring_sink_mv": 1000 * ring_sink, "step_dip_mv": 1000 * (vset - min(during)),
            "step_peak_mv": 1000 * (max(during) - vset)}


def bench_wake(folder):
    wave = read_waveform(folder / WAVE_FILE)
    params = read_params(folder / PARAM_FILE)
    vset, vdd, vddd = (need(params, name, "params") for name in ("vset", "vdd", "vddd"))
    t_enable = need(params, "ten", "params")
    time, vout = wave["time"], need(wave, "vout", "waveform")
    edges = {}
    for name in ("en_bias", "en_amp", "en_classd"):
        edges[name] = first_rise(time, need(wave, name, "waveform"), vddd / 2)
        if edges[name] is None:
            raise MeasureError(f"{name} never rose")
    # A switch is on once its gate drive passes SWITCH_ON_V.
    turn_on = [first_rise(time, need(wave, name, "waveform"), SWITCH_ON_V)
               for name in ("mph_drive", "mnl_drive")]
    switching = [t for t in turn_on if t is not None]
    first_edge = min(switching) if switching else None
    figures = {"amp_lead_us": 1e6 * (edges["en_amp"] - edges["en_bias"]),
               "classd_lead_us": 1e6 * (edges["en_classd"] - edges["en_amp"])}
    if first_edge is None:
        raise MeasureError("the class-D stage never switched")
    figures["record_after_edge_us"] = 1e6 * (time[-1] - first_edge)
    first_entry = first_band_entry(time, vout, vset, t_enable)
    if first_entry is None:
        raise MeasureError("vout never reached the band")
    figures["hold_lead_us"] = 1e6 * (first_edge - first_entry)

    # The other figures stand on their own, so a wake-up that cannot be judged leaves them printed
    # and wake_us missing, which fails its row.
    try:
        wake, _, excursion = wake_up(time, vout, vset, t_enable, first_edge)
    except MeasureError as error:
        print(f"measure wake: no wake_us: {error}", file=sys.stderr)
        return figures
    figures.update({"wake_us": 1e6 * wake, "excursion_after_wake_mv": 1000 * excursion})
    return figures


def bench_ripple(folder):
    wave, params, start, end = run_files(folder)
    vset, vdd = need(params, "vset", "params"), need(params, "vdd", "params")
    time, vout = window(wave["time"], need(wave, "vout", "waveform"), start, end)
    level = mean(time, vout)
    check_setpoint(level, vset)
    ripple = [v - level for v in vout]
    _, pwm = window(wave["time"], need(wave, "pwm", "waveform"), start, end)
    edges = crossings(time, pwm, vdd / 2, +1)
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} class-D edges in the window")
    _, coil = window(wave["time"], need(wave, "coil", "waveform"), start, end)
    _, lx = window(wave["time"], need(wave, "lx", "waveform"), start, end)
    figures = {"ripple_mv": 1000 * rms(time, ripple),
               "ripple_peak_mv": 1000 * max(abs(r) for r in ripple),
               "fsw_mhz": (len(edges) - 1) / (edges[-1] - edges[0]) / 1e6,
               "ripple_current_ma": 1000 * (max(coil) - min(coil)),
               "lx_min_v": min(lx), "lx_above_vdd_v": max(lx) - vdd}
    figures.update(die_swing(wave, start, end))
    return figures


def die_swing(wave, start, end):
    """Swing of the die grounds in the record, and the die supplies' peak in the first microsecond."""
    figures = {}
    for name in ("die_gnd", "die_pgnd"):
        _, values = window(wave["time"], need(wave, name, "waveform"), start, end)
        figures[f"{name}_swing_mv"] = 1000 * (max(values) - min(values))
    for name in ("die_vdd", "die_pvdd"):
        _, values = window(wave["time"], need(wave, name, "waveform"), wave["time"][0], 1e-6)
        figures[f"{name}_peak_v"] = max(values)
    return figures


def bench_eff(folder):
    wave, params, start, end = run_files(folder)
    vdd, vddd = need(params, "vdd", "params"), need(params, "vddd", "params")
    load = need(params, "rload", "params")
    columns = {}
    for name in ("vout", "source", "idd", "iddd", "coil", "lx"):
        time, columns[name] = window(wave["time"], need(wave, name, "waveform"), start, end)
    power_in = [vdd * a + vddd * b for a, b in zip(columns["idd"], columns["iddd"])]
    power_out = [v * v / load for v in columns["vout"]]
    error = [v - 3 * s for v, s in zip(columns["vout"], columns["source"])]
    amplifier = [v / load - c for v, c in zip(columns["vout"], columns["coil"])]
    pin = mean(time, power_in)
    if pin <= 0:
        raise MeasureError(f"input power {pin:.4g} W is not positive")

    # Peak error, with the loop's own delay at the envelope frequency taken out
    delay = tone_delay(time, columns["vout"], columns["source"], need(params, "fenv", "params"))
    aligned = aligned_error(time, columns["vout"], wave["time"], wave["source"], 3, delay)
    intended = [v - e for v, e in zip(columns["vout"], aligned)]
    peak = max(range(len(aligned)), key=lambda index: abs(aligned[index]))
    return {"efficiency_pct": 100 * mean(time, power_out) / pin,
            "track_mv": 1000 * rms(time, error),
            "track_delay_ns": 1e9 * delay,
            "track_peak_mv": 1000 * abs(aligned[peak]),
            "track_peak_signed_mv": 1000 * aligned[peak],
            "track_peak_level_v": intended[peak],
            "track_handover_mv": 1000 * band_rms(time, aligned, intended, HANDOVER_BAND_V),
            "amp_mean_ma": 1000 * mean(time, amplifier),
            "amp_rms_ma": 1000 * rms(time, amplifier),
            "lx_min_v": min(columns["lx"]), "lx_max_v": max(columns["lx"]),
            "lx_above_vdd_v": max(columns["lx"]) - vdd}


def bench_powerdown(folder):
    wave = read_waveform(folder / WAVE_FILE)
    params = read_params(folder / PARAM_FILE)
    spans = {}
    for name in ("absent", "window1", "window2"):
        spans[name] = (need(params, f"{name}_start", "params"), need(params, f"{name}_end", "params"))

    def average(column, span):
        time, values = window(wave["time"], need(wave, column, "waveform"), *span)
        return 1e6 * mean(time, values)

    supply = [average("idd", spans[name]) for name in ("window1", "window2")]
    core = [average("iddd", spans[name]) for name in ("window1", "window2")]
    devices = [average("device", span) for span in spans.values()]
    figures = {"device_ua": max(devices), "idd_core_ua": max(core),
               "idd_window1_ua": supply[0], "idd_window2_ua": supply[1]}

    # A supply current that is still moving is no leakage figure, so idd_ua is left out and its
    # rows fail, while the device figure stands.
    try:
        figures["idd_window_spread_pct"] = windows_agree(supply)
    except MeasureError as error:
        print(f"measure powerdown: no idd_ua: {error}", file=sys.stderr)
        return figures
    figures["idd_ua"] = max(supply)
    return figures


def windows_agree(values, tolerance=0.10):
    """Spread of the window means; more than the tolerance means the current has not settled."""
    high, low = max(values), min(values)
    spread = (high - low) / high if high > 0 else 0.0
    if spread > tolerance:
        raise MeasureError(f"window means {', '.join(f'{v:.4g}' for v in values)} uA differ by "
                           f"{100 * spread:.1f}%")
    return 100 * spread


BENCHES = {"pm": bench_pm, "bw": bench_bw, "zout": bench_zout, "step": bench_step,
           "wake": bench_wake, "ripple": bench_ripple, "eff": bench_eff,
           "powerdown": bench_powerdown}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a Kadrail testbench run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = BENCHES[args.bench](Path(args.folder))
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
