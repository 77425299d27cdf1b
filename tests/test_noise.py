# ============================================================================
# test_noise.py  phase-noise arithmetic and the jitter integral
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from nermash import mash, noise  # noqa: E402

F_REF = 125e6
CARRIER = 3e9
GRID = np.logspace(3, 8, 201)

# design values of the loop filter, pump and oscillator
DESIGN = {"icp": 200e-6, "kvco": 64e6, "ratio": 24, "r1": 12.5e3, "c1": 63e-12, "c2": 2.6e-12,
          "r3": 20e3, "c3": 0.5e-12}


def design_gain(freq, delay=0.0):
    """Open-loop gain of the design, written out here apart from the module."""
    s = 2j * np.pi * np.asarray(freq)
    d = DESIGN
    z1 = d["r1"] + 1 / (s * d["c1"])
    z3 = d["r3"] + 1 / (s * d["c3"])
    vtune = 1 / (s * d["c2"] + 1 / z1 + 1 / z3) / (1 + s * d["c3"] * d["r3"])
    return d["icp"] * vtune * d["kvco"] / (s * d["ratio"]) * np.exp(-s * delay)


# ---- jitter integral ----

def test_flat_spectrum_integral():
    level = -110.0
    expected = math.sqrt(2 * 10 ** (level / 10) * (40e6 - 10e3)) / (2 * math.pi * CARRIER)
    got = noise.jitter(GRID, np.full_like(GRID, level), CARRIER)
    assert got == pytest.approx(expected, rel=1e-9)


def test_twenty_db_per_decade_integral():
    # L(f) = L1 (f1 / f)^2 integrates to L1 f1^2 (1 / fa - 1 / fb)
    l1, f1 = -90.0, 1e6
    spectrum = l1 - 20 * np.log10(GRID / f1)
    power = 10 ** (l1 / 10) * f1**2 * (1 / 10e3 - 1 / 40e6)
    expected = math.sqrt(2 * power) / (2 * math.pi * CARRIER)
    assert noise.jitter(GRID, spectrum, CARRIER) == pytest.approx(expected, rel=1e-9)


def test_integral_catches_a_factor_of_two_in_power():
    flat = noise.jitter(GRID, np.full_like(GRID, -120.0), CARRIER)
    raised = noise.jitter(GRID, np.full_like(GRID, -120.0 + 10 * math.log10(2)), CARRIER)
    assert raised / flat == pytest.approx(math.sqrt(2), rel=1e-6)


def test_band_edges_between_grid_points():
    grid = np.logspace(3, 8, 11)
    level = -100.0
    expected = math.sqrt(2 * 10 ** (level / 10) * (40e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert noise.jitter(grid, np.full_like(grid, level), CARRIER) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("freq, level", [
    (np.array([1e3]), np.array([-100.0])),
    (np.array([1e6, 1e3, 1e8]), np.array([-100.0, -100.0, -100.0])),
    (np.logspace(3, 8, 5), np.array([-100.0, np.nan, -100.0, -100.0, -100.0])),
    (np.logspace(3, 8, 5), np.full(4, -100.0)),
    (np.logspace(5, 8, 5), np.full(5, -100.0)),
])
def test_garbled_spectrum_fails(freq, level):
    with pytest.raises(ValueError):
        noise.jitter(freq, level, CARRIER)


# ---- impulse sensitivity ----

def test_sinusoidal_isf():
    # h(x) = H cos x with white density S gives L = H^2 S / (4 w^2)
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    height, density = 3e10, 1e-22
    isf = height * np.cos(phases)
    got = noise.isf_phase_noise(GRID, isf, np.full(24, density))
    expected = height**2 * density / (4 * (2 * np.pi * GRID) ** 2)
    assert np.allclose(got, expected, rtol=1e-9, atol=0)


def test_isf_mean_upconverts_flicker():
    # h = D + H cos x, density S (1 + fc / f): white part (D^2 + H^2 / 2) S, flicker D^2 S fc / f
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    mean, height, density, corner = 4e10, 3e10, 1e-22, 1e6
    isf = mean + height * np.cos(phases)
    low = np.outer(np.ones(24), density * (1 + corner / GRID))
    got = noise.isf_phase_noise(GRID, isf, np.full(24, density), low)
    omega = 2 * np.pi * GRID
    expected = ((mean**2 + height**2 / 2) * density + mean**2 * density * corner / GRID) / (2 * omega**2)
    assert np.allclose(got, expected, rtol=1e-9, atol=0)


def test_isf_sign_turns_an_odd_sensitivity_into_a_mean():
    # a tail source splits between the sides, so its sign follows the half cycle
    phases = (np.arange(24) + 0.5) * 2 * np.pi / 24
    height, density, corner = 3e10, 1e-22, 1e6
    isf = height * np.sin(phases)
    sign = np.where(np.sin(phases) >= 0, 1.0, -1.0)
    low = np.outer(np.ones(24), density * (1 + corner / GRID))
    plain = noise.isf_phase_noise(GRID, isf, np.full(24, density), low)
    signed = noise.isf_phase_noise(GRID, isf, np.full(24, density), low, sign)
    omega = 2 * np.pi * GRID
    assert np.allclose(plain, height**2 / 2 * density / (2 * omega**2), rtol=1e-9, atol=0)
    mean = np.mean(np.abs(isf))
    expected = (height**2 / 2 * density + mean**2 * density * corner / GRID) / (2 * omega**2)
    assert np.allclose(signed, expected, rtol=1e-9, atol=0)
    assert abs(mean - 2 * height / np.pi) < 0.01 * height


def test_isf_rejects_mismatched_inputs():
    with pytest.raises(ValueError):
        noise.isf_phase_noise(GRID, np.ones(12), np.ones(11))
    with pytest.raises(ValueError):
        noise.isf_phase_noise(GRID, np.ones(12), -np.ones(12))
    with pytest.raises(ValueError):
        noise.isf_phase_noise(GRID, np.ones(12), np.ones(12), np.ones((12, 3)))
    with pytest.raises(ValueError):
        noise.isf_phase_noise(GRID, np.ones(12), np.ones(12), np.ones((12, len(GRID))), np.zeros(12))


def synthetic_crossings(period, kicks, steps, stop):
    """Rising crossings of a clean oscillator whose phase jumps by steps (rad) at kicks."""
    times, offset, t = [], 0.0, 0.0
    pending = list(zip(kicks, steps))
    while t < stop:
        while pending and pending[0][0] < t + offset:
            offset -= pending.pop(0)[1] / (2 * np.pi) * period
        times.append(t + offset)
        t += period
    return np.array(times)


def test_kick_response_finds_phase_and_step():
    period = 1 / 3.04e9
    kicks = (16.3 + np.arange(6) * (11 + 1 / 6)) * period
    steps = np.array([0.02, -0.01, 0.005, 0.03, -0.025, 0.0])
    crossings = synthetic_crossings(period, kicks, steps, kicks[-1] + 4e-9)
    phases, found = noise.kick_response(crossings, kicks, (1.6e-9, 0.05e-9), (1.5e-9, 3.5e-9))
    assert np.allclose(found, steps, atol=1e-9)
    # each kick lies a sixth of a cycle further on, less the steps already taken
    drift = np.concatenate(([0.0], np.cumsum(steps[:-1]))) / (2 * np.pi)
    expected = 2 * np.pi * ((0.3 + np.arange(6) / 6 + drift) % 1.0)
    assert np.allclose(phases, expected, atol=1e-6)


def test_kick_response_needs_crossings():
    with pytest.raises(ValueError):
        noise.kick_response(np.array([1e-9, 2e-9]), np.array([1.5e-9]), (1e-9, 0), (0, 1e-9))


def test_fourier_fit_recovers_harmonics():
    phases = np.random.default_rng(1).uniform(0, 2 * np.pi, 30)
    values = 0.1 + np.cos(phases) - 0.4 * np.sin(3 * phases)
    coefficients = noise.fourier_fit(phases, values, harmonics=5)
    assert coefficients[0] == pytest.approx(0.1, abs=1e-9)
    assert coefficients[1] == pytest.approx(1.0, abs=1e-9)
    assert coefficients[6] == pytest.approx(-0.4, abs=1e-9)


# ---- loop shaping ----

def test_model_gain_matches_design_formula():
    from nermash import model
    d = DESIGN
    params = {"r1": d["r1"], "c1": d["c1"], "c2": d["c2"], "r3": d["r3"], "c3": d["c3"]}
    got = model.open_loop(params, GRID, d["icp"], d["kvco"], d["ratio"], delay=1e-9)
    assert np.allclose(got, design_gain(GRID, 1e-9), rtol=1e-9, atol=0)
    crossover = GRID[np.argmin(np.abs(np.abs(got) - 1))]
    assert 0.8e6 < crossover < 1.25e6


def test_low_and_high_pass_split_the_loop():
    gain = design_gain(GRID)
    assert noise.low_pass(gain)[0] == pytest.approx(1.0, abs=1e-3)
    assert noise.high_pass(gain)[-1] == pytest.approx(1.0, abs=2e-2)
    assert noise.high_pass(gain)[0] < 1e-6


def test_resistor_noise_in_band_is_r1_over_r1_c1():
    # far below the zero the loop cancels it; far above the poles it falls as 1/f^4 or faster
    d = DESIGN
    gain = design_gain(GRID)
    r1 = noise.resistor_phase_noise(GRID, "r1", d["r1"], d["c1"], d["c2"], d["r3"], d["c3"], d["kvco"], gain)
    r3 = noise.resistor_phase_noise(GRID, "r3", d["r1"], d["c1"], d["c2"], d["r3"], d["c3"], d["kvco"], gain)
    peak = GRID[np.argmax(r1)]
    assert 2e5 < peak < 5e6
    # open-loop check near 3 MHz: R1's voltage reaches vtune through C2 and the R3 C3 pole
    f = np.array([3e6, 3.1e6])
    s = 2j * np.pi * f
    transfer = (1 / (d["r1"] + 1 / (s * d["c1"]))) / (s * d["c2"] + 1 / (d["r1"] + 1 / (s * d["c1"]))
                                                     + 1 / (d["r3"] + 1 / (s * d["c3"]))) / (1 + s * d["c3"] * d["r3"])
    expected = 0.5 * (d["kvco"] / f) ** 2 * np.abs(transfer) ** 2 * 4 * noise.BOLTZMANN * 300.15 * d["r1"]
    got = noise.resistor_phase_noise(f, "r1", d["r1"], d["c1"], d["c2"], d["r3"], d["c3"], d["kvco"], np.zeros(2))
    assert np.allclose(got, expected, rtol=1e-9, atol=0)
    assert np.all(r3 > 0)
    with pytest.raises(ValueError):
        noise.resistor_phase_noise(GRID, "r2", 1, 1, 1, 1, 1, 1, gain)


def test_reference_floor_is_raised_by_the_ratio():
    gain = design_gain(GRID)
    level = noise.to_dbc(noise.reference_phase_noise(GRID, -150.0, 24, gain))
    assert level[0] == pytest.approx(-150 + 20 * math.log10(24), abs=0.01)
    assert level[-1] < level[0] - 30


def test_pump_noise_referred_to_the_output():
    # 1 pA/rtHz on 200 uA is 2 pi 5e-9 rad/rtHz at the detector, times 24
    got = noise.pump_phase_noise(np.array([1e3, 2e3]), 1e-24, 200e-6, 24, np.array([1e9, 1e9]))
    expected = 0.5 * (2 * np.pi * 1e-12 / 200e-6 * 24) ** 2
    assert got[0] == pytest.approx(expected, rel=1e-6)


def test_window_passes_share_of_white_noise():
    grid = np.logspace(2, 11, 200)
    got = noise.windowed_density(np.array([1e4, 1e6]), grid, np.full(200, 1e-22), 0.125, F_REF, harmonics=700)
    assert np.allclose(got, 0.125 * 1e-22, rtol=0.01, atol=0)


def test_window_passes_share_squared_of_slow_noise():
    grid = np.logspace(2, 11, 200)
    slow = np.where(grid < 1e7, 1e-20, 0.0)
    got = noise.windowed_density(np.array([1e4, 1e6]), grid, slow, 0.125, F_REF)
    assert np.allclose(got, 0.125**2 * 1e-20, rtol=0.01, atol=0)


def test_window_rejects_a_short_grid():
    with pytest.raises(ValueError):
        noise.windowed_density(GRID, np.logspace(2, 8, 20), np.ones(20), 0.125, F_REF)
    with pytest.raises(ValueError):
        noise.windowed_density(GRID, np.logspace(2, 11, 20), np.ones(20), 1.5, F_REF)


# ---- quantization ----

def test_quantization_slopes():
    low = np.array([1e5, 1e6])
    ratio = noise.quantization_frequency_noise(low, F_REF)
    assert 10 * math.log10(ratio[1] / ratio[0]) == pytest.approx(60, abs=0.1)
    phase = noise.quantization_phase_noise(low, F_REF)
    assert 10 * math.log10(phase[1] / phase[0]) == pytest.approx(40, abs=0.1)


def welch(samples, segment=4096):
    samples = samples - samples.mean()
    window = np.hanning(segment)
    step = segment // 2
    chunks = [samples[k:k + segment] for k in range(0, len(samples) - segment + 1, step)]
    power = np.mean([np.abs(np.fft.rfft(chunk * window)) ** 2 for chunk in chunks], axis=0)
    density = 2 * power / (F_REF * np.sum(window**2))
    return np.fft.rfftfreq(segment, 1 / F_REF), density


@pytest.fixture(scope="module")
def modulator_run():
    u, _ = mash.run(round(0.3 * 2**24), 2**16, dither=True)
    return u[8:].astype(float)


def test_quantization_level_against_mash(modulator_run):
    freq, density = welch(modulator_run)
    band = (freq > 3e6) & (freq < 30e6)
    model = noise.quantization_frequency_noise(freq[band], F_REF)
    offset = 10 * np.log10(np.mean(density[band]) / np.mean(model))
    assert abs(offset) < 1.0


def test_quantization_phase_against_mash(modulator_run):
    # running sum of the ratio error, one count is 2 pi at the output
    cycles = np.cumsum(modulator_run - modulator_run.mean())
    freq, density = welch(cycles)
    band = (freq > 3e6) & (freq < 30e6)
    measured = 0.5 * (2 * np.pi) ** 2 * density[band]
    model = noise.quantization_phase_noise(freq[band], F_REF)
    assert abs(10 * np.log10(np.mean(measured) / np.mean(model))) < 1.0


def test_quantization_slope_of_mash_output(modulator_run):
    slope = mash.noise_slope(modulator_run, 0.002, 0.02)
    assert slope == pytest.approx(60, abs=6)


# ---- run readers ----

def test_device_totals_keep_one_vector_a_device():
    import noise_runs
    data = {"frequency": GRID, "onoise_spectrum": np.ones(3),
            "onoise_q.xvco.xq1.qnpn13g2": np.full(3, 2.0), "onoise_q.xvco.xq1.qnpn13g2_ic": np.ones(3),
            "onoise_r.xcoil.rp": np.full(3, 3.0), "onoise_r.xcoil.rp_thermal": np.full(3, 3.0)}
    totals = noise_runs.device_totals(data)
    assert set(totals) == {"xvco.xq1.qnpn13g2", "xcoil.rp"}
    assert noise_runs.group_of("xvco.xq1.qnpn13g2") == "tank pair"
    assert noise_runs.group_of("xvco.xmt.nsg13_lv_nmos") == "tail"
    assert noise_runs.group_of("xvco.xmvp1.psg13_lv_pmos") == "varactor, bank and base bias"
    assert noise_runs.group_of("rinput") is None


def test_printed_value_missing_or_garbled_fails(tmp_path):
    import noise_runs
    with pytest.raises(noise_runs.NoiseFailure):
        noise_runs.read_print(tmp_path / "absent.txt", "i(vhold)")
    (tmp_path / "garbled.txt").write_text("i(vhold) = nan-ish\n")
    with pytest.raises(noise_runs.NoiseFailure):
        noise_runs.read_print(tmp_path / "garbled.txt", "i(vhold)")
    (tmp_path / "good.txt").write_text("i(vhold) = -2.74922e-05\n")
    assert noise_runs.read_print(tmp_path / "good.txt", "i(vhold)") == pytest.approx(-2.74922e-05)


def test_plot_refuses_missing_or_garbled_arrays(tmp_path):
    import plot_noise
    with pytest.raises(SystemExit):
        plot_noise.load(tmp_path / "absent.npz")
    arrays = {name: np.zeros(5) for name in ("total", *plot_noise.SOURCES)}
    np.savez(tmp_path / "short.npz", offset=np.logspace(3, 8, 6), run=np.array("tt"), jitter_ps=1.0, **arrays)
    with pytest.raises(SystemExit):
        plot_noise.load(tmp_path / "short.npz")
    np.savez(tmp_path / "partial.npz", offset=np.logspace(3, 8, 5), total=np.zeros(5))
    with pytest.raises(SystemExit):
        plot_noise.load(tmp_path / "partial.npz")


class LineCurve:
    """Straight tuning curve with the part of the model's Curve that the bench uses."""

    def __init__(self, f_low, f_high):
        self.x = [0.3, 0.9]
        self.f_low, self.f_high = f_low, f_high

    def __call__(self, v):
        return self.f_low + (self.f_high - self.f_low) * (v - 0.3) / 0.6

    def slope(self, v):
        return (self.f_high - self.f_low) / 0.6

    def vtune_for(self, frequency):
        return 0.3 + 0.6 * (frequency - self.f_low) / (self.f_high - self.f_low)


class LineModel:
    def __init__(self, curves):
        self.curves = curves

    def curves_of(self, params):
        return self.curves


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_operating_point_takes_the_band_nearest_mid_range(order):
    import noise_runs
    # 3.0 GHz sits at 0.8 V, at 0.6 V and outside the third band
    bands = [LineCurve(2.95e9, 3.01e9), LineCurve(2.97e9, 3.03e9), LineCurve(3.05e9, 3.11e9)]
    curves = [bands[k] for k in order]
    band, vtune, kvco = noise_runs.operating_point(LineModel(curves), {"t_ref": 8e-9}, 24)
    assert curves[band] is bands[1]
    assert vtune == pytest.approx(0.6, abs=1e-9)
    assert kvco == pytest.approx(100e6)


def test_operating_point_fails_when_no_band_reaches():
    import noise_runs
    with pytest.raises(noise_runs.NoiseFailure):
        noise_runs.operating_point(LineModel([LineCurve(3.1e9, 3.2e9)]), {"t_ref": 8e-9}, 24)


def test_isf_runs_together_kick_every_phase_once():
    """The kicks of the split runs fall at each of KICKS phases of the cycle once, each in its own slot."""
    import noise_runs

    period = 1 / CARRIER
    parts = [noise_runs.kick_times(period, part) for part in range(noise_runs.ISF_PARTS)]
    slots = np.concatenate(parts)
    phases = np.round(((slots - noise_runs.T_FIRST) / period % 1) * noise_runs.KICKS, 6)
    assert sorted(phases) == list(range(noise_runs.KICKS))
    for times in parts:
        assert times[0] < noise_runs.T_FIRST + period
        assert np.all(np.diff(times) > noise_runs.KICK_CYCLES * period)


# ---- pump branches ----

LOCK = {"up": 180e-6, "dn": 190e-6, "share_up": 0.2, "share_dn": 0.07}
LOCK["bleed"] = LOCK["up"] * LOCK["share_up"] - LOCK["dn"] * LOCK["share_dn"]
WIDE = np.logspace(2, 11, 400)
PUMP_GRID = np.logspace(3, 10, 71)


def lock_pulses():
    share_up, share_dn = LOCK["share_up"], LOCK["share_dn"]
    return [(LOCK["up"], 0.0, share_up), (-LOCK["dn"], share_up - share_dn, share_dn), (-LOCK["bleed"], 0.0, 1.0)]


def test_single_pulse_matches_the_window():
    slow = np.where(WIDE < 1e7, 1e-20, 1e-23)
    offsets = np.array([1e4, 1e6, 3e7])
    got = noise.pulse_density(offsets, WIDE, slow, [(1.0, 0.3, 0.125)], F_REF)
    assert np.allclose(got, noise.windowed_density(offsets, WIDE, slow, 0.125, F_REF), rtol=1e-9, atol=0)


def test_lock_ratio_cancels_slow_noise():
    slow = np.where(WIDE < 1e7, 1e-8, 0.0)
    offsets = np.array([1e4, 1e5, 1e6])
    net = noise.pulse_density(offsets, WIDE, slow, lock_pulses(), F_REF)
    alone = noise.pulse_density(offsets, WIDE, slow, lock_pulses()[:1], F_REF)
    assert np.allclose(alone, (LOCK["up"] * LOCK["share_up"]) ** 2 * 1e-8, rtol=1e-3, atol=0)
    assert net[0] < 1e-6 * alone[0]
    assert np.all(noise.pulse_density(offsets, WIDE, slow, lock_pulses(), F_REF, skip_mean=True) == 0)


def test_net_window_passes_its_mean_square_of_white_noise():
    # every band but the mean: white density times the cycle's mean of w^2
    up, dn, bleed = LOCK["up"], LOCK["dn"], LOCK["bleed"]
    share_up, share_dn = LOCK["share_up"], LOCK["share_dn"]
    mean_square = ((share_up - share_dn) * (up - bleed) ** 2 + share_dn * (up - dn - bleed) ** 2
                   + (1 - share_up) * bleed**2)
    got = noise.pulse_density(np.array([1e4, 1e6]), WIDE, np.full(400, 1e-8), lock_pulses(), F_REF,
                              skip_mean=True, harmonics=700)
    assert np.allclose(got, mean_square * 1e-8, rtol=0.01, atol=0)


def test_pulse_train_rejects_a_pulse_past_the_cycle():
    with pytest.raises(ValueError):
        noise.pulse_density(GRID, WIDE, np.ones(400), [(1.0, 0.9, 0.2)], F_REF)
    with pytest.raises(ValueError):
        noise.pulse_density(GRID, WIDE, np.ones(400), [], F_REF)


def pump_params():
    return {"t_ref": 1 / F_REF, "reset_delay_s": LOCK["share_dn"] / F_REF,
            "bleed_fraction": LOCK["share_up"] - LOCK["share_dn"]}


def pump_currents():
    up, dn, bleed = LOCK["up"], LOCK["dn"], LOCK["bleed"]
    return {"idle": -bleed, "up": up - bleed, "reset": up - dn - bleed}


def pump_states(devices):
    """Noise plots of the three states from {device: (idle, up, reset)} densities."""
    states = {}
    for index, state in enumerate(("idle", "up", "reset")):
        data = {"frequency": PUMP_GRID, "onoise_rinput": np.zeros(71)}
        for device, densities in devices.items():
            data[f"onoise_n.{device}"] = np.broadcast_to(densities[index], (71,)).astype(float)
            data[f"onoise_n.{device}_flicker"] = data[f"onoise_n.{device}"] / 2
        data["onoise_spectrum"] = sum(data[f"onoise_n.{device}"] for device in devices)
        states[state] = data
    return states


def pump_devices(shared, up_alone, buffer=(1e-30, 1e-30, 1e-30)):
    """One device a class; shared is a density per ampere, the others are currents' densities."""
    up, dn, bleed = LOCK["up"], LOCK["dn"], LOCK["bleed"]
    quiet = np.full(71, 1e-34)
    slow = np.where(PUMP_GRID < 1e7, 1e-9, 0.0)
    return {
        "xref.xmp0.nsg13_lv_pmos": (bleed**2 * shared, (up - bleed) ** 2 * shared, (up - dn - bleed) ** 2 * shared),
        "xcp.xmna0.nsg13_lv_nmos": (bleed**2 * slow, bleed**2 * slow, (dn + bleed) ** 2 * slow),
        "xcp.xmpa2.nsg13_lv_pmos": (quiet, up_alone, up_alone),
        "xcp.xmna2.nsg13_lv_nmos": (quiet, quiet, np.full(71, 3e-22)),
        "xcp.xmna3.nsg13_lv_nmos": (np.full(71, 5e-22),) * 3,
        "xcp.xmbf0.nsg13_lv_nmos": buffer,
        "xcp.xmh0.nsg13_lv_pmos": (np.full(71, 1e-28),) * 3,
    }


def test_pump_branches_by_class():
    import noise_runs
    slow = np.where(PUMP_GRID < 1e7, 1e-10, 0.0)
    up_alone = np.where(PUMP_GRID < 1e7, 2e-21, 0.0)
    states = pump_states(pump_devices(slow, up_alone))
    got = noise_runs.pump_branches(states, pump_currents(), pump_params(), np.array([1e4, 1e5]))
    assert set(got) == set(noise_runs.PUMP_CLASSES)

    # the shared chain in the lock ratio leaves nothing at low offset, as it would on UP alone
    assert np.all(got["shared"] == 0)
    assert np.allclose(got["up"], LOCK["share_up"] ** 2 * 2e-21, rtol=1e-3, atol=0)
    assert np.allclose(got["dn"], LOCK["share_dn"] * 3e-22, rtol=0.05, atol=0)
    assert np.allclose(got["bleed"], 5e-22, rtol=1e-9, atol=0)

    # the stack to ng feeds DN and the bleed, whose mean current is what the UP pulse balances
    mean = LOCK["dn"] * LOCK["share_dn"] + LOCK["bleed"]
    assert np.allclose(got["dn_bleed"], mean**2 * 1e-9, rtol=0.01, atol=0)


def test_pump_shared_white_noise_through_the_net_window():
    # 64 harmonics keep about 98.5 % of the white noise's bands
    import noise_runs
    up, dn, bleed = LOCK["up"], LOCK["dn"], LOCK["bleed"]
    share_up, share_dn = LOCK["share_up"], LOCK["share_dn"]
    mean_square = ((share_up - share_dn) * (up - bleed) ** 2 + share_dn * (up - dn - bleed) ** 2
                   + (1 - share_up) * bleed**2)
    states = pump_states(pump_devices(np.full(71, 1e-12), np.full(71, 1e-22)))
    got = noise_runs.pump_branches(states, pump_currents(), pump_params(), np.array([1e4, 1e6]))
    assert np.allclose(got["shared"], mean_square * 1e-12, rtol=0.03, atol=0)
    assert np.allclose(got["up"], share_up * 1e-22, rtol=0.03, atol=0)


def test_pump_shared_noise_near_the_reference_frequency():
    # a band about f_ref alone aliases down with the net window's first coefficient, both sides
    import noise_runs
    up, dn = LOCK["up"], LOCK["dn"]
    share_up, share_dn = LOCK["share_up"], LOCK["share_dn"]
    turn = np.exp(-2j * np.pi * share_up)
    first = (up * (1 - turn) - dn * (np.exp(-2j * np.pi * (share_up - share_dn)) - turn)) / (2j * np.pi)
    band = np.where((PUMP_GRID > 0.9e8) & (PUMP_GRID < 1.3e8), 1e-12, 0.0)
    states = pump_states(pump_devices(band, np.full(71, 1e-22)))
    got = noise_runs.pump_branches(states, pump_currents(), pump_params(), np.array([1e4, 1e5]))
    assert np.allclose(got["shared"], 2 * abs(first) ** 2 * 1e-12, rtol=1e-3, atol=0)


@pytest.mark.parametrize("densities, expected", [((4e-28, 1e-28, 1e-28), 4e-28), ((1e-28, 4e-28, 1e-28), 4e-28),
                                                 ((1e-28, 1e-28, 4e-28), 4e-28)])
def test_pump_buffer_takes_its_largest_state(densities, expected):
    import noise_runs
    states = pump_states(pump_devices(np.full(71, 1e-12), np.full(71, 1e-22), densities))
    got = noise_runs.pump_branches(states, pump_currents(), pump_params(), np.array([1e4, 1e6]))
    assert np.allclose(got["buffer"], expected, rtol=1e-9, atol=0)


def test_pump_device_classes():
    import noise_runs
    assert noise_runs.pump_class_of("xcp.xmr0.nsg13_lv_nmos") == "shared"
    assert noise_runs.pump_class_of("xref.xrset.nr1") == "shared"
    assert noise_runs.pump_class_of("xcp.x4.xn0.nsg13_lv_nmos") == "shared"
    assert noise_runs.pump_class_of("xcp.xmpb1.nsg13_lv_pmos") == "dn_bleed"
    assert noise_runs.pump_class_of("xcp.xmsu1.nsg13_lv_pmos") == "up"
    assert noise_runs.pump_class_of("xcp.xmsd0.nsg13_lv_nmos") == "dn"
    assert noise_runs.pump_class_of("xcp.xmsb0.nsg13_lv_nmos") == "bleed"
    for device in ("xcp.xmbf0.nsg13_lv_nmos", "xcp.xmbf9.nsg13_lv_nmos", "xcp.xcd.r1"):
        assert noise_runs.pump_class_of(device) == "buffer"
    assert noise_runs.pump_class_of("xcp.x1.xp0.nsg13_lv_pmos") == "hold"
    assert noise_runs.pump_class_of("onoise_rinput") is None


def test_pump_device_without_a_class_fails():
    import noise_runs
    with pytest.raises(noise_runs.NoiseFailure, match="xcp.xmz9.nsg13_lv_nmos"):
        noise_runs.pump_class_of("xcp.xmz9.nsg13_lv_nmos")
    with pytest.raises(noise_runs.NoiseFailure, match="xcp.xrd0"):
        noise_runs.pump_class_of("xcp.xrd0.nr1")
    with pytest.raises(noise_runs.NoiseFailure, match="xvco.xmt"):
        noise_runs.pump_class_of("xvco.xmt.nsg13_lv_nmos")
    devices = pump_devices(np.full(71, 1e-12), np.full(71, 1e-22))
    devices["xcp.x9.xn0.nsg13_lv_nmos"] = (np.full(71, 1e-24),) * 3
    with pytest.raises(noise_runs.NoiseFailure, match="xcp.x9.xn0"):
        noise_runs.pump_branches(pump_states(devices), pump_currents(), pump_params())


def test_pump_missing_or_garbled_input_fails():
    import noise_runs
    devices = pump_devices(np.full(71, 1e-12), np.full(71, 1e-22))

    def fails(states, currents=None):
        with pytest.raises(noise_runs.NoiseFailure):
            noise_runs.pump_branches(states, currents or pump_currents(), pump_params())

    states = pump_states(devices)
    del states["reset"]
    fails(states)
    currents = pump_currents()
    del currents["idle"]
    fails(pump_states(devices), currents)
    fails(pump_states(devices), {**pump_currents(), "idle": 1e-6})

    # a device total missing in one state, no totals at all, totals short of the whole
    states = pump_states(devices)
    del states["up"]["onoise_n.xcp.xmpa2.nsg13_lv_pmos"]
    fails(states)
    states = pump_states(devices)
    states["idle"] = {"frequency": PUMP_GRID, "onoise_spectrum": states["idle"]["onoise_spectrum"]}
    fails(states)
    states = pump_states(devices)
    states["up"]["onoise_spectrum"] = states["up"]["onoise_spectrum"] * 1.5
    fails(states)
    states = pump_states(devices)
    del states["idle"]["onoise_spectrum"]
    fails(states)

    # a class with no device, and the deck's own input at cp_out
    fewer = dict(devices)
    del fewer["xcp.xmna3.nsg13_lv_nmos"]
    fails(pump_states(fewer))
    states = pump_states(devices)
    states["up"]["onoise_rinput"] = states["up"]["onoise_spectrum"] * 0.001
    states["up"]["onoise_spectrum"] = states["up"]["onoise_spectrum"] * 1.001
    fails(states)
