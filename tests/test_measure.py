import cmath
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402

STEP = 0.25e-9


def grid(start, end, step=STEP):
    count = int(round((end - start) / step))
    return [start + index * step for index in range(count + 1)]


def write_run(folder, columns, params):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / measure.WAVE_FILE).write_text("\n".join(lines) + "\n")
    (folder / measure.PARAM_FILE).write_text("".join(f"{k} {v}\n" for k, v in params.items()))


def tone_sum(time, tones, level=0.0):
    return [level + sum(abs(a) * math.cos(2 * math.pi * f * t + cmath.phase(a)) for f, a in tones)
            for t in time]


# INPUT FILES
def test_waveform_heads_are_bare_names(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vout) coil\n 0 1 2\n 1e-9 1.5 2.5\n 2e-9 1.6 2.6\n")
    wave = measure.read_waveform(path)
    assert list(wave) == ["time", "vout", "coil"]
    assert wave["vout"] == [1.0, 1.5, 1.6]


@pytest.mark.parametrize("text", [
    "",
    "time vout\n",
    "vout time\n0 1\n1 2\n2 3\n",
    "time vout\n0 1\n1e-9 x\n2e-9 3\n",
    "time vout\n0 1\n1e-9\n2e-9 3\n",
    "time vout\n0 1\n1e-9 nan\n2e-9 3\n",
    "time vout\n0 1\n2e-9 2\n1e-9 3\n",
])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_waveform(path)


def test_repeated_times_keep_the_last_point(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time vout\n0 1\n1e-9 2\n1e-9 3\n2e-9 4\n")
    wave = measure.read_waveform(path)
    assert wave["time"] == [0.0, 1e-9, 2e-9]
    assert wave["vout"] == [1.0, 3.0, 4.0]


def test_missing_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waveform(tmp_path / "wave.txt")
    with pytest.raises(measure.MeasureError):
        measure.read_params(tmp_path / "params.txt")


def test_garbled_params_fail(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("tpre 1e-6\ntend\n")
    with pytest.raises(measure.MeasureError):
        measure.read_params(path)
    path.write_text("tpre one\n")
    with pytest.raises(measure.MeasureError):
        measure.read_params(path)


def test_command_fails_on_a_missing_run(tmp_path, capsys):
    assert measure.main(["zout", "--folder", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


# TONES
def test_phasor_known_answer():
    time = grid(0, 1e-6)
    values = tone_sum(time, [(5e6, cmath.rect(0.02, math.radians(-60)))], level=1.5)
    amplitude = measure.phasor(time, values, 5e6)
    assert abs(amplitude) == pytest.approx(0.02, rel=1e-3)
    assert math.degrees(cmath.phase(amplitude)) == pytest.approx(-60, abs=0.1)
    assert abs(measure.phasor(time, values, 1e6)) < 1e-5


def test_phasor_needs_whole_periods():
    time = grid(0, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.phasor(time, [0.0] * len(time), 1.5e6)


def test_residual_finds_a_tone_outside_the_list():
    time = grid(0, 1e-6)
    clean = tone_sum(time, [(1e6, 0.01), (5e6, 0.01)], level=1.5)
    assert measure.check_residual(time, clean, [1e6, 5e6]) < 1e-5
    ringing = tone_sum(time, [(1e6, 0.01), (5e6, 0.01), (330e6, 0.4)], level=1.5)
    with pytest.raises(measure.MeasureError):
        measure.check_residual(time, ringing, [1e6, 5e6])


def test_setpoint():
    measure.check_setpoint(1.51, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.check_setpoint(0.999, 2.3)
    with pytest.raises(measure.MeasureError):
        measure.check_setpoint(1.54, 1.5)


# PHASE MARGIN
PM_TONES = [1e6, 2e6, 4e6, 6e6, 8e6, 10e6, 12e6, 14e6, 16e6, 20e6, 24e6, 28e6, 32e6, 40e6]


def loop(frequency, gain, poles):
    value = complex(gain)
    for pole in poles:
        value /= 1 + 1j * frequency / pole
    return value


def exact_margin(gain, poles):
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle, gain, poles)) > 1:
            low = middle
        else:
            high = middle
    phase = sum(-math.degrees(math.atan(low / pole)) for pole in poles)
    return 180 + phase, low


def test_phase_margin_two_poles():
    poles = [0.2e6, 25e6]
    gains = [loop(f, 80, poles) for f in PM_TONES]
    margin, crossover = measure.phase_margin(PM_TONES, gains)
    expected, expected_crossover = exact_margin(80, poles)
    assert margin == pytest.approx(expected, abs=1.0)
    assert crossover == pytest.approx(expected_crossover, rel=0.03)


def test_wrapped_phase_is_not_margin():
    # Three poles put the phase near -237 deg at the crossover, which wraps to +123 deg.
    poles = [3e6, 4e6, 5e6]
    gains = [loop(f, 60, poles) for f in PM_TONES]
    expected, _ = exact_margin(60, poles)
    assert expected < -40
    margin, _ = measure.phase_margin(PM_TONES, gains)
    assert margin == pytest.approx(expected, abs=2.0)
    assert margin < 45


def test_phase_margin_needs_a_regulating_loop():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(PM_TONES, [loop(f, 0.5, [1e6]) for f in PM_TONES])
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(PM_TONES, [-loop(f, 100, [0.1e6]) for f in PM_TONES])
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(PM_TONES, [loop(f, 1e6, [0.1e6]) for f in PM_TONES])


def test_pm_bench_from_files(tmp_path):
    poles = [0.2e6, 25e6]
    time = grid(0, 1.2e-6)
    fb_tones = [(f, 1e-3) for f in PM_TONES]
    tap_tones = [(f, -1e-3 * loop(f, 80, poles)) for f in PM_TONES]
    fb = tone_sum(time, fb_tones, level=0.5)
    tap = tone_sum(time, tap_tones, level=0.5)
    columns = {"time": time, "v(tap)": tap, "v(fb)": fb, "v(vout)": [1.5] * len(time),
               "nsf_on": [0.0] * len(time), "psf_on": [3.3] * len(time)}
    params = {"tpre": 0.2e-6, "tend": 1.2e-6, "vset": 1.5}
    params.update({f"tone_{int(f / 1e6)}": f for f in PM_TONES})
    write_run(tmp_path, columns, params)
    figures = measure.bench_pm(tmp_path)
    assert figures["pm_deg"] == pytest.approx(exact_margin(80, poles)[0], abs=1.5)
    assert figures["nsf_on"] == 0 and figures["psf_on"] == 1

    columns["nsf_on"] = [0.0 if t < 0.7e-6 else 3.3 for t in time]
    write_run(tmp_path, columns, params)
    with pytest.raises(measure.MeasureError):
        measure.bench_pm(tmp_path)


# BANDWIDTH
BW_TONES = [1e6, 2e6, 3e6, 4e6, 5e6, 6e6, 8e6, 12e6, 16e6, 24e6, 32e6]


def test_single_pole_at_2p8_mhz_reads_below_3_mhz():
    gains = [loop(f, 3.0, [2.8e6]) for f in BW_TONES]
    corner, bounded = measure.bandwidth(BW_TONES, gains, 3.0)
    assert not bounded
    assert corner == pytest.approx(2.8e6, rel=0.03)
    assert corner < 3e6


def test_bandwidth_known_answers():
    for pole in (5e6, 10e6, 20e6):
        gains = [loop(f, 3.0, [pole]) for f in BW_TONES]
        corner, _ = measure.bandwidth(BW_TONES, gains, 3.0)
        assert corner == pytest.approx(pole, rel=0.05)
    gains = [loop(f, 3.0, [200e6]) for f in BW_TONES]
    assert measure.bandwidth(BW_TONES, gains, 3.0) == (32e6, True)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(BW_TONES, [loop(f, 1.0, [5e6]) for f in BW_TONES], 3.0)


def test_bw_bench_fails_with_the_amplifier_off(tmp_path):
    time = grid(0, 1.2e-6)
    zero = [0.0] * len(time)
    params = {"tpre": 0.2e-6, "tend": 1.2e-6, "vset": 1.5, "tone": 2e-3}
    params.update({f"tone_{int(f / 1e6)}": f for f in BW_TONES})
    write_run(tmp_path, {"time": time, "v(vout)": zero, "nsf_on": zero, "psf_on": zero}, params)
    with pytest.raises(measure.MeasureError):
        measure.bench_bw(tmp_path)


# OUTPUT IMPEDANCE
def test_zout_bench_known_answer(tmp_path):
    time = grid(0, 1.2e-6, 0.5e-9)
    probe = 2e-3
    impedances = {1e6: 0.3, 5e6: 0.7, 10e6: 1.5}
    vout = tone_sum(time, [(f, probe * z * 1j) for f, z in impedances.items()], level=1.5)
    columns = {"time": time, "v(vout)": vout, "nsf_on": [0.0] * len(time),
               "psf_on": [3.3] * len(time)}
    params = {"tpre": 0.2e-6, "tend": 1.2e-6, "vset": 1.5, "iprobe": probe}
    write_run(tmp_path, columns, params)
    figures = measure.bench_zout(tmp_path)
    assert figures["z1m_ohm"] == pytest.approx(0.3, rel=0.01)
    assert figures["z5m_ohm"] == pytest.approx(0.7, rel=0.01)
    assert figures["z10m_ohm"] == pytest.approx(1.5, rel=0.01)

    params["vset"] = 2.3
    write_run(tmp_path, columns, params)
    with pytest.raises(measure.MeasureError):
        measure.bench_zout(tmp_path)


# WAKE-UP
def settling(time, setpoint, start, tau):
    return [0.0 if t < start else setpoint * (1 - math.exp(-(t - start) / tau)) for t in time]


def test_wake_known_answer():
    time = grid(0, 6e-6, 1e-9)
    vout = settling(time, 1.5, 1e-6, 0.3e-6)
    wake, first, excursion = measure.wake_up(time, vout, 1.5, 0.3e-6, 3.5e-6)
    expected = 1e-6 + 0.3e-6 * math.log(1 / 0.02) - 0.3e-6
    assert wake == pytest.approx(expected, rel=0.01)
    assert first == pytest.approx(expected + 0.3e-6, rel=0.01)
    assert excursion < 0.03


def test_wake_that_drops_out_of_the_band_fails():
    time = grid(0, 6e-6, 1e-9)
    vout = [1.40 if t >= 3.6e-6 else v for t, v in zip(time, settling(time, 1.5, 1e-6, 0.3e-6))]
    with pytest.raises(measure.MeasureError):
        measure.wake_up(time, vout, 1.5, 0.3e-6, 3.5e-6)


def test_wake_last_entry_from_either_side():
    time = grid(0, 6e-6, 1e-9)
    base = settling(time, 1.5, 1e-6, 0.1e-6)
    high = [v + (0.06 if 3.0e-6 <= t < 3.2e-6 else 0) for t, v in zip(time, base)]
    low = [v - (0.06 if 3.0e-6 <= t < 3.4e-6 else 0) for t, v in zip(time, base)]
    assert measure.wake_up(time, high, 1.5, 0.3e-6, 3.5e-6)[0] == pytest.approx(2.9e-6, abs=5e-9)
    assert measure.wake_up(time, low, 1.5, 0.3e-6, 3.5e-6)[0] == pytest.approx(3.1e-6, abs=5e-9)


def test_wake_needs_a_long_enough_record():
    time = grid(0, 6e-6, 1e-9)
    vout = settling(time, 1.5, 1e-6, 0.3e-6)
    with pytest.raises(measure.MeasureError):
        measure.wake_up(time, vout, 1.5, 0.3e-6, 5.0e-6)
    with pytest.raises(measure.MeasureError):
        measure.wake_up(time, vout, 1.5, 0.3e-6, None)
    late = settling(time, 1.5, 5.0e-6, 0.1e-6)
    with pytest.raises(measure.MeasureError):
        measure.wake_up(time, late, 1.5, 0.3e-6, 3.5e-6)


# RINGING
def stepped(time, setpoint, t_step, hold, source_ring, sink_ring):
    values = []
    for t in time:
        value = setpoint
        if t_step <= t < t_step + hold:
            value += source_ring * math.exp(-(t - t_step) / 1e-6) * math.sin(2 * math.pi * 40e6 * t)
        elif t >= t_step + hold:
            value += sink_ring * math.exp(-(t - t_step - hold) / 1e-6) * math.sin(2 * math.pi * 40e6 * t)
        values.append(value)
    return values


def test_ringing_known_answer_and_both_orders():
    time = grid(0, 3.2e-6, 0.5e-9)
    decay = math.exp(-0.4)
    first = stepped(time, 1.2, 2e-6, 0.6e-6, 0.010, 0.002)
    second = stepped(time, 1.2, 2e-6, 0.6e-6, 0.002, 0.010)
    ring, source, sink = measure.ringing(time, first, 1.2, 2e-6, 0.6e-6)
    assert ring == source
    assert source == pytest.approx(2 * 0.010 * decay, rel=0.05)
    ring, source, sink = measure.ringing(time, second, 1.2, 2e-6, 0.6e-6)
    assert ring == sink
    assert sink == pytest.approx(2 * 0.010 * decay, rel=0.05)


def test_ringing_with_the_amplifier_off_fails():
    time = grid(0, 3.2e-6, 0.5e-9)
    off = stepped(time, -0.55, 2e-6, 0.6e-6, 0.002, 0.002)
    with pytest.raises(measure.MeasureError):
        measure.ringing(time, off, 1.2, 2e-6, 0.6e-6)


# POWER-DOWN
def test_windows_agree_both_orders():
    assert measure.windows_agree([2.0, 2.1]) == pytest.approx(100 * 0.1 / 2.1)
    assert measure.windows_agree([2.1, 2.0]) == pytest.approx(100 * 0.1 / 2.1)
    with pytest.raises(measure.MeasureError):
        measure.windows_agree([2.0, 3.0])
    with pytest.raises(measure.MeasureError):
        measure.windows_agree([3.0, 2.0])


def test_powerdown_bench_picks_the_larger_window(tmp_path):
    time = grid(0, 8e-6, 10e-9)
    idd = [3e-6 if t < 7e-6 else 3.2e-6 for t in time]
    device = [0.5e-6 if t < 1.05e-6 else 1e-9 for t in time]
    params = {"absent_start": 0.8e-6, "absent_end": 1e-6, "window1_start": 6e-6,
              "window1_end": 7e-6, "window2_start": 7e-6, "window2_end": 8e-6}
    write_run(tmp_path, {"time": time, "idd": idd, "iddd": [1e-7] * len(time), "device": device},
              params)
    figures = measure.bench_powerdown(tmp_path)
    assert figures["idd_ua"] == pytest.approx(3.2, rel=0.01)
    assert figures["device_ua"] == pytest.approx(0.5, rel=0.01)
    decaying = [150e-6 * math.exp(-t / 2e-6) for t in time]
    write_run(tmp_path, {"time": time, "idd": decaying, "iddd": [0.0] * len(time),
                         "device": device}, params)
    figures = measure.bench_powerdown(tmp_path)
    assert "idd_ua" not in figures
    assert figures["device_ua"] == pytest.approx(0.5, rel=0.01)


# EFFICIENCY AND RIPPLE
def test_eff_bench_known_answer(tmp_path):
    time = grid(0, 11.5e-6, 5e-9)
    source = [(2.8 + 1.8 * math.sin(2 * math.pi * 1e5 * (t - 1.5e-6))) / 6 for t in time]
    vout = [3 * s + 0.01 for s in source]
    load = [v / 25 for v in vout]
    idd = [i * v / 3.3 / 0.7 for i, v in zip(load, vout)]
    columns = {"time": time, "v(vout)": vout, "v(source)": source, "idd": idd,
               "iddd": [0.0] * len(time), "coil": load, "lx": [-0.8 + 4 * (t > 5e-6) for t in time]}
    write_run(tmp_path, columns, {"tpre": 1.5e-6, "tend": 11.5e-6, "vdd": 3.3, "vddd": 1.2,
                                  "rload": 25, "fenv": 1e5})
    figures = measure.bench_eff(tmp_path)
    assert figures["efficiency_pct"] == pytest.approx(70, rel=1e-3)
    assert figures["track_mv"] == pytest.approx(10, rel=1e-3)
    assert figures["amp_mean_ma"] == pytest.approx(0, abs=1e-6)
    assert figures["lx_min_v"] == -0.8
    assert figures["lx_max_v"] == pytest.approx(3.2)
    assert figures["lx_above_vdd_v"] == pytest.approx(-0.1)


def tracking_run(folder, delay, glitches):
    """An eff run whose vout follows 3 x source one delay late, plus square glitches."""
    time = grid(0, 11.5e-6, 1e-9)
    envelope = [(2.8 + 1.8 * math.sin(2 * math.pi * 1e5 * (t - 1.5e-6))) / 6 for t in time]
    vout = [(2.8 + 1.8 * math.sin(2 * math.pi * 1e5 * (t - delay - 1.5e-6))) / 2 for t in time]
    for start, size in glitches:
        vout = [v + size * (start <= t < start + 5e-9) for t, v in zip(time, vout)]
    load = [v / 25 for v in vout]
    columns = {"time": time, "v(vout)": vout, "v(source)": envelope,
               "idd": [i * v / 3.3 / 0.7 for i, v in zip(load, vout)],
               "iddd": [0.0] * len(time), "coil": load, "lx": [0.0] * len(time)}
    write_run(folder, columns, {"tpre": 1.5e-6, "tend": 11.5e-6, "vdd": 3.3, "vddd": 1.2,
                                "rload": 25, "fenv": 1e5})
    return measure.bench_eff(folder)


def test_eff_peak_error_after_the_loop_delay(tmp_path):
    # The output level falls through 1.2 V near 6.86 us; the glitch sits there
    figures = tracking_run(tmp_path, 12e-9, [(6.85e-6, -0.1)])
    assert figures["track_delay_ns"] == pytest.approx(12, abs=0.3)
    assert figures["track_peak_mv"] == pytest.approx(100, rel=0.05)
    assert figures["track_peak_signed_mv"] == pytest.approx(-100, rel=0.05)
    assert figures["track_peak_level_v"] == pytest.approx(1.2, abs=0.01)
    # The unaligned rms holds the delay's own 4.8 mV and the glitch's 2.2 mV
    assert figures["track_mv"] == pytest.approx(math.hypot(4.80, 2.24), rel=0.03)


def test_eff_peak_error_takes_the_larger_sign_either_way(tmp_path):
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    larger_down = tracking_run(first, 10e-9, [(3.0e-6, 0.04), (8.0e-6, -0.06)])
    larger_up = tracking_run(second, 10e-9, [(3.0e-6, -0.04), (8.0e-6, 0.06)])
    assert larger_down["track_peak_signed_mv"] == pytest.approx(-60, rel=0.02)
    assert larger_up["track_peak_signed_mv"] == pytest.approx(60, rel=0.02)


def test_eff_handover_band_rms(tmp_path):
    # Only the glitch inside the 1.05 to 1.35 V band counts there
    figures = tracking_run(tmp_path, 10e-9, [(2.0e-6, 0.2)])
    assert figures["track_peak_mv"] == pytest.approx(200, rel=0.02)
    assert figures["track_handover_mv"] < 5


def test_eff_needs_the_envelope_frequency(tmp_path):
    tracking_run(tmp_path, 10e-9, [])
    (tmp_path / measure.PARAM_FILE).write_text("tpre 1.5e-6\ntend 11.5e-6\nvdd 3.3\nvddd 1.2\n"
                                                "rload 25\n")
    with pytest.raises(measure.MeasureError, match="fenv"):
        measure.bench_eff(tmp_path)


def test_ripple_bench_known_answer(tmp_path):
    time = grid(0, 3.5e-6, 0.5e-9)
    frequency = 8e6
    vout = [1.5 + 0.02 * math.sin(2 * math.pi * frequency * t) for t in time]
    pwm = [3.3 if math.sin(2 * math.pi * frequency * t) > 0 else 0.0 for t in time]
    coil = [0.06 + 0.02 * math.sin(2 * math.pi * frequency * t) for t in time]
    ground = [0.005 * math.sin(2 * math.pi * frequency * t) for t in time]
    columns = {"time": time, "v(vout)": vout, "pwm": pwm, "coil": coil, "v(die_gnd)": ground,
               "v(die_pgnd)": [2 * g for g in ground], "v(die_vdd)": [3.3] * len(time),
               "v(die_pvdd)": [3.4] * len(time),
               "lx": [-0.6 if math.sin(2 * math.pi * frequency * t) > 0.99 else 3.5 * (p > 0)
                      for t, p in zip(time, pwm)]}
    write_run(tmp_path, columns, {"tpre": 1.5e-6, "tend": 3.5e-6, "vset": 1.5, "vdd": 3.3})
    figures = measure.bench_ripple(tmp_path)
    assert figures["ripple_mv"] == pytest.approx(20 / math.sqrt(2), rel=0.01)
    assert figures["ripple_peak_mv"] == pytest.approx(20, rel=0.01)
    assert figures["fsw_mhz"] == pytest.approx(8, rel=0.01)
    assert figures["ripple_current_ma"] == pytest.approx(40, rel=0.01)
    assert figures["die_gnd_swing_mv"] == pytest.approx(10, rel=0.01)
    assert figures["die_pgnd_swing_mv"] == pytest.approx(20, rel=0.01)
    assert figures["die_pvdd_peak_v"] == pytest.approx(3.4)
    assert figures["lx_min_v"] == -0.6
    assert figures["lx_above_vdd_v"] == pytest.approx(0.2)


def wake_run(folder, vout, time):
    def enable(at):
        return [1.2 if t >= at else 0.0 for t in time]
    high = [3.3 if t >= 3.55e-6 and int((t - 3.55e-6) / 60e-9) % 2 == 0 else 0.0 for t in time]
    low = [3.3 if t >= 3.55e-6 and int((t - 3.55e-6) / 60e-9) % 2 == 1 else 0.0 for t in time]
    write_run(folder, {"time": time, "v(vout)": vout, "mph_drive": high, "mnl_drive": low,
                       "en_bias": enable(0.55e-6),
                       "en_amp": enable(1.55e-6), "en_classd": enable(3.55e-6)},
              {"ten": 0.3e-6, "vset": 1.5, "vdd": 3.3, "vddd": 1.2})


def test_wake_bench_prints_the_steps(tmp_path):
    time = grid(0, 6.8e-6, 1e-9)
    wake_run(tmp_path, settling(time, 1.5, 1.2e-6, 0.1e-6), time)
    figures = measure.bench_wake(tmp_path)
    assert figures["amp_lead_us"] == pytest.approx(1.0, abs=0.002)
    assert figures["classd_lead_us"] == pytest.approx(2.0, abs=0.002)
    assert figures["wake_us"] == pytest.approx(0.9 + 0.1 * math.log(50), abs=0.005)
    assert figures["hold_lead_us"] == pytest.approx(3.55 - 1.2 - 0.1 * math.log(50), abs=0.005)


def test_wake_bench_leaves_out_a_wake_it_cannot_judge(tmp_path, capsys):
    time = grid(0, 6.8e-6, 1e-9)
    ripple = [v + (0.035 if t > 6.6e-6 else 0) for t, v in zip(time, settling(time, 1.5, 1.2e-6, 0.1e-6))]
    wake_run(tmp_path, ripple, time)
    figures = measure.bench_wake(tmp_path)
    assert "wake_us" not in figures
    assert figures["classd_lead_us"] == pytest.approx(2.0, abs=0.002)
    assert figures["hold_lead_us"] == pytest.approx(3.55 - 1.2 - 0.1 * math.log(50), abs=0.005)
    assert "no wake_us" in capsys.readouterr().err


def test_wake_bench_needs_switching(tmp_path):
    time = grid(0, 6.8e-6, 1e-9)
    wake_run(tmp_path, settling(time, 1.5, 1.2e-6, 0.1e-6), time)
    (tmp_path / measure.WAVE_FILE).write_text(
        (tmp_path / measure.WAVE_FILE).read_text().replace("3.300000000e+00", "0.000000000e+00"))
    with pytest.raises(measure.MeasureError):
        measure.bench_wake(tmp_path)


def test_wake_bench_takes_the_first_switch_turn_on(tmp_path):
    time = grid(0, 6.8e-6, 1e-9)
    wake_run(tmp_path, settling(time, 1.5, 1.2e-6, 0.1e-6), time)
    wave = measure.read_waveform(tmp_path / measure.WAVE_FILE)
    early = [3.3 if 2.0e-6 <= t < 2.1e-6 else 0.0 for t in time]
    for name in ("mph_drive", "mnl_drive"):
        columns = dict(wave)
        columns[name] = [max(a, b) for a, b in zip(wave[name], early)]
        write_run(tmp_path, columns, measure.read_params(tmp_path / measure.PARAM_FILE))
        figures = measure.bench_wake(tmp_path)
        assert figures["hold_lead_us"] == pytest.approx(2.0 - 1.2 - 0.1 * math.log(50), abs=0.005)


# LOCAL LOOPS
LOCAL_FREQUENCIES = [1e5 * 10 ** (index / 20) for index in range(101)]


def test_worst_margin_two_poles():
    poles = [0.3e6, 40e6]
    gains = [loop(f, 300, poles) for f in LOCAL_FREQUENCIES]
    margin, crossover = measure.worst_margin(LOCAL_FREQUENCIES, gains)
    expected, expected_crossover = exact_margin(300, poles)
    assert margin == pytest.approx(expected, abs=1.0)
    assert crossover == pytest.approx(expected_crossover, rel=0.03)


def test_worst_margin_wrapped_phase():
    poles = [3e6, 4e6, 5e6]
    gains = [loop(f, 60, poles) for f in LOCAL_FREQUENCIES]
    expected, _ = exact_margin(60, poles)
    margin, _ = measure.worst_margin(LOCAL_FREQUENCIES, gains)
    assert margin == pytest.approx(expected, abs=2.0)
    assert margin < 0


def test_worst_margin_takes_a_later_crossing():
    # A resonance lifts the gain back above 1 after the first crossing.
    def peaked(f, q):
        f0 = 200e6
        return loop(f, 10, [1e6]) / (1 - (f / f0) ** 2 + 1j * f / (q * f0))

    for q in (30, 60):
        gains = [peaked(f, q) for f in LOCAL_FREQUENCIES]
        margin, crossover = measure.worst_margin(LOCAL_FREQUENCIES, gains)
        first, first_crossover = measure.phase_margin(LOCAL_FREQUENCIES, gains)
        assert first > 80
        assert margin < 10
        assert crossover > 150e6 > first_crossover


def test_worst_margin_of_a_loop_below_unity_gain():
    assert measure.worst_margin(LOCAL_FREQUENCIES, [loop(f, 0.5, [1e6]) for f in LOCAL_FREQUENCIES]) is None
    # A follower that carries no current leaves a small capacitive path at any phase.
    assert measure.worst_margin(LOCAL_FREQUENCIES, [1e-5j * f / 1e6 / (1 + 1j * f / 1e9) for f in LOCAL_FREQUENCIES]) is None

    # Below 1 at low frequency, lifted above 1 by a resonance: both crossings count.
    def lifted(f):
        f0 = 100e6
        return 0.4 / (1 - (f / f0) ** 2 + 1j * f / (10 * f0))

    margin, crossover = measure.worst_margin(LOCAL_FREQUENCIES, [lifted(f) for f in LOCAL_FREQUENCIES])
    assert margin < 30
    assert 80e6 < crossover < 130e6


def test_worst_margin_refuses_an_inverted_or_unbounded_loop():
    with pytest.raises(measure.MeasureError):
        measure.worst_margin(LOCAL_FREQUENCIES, [-loop(f, 100, [1e6]) for f in LOCAL_FREQUENCIES])
    with pytest.raises(measure.MeasureError):
        measure.worst_margin(LOCAL_FREQUENCIES, [loop(f, 1e9, [1e3]) for f in LOCAL_FREQUENCIES])
