# ============================================================================
# test_model.py  phase-domain model and its parameters
# ============================================================================
import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from nermash import model

DESIGN = Path(__file__).parent / "cases" / "plant_design.json"
T_REF = 8e-9


def design():
    return model.load_params(DESIGN)


def straight(f_mid=3.0e9, gain=64e6):
    """Design parameters with every band a straight line, band 7 at f_mid at 0.6 V and band 0 the highest."""
    params = design()
    vtune = [0.3, 0.45, 0.6, 0.75, 0.9]
    params["curves"] = [{"vtune": vtune,
                         "frequency": [f_mid - 25e6 * (band - 7) + gain * (v - 0.6) for v in vtune]}
                        for band in range(16)]
    return params


PLAN = {"r1": 12.5e3, "c1": 63e-12, "c2": 2.6e-12, "r3": 20e3, "c3": 0.5e-12, "sampling_delay_s": 0.0}
FIRST = {"r1": 13e3, "c1": 61e-12, "c2": 2.5e-12, "r3": 20e3, "c3": 0.5e-12, "sampling_delay_s": 0.0}


# ---- filter ----

def test_filter_matches_the_hand_formula():
    r1, c1, c2, r3, c3 = (PLAN[name] for name in ("r1", "c1", "c2", "r3", "c3"))
    a0 = c1 + c2 + c3
    a1 = c1 * r1 * (c2 + c3) + c3 * r3 * (c1 + c2)
    a2 = c1 * c2 * c3 * r1 * r3
    for f in (1e4, 2e5, 1e6, 5e6, 3e7):
        s = 2j * math.pi * f
        hand = (1 + s * r1 * c1) / (s * (a0 + s * a1 + s * s * a2))
        assert model.filter_impedance(PLAN, f) == pytest.approx(hand, rel=1e-9)


def test_filter_is_the_total_capacitance_at_low_frequency():
    total = PLAN["c1"] + PLAN["c2"] + PLAN["c3"]
    z = model.filter_impedance(PLAN, 100.0)
    assert abs(z) == pytest.approx(1 / (2 * math.pi * 100.0 * total), rel=1e-3)


def test_filter_with_a_leak_is_the_leak_at_low_frequency():
    assert abs(model.filter_impedance(PLAN, 1.0, leak=20e-6)) == pytest.approx(1 / 20e-6, rel=1e-3)
    s = 2j * math.pi * 1e6
    without = model.filter_impedance(PLAN, 1e6) * (1 + s * PLAN["r3"] * PLAN["c3"])
    hand = 1 / (1 / without + 20e-6) / (1 + s * PLAN["r3"] * PLAN["c3"])
    assert model.filter_impedance(PLAN, 1e6, leak=20e-6) == pytest.approx(hand, rel=1e-9)


def test_loop_point_takes_the_pulsed_current_and_the_leak():
    params = straight()
    base = model.loop_point(params, 7, 0.6, 3, 24.0)
    params["icp_pulse_a"] = [0.5 * current for current in params["icp_a"]]
    params["pump_leak_s"] = [0.0] * model.CODES
    half = model.loop_point(model.check_params(params), 7, 0.6, 3, 24.0)
    assert half["bw_hz"] == pytest.approx(0.5 * base["bw_hz"], rel=0.1)
    params["pump_leak_s"] = [20e-6] * model.CODES
    leaky = model.loop_point(model.check_params(params), 7, 0.6, 3, 24.0)
    assert leaky["pm_deg"] > half["pm_deg"]


def test_time_domain_filter_keeps_the_charge():
    params = design()
    caps = np.array([params["c2"], params["c1"], params["c3"]])
    state = model.Filter(params).step(np.full(3, 0.5), 40e-9, 100e-6, False)
    assert np.sum(caps * (state - 0.5)) == pytest.approx(100e-6 * 40e-9, rel=1e-9)
    assert state[0] > state[2] > state[1]


def test_time_domain_filter_follows_its_transfer_function():
    # a pump step's vtune against the inverse transform of Z / s, sampled late enough to be a ramp
    params = design()
    current, h = 50e-6, 5e-6
    state = model.Filter(params).step(np.zeros(3), h, current, False)
    total = params["c1"] + params["c2"] + params["c3"]
    a1 = (params["c1"] * params["r1"] * (params["c2"] + params["c3"])
          + params["c3"] * params["r3"] * (params["c1"] + params["c2"]))
    ramp = current / total * (h + params["r1"] * params["c1"] - a1 / total)
    assert state[2] == pytest.approx(ramp, rel=1e-6)


def test_force_holds_the_filter_at_half_supply():
    params = design()
    state = model.Filter(params).step(np.array([0.0, 0.0, 1.2]), 200e-9, 0.0, True)
    assert np.allclose(state, 0.6, atol=1e-3)


def test_force_presets_c1_through_its_divider():
    # C1 reaches vdd / 2 with the divider's time constant, whatever the switch to cp_out
    params = dict(design(), force_divider_ohm=100.0, force_switch_ohm=1000.0)
    tau = 100.0 * params["c1"]
    state = model.Filter(params).step(np.zeros(3), tau, 0.0, True)
    assert state[1] == pytest.approx(0.6 * (1 - math.exp(-1)), rel=0.05)


# ---- loop gain ----

def test_crossover_of_the_planned_loop():
    f_c, margin = model.crossover(PLAN, 200e-6, 64e6, 24)
    assert f_c == pytest.approx(1.00e6, rel=0.005)
    assert margin == pytest.approx(62.0, abs=0.3)


def test_crossover_and_margin_of_the_first_loop():
    f_c, margin = model.crossover(FIRST, 200e-6, 55e6, 24)
    assert f_c == pytest.approx(0.903e6, rel=0.002)
    assert margin == pytest.approx(62.4, abs=0.2)
    f_high, _ = model.crossover(FIRST, 200e-6, 55e6, 24.6)
    assert f_high == pytest.approx(0.883e6, rel=0.003)


def test_crossover_follows_the_loop_gain():
    base, _ = model.crossover(PLAN, 200e-6, 64e6, 24)
    double, _ = model.crossover(PLAN, 400e-6, 64e6, 24)
    half, _ = model.crossover(PLAN, 200e-6, 64e6, 48)
    assert double > 1.5 * base
    assert half < 0.7 * base


def test_sampling_delay_costs_its_phase():
    _, plain = model.crossover(PLAN, 200e-6, 64e6, 24, delay=0.0)
    f_c, delayed = model.crossover(PLAN, 200e-6, 64e6, 24, delay=4.3e-9)
    assert plain - delayed == pytest.approx(360 * f_c * 4.3e-9, rel=1e-6)


def test_three_db_of_a_first_order_loop_is_its_crossover():
    # C1 large and C2, C3 small leave G = Icp R1 Kvco / (s N) over a wide span
    loop = {"r1": 12.5e3, "c1": 1e-9, "c2": 1e-14, "r3": 100.0, "c3": 1e-14, "sampling_delay_s": 0.0}
    expected = 200e-6 * 12.5e3 * 64e6 / 24 / (2 * math.pi)
    f_c, margin = model.crossover(loop, 200e-6, 64e6, 24)
    assert f_c == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(90, abs=1)
    assert model.bandwidth_3db(loop, 200e-6, 64e6, 24) == pytest.approx(expected, rel=0.02)


def test_three_db_lies_above_the_crossover_with_peaking():
    f_c, _ = model.crossover(PLAN, 200e-6, 64e6, 24, delay=4.3e-9)
    f_3db = model.bandwidth_3db(PLAN, 200e-6, 64e6, 24, delay=4.3e-9)
    assert 1.3 * f_c < f_3db < 2.2 * f_c


def test_a_loop_without_gain_is_refused():
    with pytest.raises(model.ModelError):
        model.crossover(PLAN, 0.0, 64e6, 24)
    with pytest.raises(model.ModelError):
        model.crossover(PLAN, 200e-6, -64e6, 24)


def test_extremes_in_both_orders():
    points = [{"bw_hz": 0.8e6, "band": 2}, {"bw_hz": 1.1e6, "band": 9}, {"bw_hz": 0.95e6, "band": 4}]
    for order in (points, points[::-1]):
        least, greatest = model.extremes(order, "bw_hz")
        assert least["band"] == 2
        assert greatest["band"] == 9
    with pytest.raises(model.ModelError):
        model.extremes([], "bw_hz")


# ---- tuning curve ----

def test_curve_passes_through_its_points_and_keeps_a_line():
    vtune = [0.3, 0.35, 0.45, 0.6, 0.75, 0.85, 0.9]
    line = model.Curve(vtune, [2.9e9 + 70e6 * v for v in vtune])
    for v in (0.2, 0.35, 0.5, 0.6, 0.87, 1.0):
        assert line(v) == pytest.approx(2.9e9 + 70e6 * v, rel=1e-12)
        assert line.slope(v) == pytest.approx(70e6, rel=1e-9)
    assert line.vtune_for(2.9e9 + 70e6 * 0.52) == pytest.approx(0.52, abs=1e-9)


def test_curve_gain_ignores_one_scattered_point():
    vtune = [0.3, 0.35, 0.45, 0.6, 0.75, 0.85, 0.9]
    frequency = [2.9e9 + 70e6 * v for v in vtune]
    frequency[0] -= 0.4e6
    curve = model.Curve(vtune, frequency)
    assert curve.slope(0.35) == pytest.approx(70e6, rel=0.08)
    assert curve(0.3) == frequency[0]
    assert 0.1e6 < curve.residual() < 0.4e6


def test_curve_gain_is_the_local_slope_and_continuous():
    vtune = [0.3, 0.35, 0.45, 0.6, 0.75, 0.85, 0.9]
    bent = model.Curve(vtune, [3e9 + 60e6 * math.tanh(v - 0.6) for v in vtune])
    assert bent(0.52) == pytest.approx(3e9 + 60e6 * math.tanh(-0.08), abs=5e3)
    assert bent.slope(0.6) == pytest.approx(60e6, rel=0.01)
    assert bent.slope(0.6 - 1e-9) == pytest.approx(bent.slope(0.6 + 1e-9), rel=1e-6)
    assert bent.slope(0.9) < bent.slope(0.6)


# ---- parameters ----

def test_design_parameters_load_and_round_trip(tmp_path):
    params = design()
    path = tmp_path / "params.json"
    model.save_params(params, path)
    assert model.load_params(path) == params


@pytest.mark.parametrize("change", [
    lambda p: p.pop("r1"),
    lambda p: p.pop("curves"),
    lambda p: p.update(r1="12.5k"),
    lambda p: p.update(c1=float("nan")),
    lambda p: p.update(c3=-1e-12),
    lambda p: p.update(icp_a=p["icp_a"][:7]),
    lambda p: p.update(divider_latency=1.0),
    lambda p: p.update(vcomp_low_v=0.9),
    lambda p: p.update(c_varactor=1e-12),
    lambda p: p.update(typo_r1=12.5e3),
    lambda p: p["curves"].pop(),
    lambda p: p["curves"][3]["frequency"].reverse(),
    lambda p: p["curves"][5]["vtune"].pop(),
    lambda p: p["curves"][0].update(extra=[1]),
])
def test_garbled_parameters_are_refused(change):
    params = copy.deepcopy(design())
    change(params)
    with pytest.raises(model.ModelError):
        model.check_params(params)


def test_missing_or_garbled_file_is_refused(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_params(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(design())[:-40])
    with pytest.raises(model.ModelError):
        model.load_params(broken)


# ---- lock time ----

def test_lock_time_of_a_known_exponential():
    times = np.arange(0, 20e-6, 1e-9)
    target = 3e9
    frequency = target * (1 + 1e-3 * np.exp(-times / 1e-6))
    assert model.lock_time(times, frequency, target) == pytest.approx(1e-6 * math.log(100), abs=2e-9)
    below = target * (1 - 1e-3 * np.exp(-times / 1e-6))
    assert model.lock_time(times, below, target) == pytest.approx(1e-6 * math.log(100), abs=2e-9)


def test_lock_time_waits_for_the_last_excursion():
    times = np.arange(0, 20e-6, 1e-9)
    ringing = 3e9 * (1 + 1e-3 * np.exp(-times / 1e-6) * np.cos(2 * np.pi * 1e6 * times))
    settled = model.lock_time(times, ringing, 3e9)
    assert settled < 1e-6 * math.log(100) + 1e-9
    late = np.abs(ringing[times >= settled] / 3e9 - 1)
    assert late.max() <= 10e-6
    assert abs(ringing[times < settled][-1] / 3e9 - 1) > 10e-6


def test_lock_time_refuses_a_run_that_never_locks():
    times = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(model.ModelError):
        model.lock_time(times, np.full(len(times), 3.001e9), 3e9)
    with pytest.raises(model.ModelError):
        model.lock_time(times[:10], np.full(9, 3e9), 3e9)
    with pytest.raises(model.ModelError):
        model.lock_time(times[::-1], np.full(len(times), 3e9), 3e9)


# ---- plant ----

def run_loop(plant, cycles, modulus, start=0):
    """Close the loop for a number of reference cycles; return divider edges and cycle frequencies."""
    edges, frequency = [], []
    for k in range(start + 1, start + cycles + 1):
        while True:
            edge = plant.advance(k * T_REF, modulus)
            if edge is None:
                break
            edges.append(edge)
            frequency.append(plant.cycle_frequency)
    return np.array(edges), np.array(frequency)


def locked_plant(params, bleed=True, band=7, ratio=24):
    plant = model.Plant(params, seed=3)
    plant.en, plant.band, plant.icp_code, plant.bleed = True, band, 3, bleed
    plant.preset(0.6)
    run_loop(plant, 80, ratio)
    plant.closed = True
    return plant


def test_plant_locks_on_a_straight_line_with_the_bleed_offset():
    params = straight(f_mid=3.0e9 - 10e6, gain=64e6)
    plant = locked_plant(params)
    edges, frequency = run_loop(plant, 1500, 24, start=80)
    assert frequency[-1] == pytest.approx(3e9, rel=1e-6)
    # vtune at a reference edge sits at the foot of the pump's ripple
    assert plant.vtune == pytest.approx(0.6 + 10e6 / 64e6, abs=6e-3)
    offset = edges[-50:] - np.round(edges[-50:] / T_REF) * T_REF
    assert np.allclose(offset, params["bleed_fraction"] * T_REF, atol=5e-12)


def test_plant_locks_without_the_bleed_at_zero_offset():
    params = straight(f_mid=3.0e9 + 8e6)
    plant = locked_plant(params, bleed=False)
    edges, _ = run_loop(plant, 1500, 24, start=80)
    offset = edges[-50:] - np.round(edges[-50:] / T_REF) * T_REF
    assert np.allclose(offset, 0.0, atol=5e-12)
    assert plant.vtune == pytest.approx(0.6 - 8e6 / 64e6, abs=1e-3)


def test_open_loop_holds_the_filter_and_vcomp_reads_it():
    params = straight()
    plant = model.Plant(params)
    plant.en, plant.band = True, 7
    plant.preset(0.95)
    run_loop(plant, 80, 24)
    assert plant.vtune == pytest.approx(0.95, abs=1e-9)
    assert (plant.hi, plant.lo) == (True, False)
    plant.preset(0.2)
    run_loop(plant, 2, 24, start=80)
    assert (plant.hi, plant.lo) == (False, True)
    assert plant.frequency == pytest.approx(3.0e9 + 64e6 * (0.2 - 0.6), rel=1e-9)


def test_bleed_alone_pulls_vtune_down():
    plant = model.Plant(straight())
    plant.en, plant.bleed = True, True
    plant.preset(0.6)
    run_loop(plant, 100, 24)
    p = plant.params
    current = p["bleed_fraction"] * p["icp_a"][3]
    time = 100 * T_REF - p["bias_start_s"]
    total = p["c1"] + p["c2"] + p["c3"]
    lag = p["c1"] * p["r1"] * (p["c2"] + p["c3"]) + p["c3"] * p["r3"] * (p["c1"] + p["c2"])
    ramp = current / total * (time + p["r1"] * p["c1"] - lag / total)
    assert plant.vtune == pytest.approx(0.6 - ramp, abs=2e-3)


def test_force_presets_vtune_to_half_supply():
    plant = model.Plant(straight())
    plant.en, plant.force = True, True
    run_loop(plant, 100, 24)
    assert plant.vtune == pytest.approx(0.6, abs=1e-3)


def test_no_edges_before_start_or_without_enable():
    params = straight()
    plant = model.Plant(params)
    edges, _ = run_loop(plant, 100, 24)
    assert len(edges) == 0 and plant.frequency == 0.0
    plant.en = True
    edges, _ = run_loop(plant, 100, 24, start=100)
    start = 100 * T_REF + params["bias_start_s"] + params["osc_start_s"]
    assert len(edges) > 0 and edges[0] >= start
    assert plant.hi is False and plant.lo is True


def test_divider_edge_ends_the_modulus():
    params = straight()
    plant = model.Plant(params)
    plant.en, plant.band = True, 7
    plant.preset(0.6)
    plant.advance(1e-6, 24)
    first = plant.advance(2e-6, 20)
    second = plant.advance(2e-6, 20)
    assert second - first == pytest.approx(20 / 3.0e9, rel=1e-9)
    third = plant.advance(2e-6, 28)
    assert third - second == pytest.approx(28 / 3.0e9, rel=1e-9)


def test_stopped_reference_sets_no_up_pulse():
    params = straight(f_mid=2.99e9)
    plant = locked_plant(params)
    run_loop(plant, 300, 24, start=80)
    plant.ref_running = False
    before = plant.vtune
    run_loop(plant, 20, 24, start=380)
    assert plant.vtune < before - 0.05


def test_plant_refuses_bad_controls():
    plant = model.Plant(straight())
    plant.band = 16
    with pytest.raises(model.ModelError):
        plant.advance(1e-9, 24)
    plant.band, plant.icp_code = 0, 8
    with pytest.raises(model.ModelError):
        plant.advance(1e-9, 24)
    plant.icp_code = 3
    with pytest.raises(model.ModelError):
        plant.advance(1e-9, 0)
    plant.advance(2e-9, 24)
    with pytest.raises(model.ModelError):
        plant.advance(1e-9, 24)


# ---- phase step ----

def test_step_response_decays_from_the_step():
    params = straight()
    times, errors = model.step_response(params, 7, 3, 24.0, 0.4e-9, 4e-6)
    assert len(times) == 500
    assert errors[0] == pytest.approx(0.4e-9, abs=20e-12)
    assert np.max(np.abs(errors[-100:])) < 5e-12
    assert errors.min() < 0


def test_step_response_sign_follows_the_step():
    params = straight()
    _, late = model.step_response(params, 6, 3, 24.3, 0.3e-9, 2e-6)
    _, early = model.step_response(params, 6, 3, 24.3, -0.3e-9, 2e-6)
    assert late[0] > 0.25e-9 and early[0] < -0.25e-9
    assert np.argmax(np.abs(late) < 0.05e-9) > 5


def pulsed(params, gain=0.9, leak=20e-6, offset=10e-6):
    params = copy.deepcopy(params)
    params["icp_pulse_a"] = [gain * icp for icp in params["icp_a"]]
    params["pump_leak_s"] = [leak] * 8
    params["pump_offset_a"] = [offset] * 8
    return model.check_params(params)


def test_pulsed_pump_defaults_to_the_dc_pump():
    params = design()
    assert params["icp_pulse_a"] == params["icp_a"]
    assert params["pump_leak_s"] == [0.0] * 8 and params["pump_offset_a"] == [0.0] * 8
    broken = dict(design(), pump_leak_s=[20e-6] * 7)
    with pytest.raises(model.ModelError):
        model.check_params(broken)


def test_filter_leak_settles_at_its_own_voltage():
    params = design()
    state = model.Filter(params).step(np.zeros(3), 100e-6, 10e-6, False, leak=25e-6)
    assert np.allclose(state, 0.4, atol=1e-4)


def test_lock_offset_balances_the_charge():
    params = pulsed(straight())
    vtune = 0.6
    lag = model.lock_offset(params, 3, vtune)
    icp, pulse = params["icp_a"][3], params["icp_pulse_a"][3]
    charge = pulse * lag - params["bleed_fraction"] * icp * T_REF + (10e-6 - 20e-6 * vtune) * T_REF
    assert charge == pytest.approx(0.0, abs=1e-20)
    assert model.lock_offset(design(), 3, vtune) == pytest.approx(params["bleed_fraction"] * T_REF)


def test_pulsed_pump_starts_in_lock_and_damps_the_step():
    plain, leaky = straight(), pulsed(straight(), gain=1.0, leak=30e-6)
    _, still = model.step_response(leaky, 7, 3, 24.0, 0.0, 1e-6)
    assert np.max(np.abs(still)) < 3e-12
    _, before = model.step_response(plain, 7, 3, 24.0, 0.4e-9, 4e-6)
    _, after = model.step_response(leaky, 7, 3, 24.0, 0.4e-9, 4e-6)
    assert np.max(np.abs(after[-50:])) < 5e-12
    assert -after.min() < 0.8 * -before.min()


# ---- spurs ----

def test_phase_spectrum_reads_a_known_line():
    rate = 1e9
    times = np.arange(8192) / rate
    amplitude = 0.01
    frequency, level = model.phase_spectrum(amplitude * np.sin(2 * np.pi * 10e6 * times), rate)
    peak, offset = model.worst_spur(frequency, level, low=1e6)
    assert offset == pytest.approx(10e6, rel=0.01)
    assert peak == pytest.approx(20 * math.log10(amplitude / 2), abs=0.2)


def test_worst_spur_in_both_orders():
    rate = 1e9
    times = np.arange(8192) / rate
    small, large = 0.001 * np.sin(2 * np.pi * 5e6 * times), 0.004 * np.sin(2 * np.pi * 20e6 * times)
    for phase in (small + large, large + small):
        _, offset = model.worst_spur(*model.phase_spectrum(phase, rate), low=1e6)
        assert offset == pytest.approx(20e6, rel=0.01)
    swapped = 0.004 * np.sin(2 * np.pi * 5e6 * times) + 0.001 * np.sin(2 * np.pi * 20e6 * times)
    _, offset = model.worst_spur(*model.phase_spectrum(swapped, rate), low=1e6)
    assert offset == pytest.approx(5e6, rel=0.01)


def test_phase_spectrum_refuses_a_short_or_broken_record():
    with pytest.raises(model.ModelError):
        model.phase_spectrum(np.zeros(10), 1e9)
    with pytest.raises(model.ModelError):
        model.phase_spectrum(np.full(128, np.nan), 1e9)


def test_output_phase_removes_the_carrier():
    times = 5e-6 + np.arange(8192) * 1e-9
    cycles = 3e9 * times + 0.002 * np.sin(2 * np.pi * 5e6 * times)
    phase = model.output_phase(times, cycles)
    assert abs(np.polyfit(times, phase, 1)[0]) < 1e-3
    level, offset = model.worst_spur(*model.phase_spectrum(phase, 1e9), low=1e6)
    assert offset == pytest.approx(5e6, rel=0.01)
    assert level == pytest.approx(20 * math.log10(np.pi * 0.002), abs=0.3)


def test_fractional_spur_of_an_integer_ratio_is_low():
    level, _ = model.fractional_spur(straight(), 7, 3, 24.0, cycles=1024)
    assert level < -100


# ---- modulator in the loop ----

def test_split_ratio_rounds_to_the_word():
    assert model.split_ratio(24.0) == (24, 0, 24.0)
    n_int, frac, exact = model.split_ratio(23.4)
    assert (n_int, frac) == (23, 6710886)
    assert exact == pytest.approx(23.4, abs=1e-7)
    assert model.split_ratio(24.99999999)[:2] == (25, 0)


def test_modulus_sequence_averages_the_ratio_and_honours_latency():
    params = design()
    n_int, frac, exact = model.split_ratio(24.3)
    moduli = model.modulus_sequence(params, n_int, frac, 4000)
    assert np.mean(moduli) == pytest.approx(exact, abs=2e-3)
    assert set(np.unique(moduli)) <= set(range(21, 29))
    early = model.modulus_sequence(dict(params, divider_latency=0), n_int, frac, 50)
    assert np.array_equal(early[1:], moduli[:49]) or np.array_equal(early[:-1], moduli[1:50])


# ---- pump table ----

PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "nermash_pkg.sv"


def test_table_parser_reads_the_real_package():
    table = model.read_table(PACKAGE)
    assert len(table["codes"]) == 16
    assert table["code_bits"] == 3
    assert all(0 <= code <= 7 for code in table["codes"])
    assert table["base"] == round(23.4 * 2 ** 24)
    assert table["step"] == round(1.2 / 16 * 2 ** 24)
    assert table["frac_bits"] == 24


def test_table_entry_15_is_the_leftmost_field(tmp_path):
    text = PACKAGE.read_text()
    fields = ", ".join(f"3'd{k % 8}" for k in range(15, -1, -1))
    line = [line for line in text.splitlines() if "ICP_TABLE_RESET" in line and not line.lstrip().startswith("//")][0]
    copy = tmp_path / "pkg.sv"
    copy.write_text(text.replace(line, line[:line.index("{") + 1] + fields + "};"))
    assert model.read_table(copy)["codes"] == [k % 8 for k in range(16)]


@pytest.mark.parametrize("garble", [
    lambda line: line.replace("3'd", "", 1).replace(",", "", 1),
    lambda line: line.replace("3'd", "3'd9", 1),
    lambda line: line.replace("3'd", "2'd", 1),
    lambda line: line.replace("ICP_ENTRIES * ICP_CODE_BITS - 1", "44"),
    lambda line: line.replace("ICP_CODE_BITS - 1", "ICP_CODE_BITS - 2"),
    lambda line: line.replace("ICP_TABLE_RESET = {", "ICP_TABLE_RESET = {3'd0, "),
    lambda line: line.replace("};", ""),
    lambda line: line + "\n" + line,
    lambda line: "// " + line,
])
def test_garbled_table_is_refused(tmp_path, garble):
    text = PACKAGE.read_text()
    line = [line for line in text.splitlines() if "ICP_TABLE_RESET" in line and not line.lstrip().startswith("//")][0]
    copy = tmp_path / "pkg.sv"
    copy.write_text(text.replace(line, garble(line)))
    with pytest.raises(model.ModelError):
        model.read_table(copy)


def test_table_without_its_constants_is_refused(tmp_path):
    copy = tmp_path / "pkg.sv"
    copy.write_text(PACKAGE.read_text().replace("ICP_INDEX_STEP", "ICP_STEP"))
    with pytest.raises(model.ModelError):
        model.read_table(copy)
    with pytest.raises(model.ModelError):
        model.read_table(tmp_path / "absent.sv")


def test_table_index_follows_the_rule():
    table = {"codes": list(range(16)), "base": round(23.4 * 2 ** 24), "step": round(1.2 / 16 * 2 ** 24), "frac_bits": 24}
    for ratio, expected in [(23.0, 0), (23.4, 0), (23.47, 0), (23.48, 1), (24.0, 8), (24.59, 15), (24.6, 15), (26.0, 15)]:
        n_int, frac, _ = model.split_ratio(ratio)
        assert model.table_index(table, n_int, frac) == expected, ratio
    assert model.table_code(24.1, table) == 9


def test_code_for_a_ratio_comes_from_the_package():
    table = model.read_table(PACKAGE)
    for ratio in (23.4, 24.0, 24.6):
        n_int, frac, _ = model.split_ratio(ratio)
        assert model.icp_code_for(ratio) == table["codes"][model.table_index(table, n_int, frac)]


# ---- block measurements ----

import sys  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402
import icp_table  # noqa: E402


def filter_table(r1=12.5e3, c1=63e-12, c2=2.6e-12, r3=20e3, c3=0.12e-12, divider=100.0, switch=900.0):
    rows = []
    for f in (1e3, 1e4, 1e5, 1e6, 1e7, 1e8):
        s = 2j * math.pi * f
        ya = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / r3
        yb = 1 / r3 + s * c3
        path = 1 / (1 / switch + 1 / r1)
        yc = 1 / r3 + 1 / (divider + path)
        plate = divider / (divider + path)
        rows.append([f, ya.real, ya.imag, yb.real, yb.imag, yc.real, yc.imag, plate])
    return np.array(rows)


def test_filter_values_of_a_known_network():
    values = blocks.filter_values(filter_table())
    assert values["r1"] == pytest.approx(12.5e3, rel=1e-4)
    assert values["c1"] == pytest.approx(63e-12, rel=1e-4)
    assert values["c2"] == pytest.approx(2.6e-12, rel=1e-3)
    assert values["r3"] == pytest.approx(20e3, rel=1e-6)
    assert values["c3_drawn"] == pytest.approx(0.12e-12, rel=1e-6)
    assert values["force_divider_ohm"] == pytest.approx(100.0, rel=1e-6)
    assert values["force_switch_ohm"] == pytest.approx(900.0, rel=1e-6)
    short = blocks.filter_values(filter_table(r1=1.25e3))
    assert short["r1"] == pytest.approx(1.25e3, rel=1e-3)


def test_filter_values_refuse_a_missing_point_or_a_dead_force():
    with pytest.raises(blocks.BlockError):
        blocks.filter_values(filter_table()[[0, 1, 2, 3, 5]])
    with pytest.raises(blocks.BlockError):
        blocks.filter_values(filter_table(divider=1e12))


def pump_table(up=200e-6, dn=210e-6, bleed=25e-6):
    columns = []
    for code in range(8):
        scale = 1 + 0.08 * code
        columns += [np.full(3, up * scale), np.full(3, -dn * scale), np.full(3, -bleed * scale - 1e-9),
                    np.full(3, -1e-9)]
    return np.column_stack([[0.35, 0.6, 0.85]] + columns)


def test_pump_currents_signs_and_bleed():
    up, dn, bleed = blocks.pump_currents(pump_table())
    assert up[0, 1] == pytest.approx(200e-6)
    assert dn[7, 1] == pytest.approx(210e-6 * 1.56)
    assert bleed[3, 1] == pytest.approx(25e-6 * 1.24)


def test_pump_currents_refuse_a_swapped_source_or_sweep():
    swapped = pump_table()
    swapped[:, [1, 2]] = swapped[:, [2, 1]]
    with pytest.raises(blocks.BlockError):
        blocks.pump_currents(swapped)
    with pytest.raises(blocks.BlockError):
        blocks.pump_currents(pump_table()[:2])


def pulse_log(gain=(180e-6, 300e-6), leak=(22e-6, 20e-6), offset=(13e-6, 14e-6), icp=(200e-6, 350e-6),
              bleed=0.125, missing=None):
    lines = []
    periods = blocks.PULSE_TO - blocks.PULSE_FROM
    for tag, code, lag, hold in blocks.pulse_cases():
        k = blocks.PULSE_CODES.index(code)
        q = gain[k] * lag - bleed * icp[k] * T_REF + (offset[k] - leak[k] * hold) * T_REF
        if tag != missing:
            lines.append(f"q_{tag}               =  {q * periods:.9e} from=  1.0e-08 to=  4.2e-08")
    return "\n".join(lines)


def test_pulse_pump_of_a_known_pump():
    icp = [200e-6 + 150e-6 * code / 7 for code in range(8)]
    parts = blocks.pulse_pump(blocks.pulse_charges(pulse_log()), icp, 0.125)
    assert parts["icp_pulse_a"][0] == pytest.approx(180e-6, rel=1e-6)
    assert parts["icp_pulse_a"][7] == pytest.approx(300e-6, rel=1e-6)
    assert parts["pump_leak_s"][0] == pytest.approx(22e-6, rel=1e-6)
    assert parts["pump_leak_s"][7] == pytest.approx(20e-6, rel=1e-6)
    assert parts["pump_offset_a"][7] == pytest.approx(14e-6, rel=1e-6)
    assert parts["icp_pulse_a"][3] == pytest.approx(icp[3] * (4 / 7 * 180 / 200 + 3 / 7 * 300 / 350), rel=1e-6)
    # a leak of the other sign is read as such, not folded into the gain
    other = blocks.pulse_pump(blocks.pulse_charges(pulse_log(leak=(-5e-6, 22e-6))), icp, 0.125)
    assert other["pump_leak_s"][0] == pytest.approx(-5e-6, rel=1e-6)
    assert other["icp_pulse_a"][0] == pytest.approx(180e-6, rel=1e-6)


def test_pulse_pump_follows_a_geometric_ladder_by_its_dc_current():
    icp = [200e-6 * 1.09 ** code for code in range(8)]
    log = pulse_log(gain=(0.9 * icp[0], 0.9 * icp[7]), leak=(0.1 * icp[0], 0.1 * icp[7]),
                    offset=(0.05 * icp[0], 0.05 * icp[7]), icp=(icp[0], icp[7]))
    parts = blocks.pulse_pump(blocks.pulse_charges(log), icp, 0.125)
    for code in range(8):
        assert parts["icp_pulse_a"][code] == pytest.approx(0.9 * icp[code], rel=1e-6)
        assert parts["pump_leak_s"][code] == pytest.approx(0.1 * icp[code], rel=1e-6)
        assert parts["pump_offset_a"][code] == pytest.approx(0.05 * icp[code], rel=1e-6)
    # a straight line between the two measured codes lies above the ladder in between
    straight = 0.9 * (icp[0] + (icp[7] - icp[0]) * 3 / 7)
    assert straight > 1.03 * parts["icp_pulse_a"][3]


def test_pulse_pump_refuses_a_missing_measure_or_a_wrong_gain():
    icp = [200e-6 + 150e-6 * code / 7 for code in range(8)]
    tag = blocks.pulse_cases()[1][0]
    with pytest.raises(blocks.BlockError):
        blocks.pulse_charges(pulse_log(missing=tag))
    with pytest.raises(blocks.BlockError):
        blocks.pulse_charges(pulse_log().replace(f"q_{tag} ", f"q_{tag} failed "))
    with pytest.raises(blocks.BlockError):
        blocks.pulse_pump(blocks.pulse_charges(pulse_log(gain=(-180e-6, 300e-6))), icp, 0.125)
    with pytest.raises(blocks.BlockError):
        blocks.pulse_pump(blocks.pulse_charges(pulse_log(gain=(400e-6, 300e-6))), icp, 0.125)


def test_reset_delays_read_every_measure():
    lines = []
    for tag, extra in (("a", 0.0), ("b", 1e-9)):
        for line in ("up", "dn"):
            for k in blocks.PULSES:
                width = 300e-12 + (extra if line == "up" else 0.0)
                lines.append(f"w_{line}_{tag}_{k}          =  {width:.6e}")
    together, late_up, late_dn = blocks.reset_delays("\n".join(lines))
    assert together == pytest.approx(300e-12)
    assert late_up == pytest.approx(300e-12)
    assert late_dn == pytest.approx(300e-12)
    with pytest.raises(blocks.BlockError):
        blocks.reset_delays("\n".join(lines[1:]))
    with pytest.raises(blocks.BlockError):
        blocks.reset_delays("\n".join(lines).replace("w_dn_b_2          =  3.000000e-10", "w_dn_b_2 failed"))


def test_detector_pulses_are_found_from_their_own_edge():
    # a flop left set at time zero must not shift the pulse that is measured
    deck = blocks.detector_deck({"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2})
    measures = [line for line in deck.splitlines() if line.startswith("meas tran w_")]
    assert len(measures) == 4 * len(blocks.PULSES)
    for k in blocks.PULSES:
        edge = blocks.T_CLOCK + (k - 1) * blocks.T_REF
        for line in [m for m in measures if m.split()[2].endswith(f"_{k}")]:
            fields = dict(part.split("=") for part in line.split() if "=" in part and not part.startswith("val"))
            assert fields["rise"] == "1" and fields["fall"] == "1"
            assert line.count(f"td={edge - blocks.T_REF / 2:.4e}") == 2


def vcomp_table(high=0.84, low=0.36, vdd=1.2, start=200e-9):
    points, stop = blocks.vcomp_schedule(vdd)
    time = np.arange(0, stop, 50e-12)
    vtune = np.interp(time, [p[0] for p in points], [p[1] for p in points])
    ref = np.where((time % 8e-9) >= 4e-9, vdd, 0.0)
    edges = np.arange(4e-9, stop, 8e-9)
    index = np.searchsorted(edges, time, side="right") - 1
    held = np.where(index >= 0, np.interp(edges[np.maximum(index, 0)], time, vtune), vtune[0])
    hi = np.where(held > high, vdd, 0.0)
    lo = np.where(held < low, vdd, 0.0)
    sense = np.where(time > start, -20e-6, -1e-9)
    # the enable's edge couples a spike of each sign into the current
    sense[(time > 1.0e-9) & (time < 1.1e-9)] = -40e-6
    sense[(time >= 1.1e-9) & (time < 1.2e-9)] = 15e-6
    return np.column_stack([time, vtune, ref, hi, lo, sense])


def test_vcomp_thresholds_of_known_comparators():
    high, low, bias = blocks.vcomp_thresholds(vcomp_table(), 1.2)
    assert high == pytest.approx(0.84, abs=3e-3)
    assert low == pytest.approx(0.36, abs=3e-3)
    assert bias == pytest.approx(199e-9, abs=0.1e-9)
    swapped_high, swapped_low, _ = blocks.vcomp_thresholds(vcomp_table(high=0.82, low=0.38), 1.2)
    assert swapped_high < high and swapped_low > low
    fast_high, fast_low, _ = blocks.vcomp_thresholds(vcomp_table(high=0.89, low=0.37, vdd=1.26), 1.26)
    assert fast_high == pytest.approx(0.89, abs=3e-3)
    assert fast_low == pytest.approx(0.37, abs=3e-3)


def test_vcomp_thresholds_refuse_a_dead_output_or_bias():
    table = vcomp_table()
    table[:, 3] = 0.0
    with pytest.raises(blocks.BlockError):
        blocks.vcomp_thresholds(table, 1.2)
    with pytest.raises(blocks.BlockError):
        blocks.vcomp_thresholds(vcomp_table(start=0.49e-6), 1.2)
    with pytest.raises(blocks.BlockError):
        blocks.vcomp_thresholds(vcomp_table(start=-1.0), 1.2)


def start_table(start=4e-9, swing=0.5):
    time = np.arange(0, blocks.START_STOP, 5e-12)
    envelope = swing * np.clip(np.exp((time - start) / 0.5e-9) / 2, 0, 1)
    wave = envelope * np.sin(2 * np.pi * 3e9 * time)
    table = np.zeros((len(time), 10))
    table[:, 0], table[:, 1], table[:, 2] = time, 0.6 + wave / 2, 0.6 - wave / 2
    return table


def test_oscillator_start_of_a_known_envelope():
    start, swing = blocks.oscillator_start(start_table())
    assert start == pytest.approx(4e-9 - blocks.START_KICK, abs=0.1e-9)
    assert swing == pytest.approx(0.5, rel=0.01)
    with pytest.raises(blocks.BlockError):
        blocks.oscillator_start(start_table(swing=0.05))
    with pytest.raises(blocks.BlockError):
        blocks.oscillator_start(start_table(start=19e-9))


# ---- pump table generator ----

def test_generator_centres_each_entry():
    params = straight()
    table = model.read_table(PACKAGE)
    chosen = icp_table.codes_for([params], table)
    assert [entry for entry, *_ in chosen] == list(range(16))
    for _, _, low, high, _ in chosen:
        assert 0.7e6 < low <= high < 1.3e6


def test_generator_picks_the_code_nearest_the_centre():
    params = straight()
    curves = model.curves_of(params)
    point = [(7, 0.6, 24.0)]
    code, low, high, _ = icp_table.choose([(params, point, curves)])
    below = icp_table.choose([(dict(params, icp_pulse_a=params["icp_pulse_a"][::-1]), point, curves)])[0]
    assert below == 7 - code
    worse = [abs(math.log(model.crossover(params, icp, 64e6, 24.0)[0] / icp_table.CENTRE_HZ))
             for icp in params["icp_pulse_a"]]
    assert worse[code] == min(worse)


def test_generator_keeps_the_worst_corner_nearest_the_centre():
    params = straight()
    curves = model.curves_of(params)
    point = [(7, 0.6, 24.0)]
    low_corner = dict(params, icp_pulse_a=[0.8 * icp for icp in params["icp_pulse_a"]])
    high_corner = dict(params, icp_pulse_a=[1.25 * icp for icp in params["icp_pulse_a"]])
    corners = [(low_corner, point, curves), (high_corner, point, curves)]
    code, low, high, _ = icp_table.choose(corners)

    def worst(code):
        found = [model.crossover(corner, corner["icp_pulse_a"][code], 64e6, 24.0)[0] for corner, *_ in corners]
        return max(math.log(max(found) / icp_table.CENTRE_HZ), math.log(icp_table.CENTRE_HZ / min(found)))

    assert worst(code) == min(worst(k) for k in range(model.CODES))
    assert low < icp_table.CENTRE_HZ < high
    # either corner alone picks another code
    assert icp_table.choose(corners[:1])[0] != code or icp_table.choose(corners[1:])[0] != code


def test_generator_keeps_inside_the_limits_before_the_centre():
    params = straight()
    curves = model.curves_of(params)
    point = [(7, 0.6, 24.0)]
    found = [model.crossover(params, icp, 64e6, 24.0)[0] for icp in params["icp_pulse_a"]]
    centred = min(range(model.CODES), key=lambda code: abs(math.log(found[code] / icp_table.CENTRE_HZ)))
    corners = [(params, point, curves)]
    assert icp_table.choose(corners, limits=(0.1e6, 10e6))[0] == centred

    # the centred code just over the top limit, and just under the bottom one
    over = icp_table.choose(corners, limits=(0.1e6, 0.999 * found[centred]))
    under = icp_table.choose(corners, limits=(1.001 * found[centred], 10e6))
    assert over[0] == centred - 1 and over[2] < 0.999 * found[centred]
    assert under[0] == centred + 1 and under[1] > 1.001 * found[centred]

    # no code fits: the one nearest the limit it misses
    assert icp_table.choose(corners, limits=(0.1e6, 0.5 * min(found)))[0] == 0
    assert icp_table.choose(corners, limits=(2 * max(found), 10 * max(found)))[0] == model.CODES - 1


def test_generator_reads_the_bandwidth_limits(tmp_path):
    assert icp_table.bandwidth_limits() == (pytest.approx(0.7e6), pytest.approx(1.3e6))
    rows = tmp_path / "limits.toml"
    rows.write_text('[[spec]]\nname = "bandwidth_low"\nfigure = "model.bw_min_mhz"\nmin = 0.7\nunit = "MHz"\n')
    with pytest.raises(model.ModelError, match="bandwidth_high"):
        icp_table.bandwidth_limits(rows)
    rows.write_text(rows.read_text() + '[[spec]]\nname = "bandwidth_high"\nmax = 1300\nunit = "kHz"\n')
    with pytest.raises(model.ModelError, match="kHz"):
        icp_table.bandwidth_limits(rows)


def test_generator_rewrites_one_line(tmp_path):
    copy = tmp_path / "pkg.sv"
    copy.write_text(PACKAGE.read_text())
    codes = [k % 8 for k in range(16)]
    copy.write_text(icp_table.rewrite(copy, codes, "a test"))
    assert model.read_table(copy)["codes"] == codes
    once = copy.read_text()
    copy.write_text(icp_table.rewrite(copy, codes, "a test"))
    assert copy.read_text() == once
    assert once.count("benches/icp_table.py") == 1
    assert len(once.splitlines()) == len(PACKAGE.read_text().splitlines())


# ---- leak of C1's top plate ----

def test_plate_settles_where_its_leak_meets_r1():
    params = dict(design(), plate_leak_a=0.9e-6, plate_leak_s=0.7e-6)
    plate = model.plate_voltage(params, 0.7)
    # 0.9 uA less 0.7 uS at the plate, out through R1 to cp_out at 0.7 V
    assert (plate - 0.7) / params["r1"] == pytest.approx(0.9e-6 - 0.7e-6 * plate, rel=1e-9)
    assert plate > 0.7
    # the pump takes the leak away at cp_out, so every node stays put
    start = np.array([0.7, plate, 0.7])
    state = model.Filter(params).step(start, 20e-6, -model.plate_current(params, 0.7), False)
    assert np.allclose(state, start, atol=1e-6)
    drifted = model.Filter(params).step(start, 20e-6, 0.0, False)
    assert drifted[1] > plate + 0.01


def test_plate_leak_of_either_sign_moves_the_lock_offset():
    params = pulsed(straight())
    vtune = 0.6
    base = model.lock_offset(params, 3, vtune)
    into = model.lock_offset(dict(params, plate_leak_a=1e-6), 3, vtune)
    out = model.lock_offset(dict(params, plate_leak_a=-1e-6), 3, vtune)
    shift = 1e-6 * T_REF / params["icp_pulse_a"][3]
    assert into == pytest.approx(base - shift, rel=1e-6)
    assert out == pytest.approx(base + shift, rel=1e-6)


def test_plate_leak_starts_the_step_response_in_lock():
    params = dict(pulsed(straight(), gain=1.0, leak=30e-6), plate_leak_a=1e-6, plate_leak_s=0.5e-6)
    _, still = model.step_response(params, 7, 3, 24.0, 0.0, 1e-6)
    assert np.max(np.abs(still)) < 3e-12


def test_plate_leak_out_of_range_is_refused():
    with pytest.raises(model.ModelError):
        model.check_params(dict(design(), plate_leak_a=1e-3))
    with pytest.raises(model.ModelError):
        model.check_params(dict(design(), plate_leak_s="0.5u"))
