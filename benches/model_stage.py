# ============================================================================
# model_stage.py  phase-domain model fed by the corner's blocks
# ============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import logic_lock  # noqa: E402
import noise_runs  # noqa: E402
from nermash import model  # noqa: E402

PACKAGE = ROOT / "rtl" / "nermash_pkg.sv"

# ---- loop ----
T_REF           = 8e-9
DIVIDER_LATENCY = 1          # divctl presents p one divider period after the edge that made it

# ---- sweeps ----
RATIO_LOW       = 23.4
RATIO_HIGH      = 24.6
RATIO_STEP      = 0.05
LOCK_RATIOS     = (23.4, 24.0, 24.6)
EDGE_INSIDE     = 0.005      # volts inside the window top for the band-edge case
NEAR            = 2 ** -9     # a word this far from a simple fraction puts its spur near 244 kHz
SPUR_RATIOS     = (24 + NEAR, 24 - NEAR, 23.5, 23.5 + NEAR, 24.5 + NEAR, 24.25, 24.25 + NEAR, 24.125, 24.125 + NEAR)


class StageError(RuntimeError):
    """The model stage cannot give its figures."""


# ============================================================================
# Parameters
# ============================================================================

def parameters(env, parts):
    params = {"corner": env["corner"], "vdd": env["vdd"], "t_ref": T_REF, "divider_latency": DIVIDER_LATENCY,
              **parts, "source": f"blocks.py at corner {env['corner']}"}
    params["sampling_delay_s"] = model.sampling_delay(T_REF, params["reset_delay_s"], params["bleed_fraction"])
    return model.check_params(params)


# ============================================================================
# Bandwidth and margin
# ============================================================================

def window(params):
    low, high = params["vcomp_low_v"], params["vcomp_high_v"]
    return low, 0.5 * (low + high), high


def serving_bands(params, curves, ratio):
    """Bands that hold the ratio inside vcomp's window, with the vtune of each."""
    low, _, high = window(params)
    served = []
    target = ratio / params["t_ref"]
    for band, curve in enumerate(curves):
        if curve(low) <= target <= curve(high):
            served.append((band, curve.vtune_for(target)))
    return served


def ratios():
    count = int(round((RATIO_HIGH - RATIO_LOW) / RATIO_STEP))
    return [RATIO_LOW + k * RATIO_STEP for k in range(count + 1)]


def lock_points(params):
    """(band, vtune, ratio) of every band at its window's ends and centre, and of every ratio of the range
    at each band that holds it inside the window.
    """
    curves = model.curves_of(params)
    points = []
    for band, curve in enumerate(curves):
        for vtune in window(params):
            points.append((band, vtune, curve(vtune) * params["t_ref"]))
    for ratio in ratios():
        served = serving_bands(params, curves, ratio)
        if not served:
            raise StageError(f"no band holds ratio {ratio:.2f} inside vcomp's window")
        points += [(band, vtune, ratio) for band, vtune in served]
    return points


def loop_points(params, table):
    """Loop figures at every lock point, with the pump code that the logic's index rule takes from the table."""
    curves = model.curves_of(params)
    return [model.loop_point(params, band, vtune, model.table_code(ratio, table), ratio, curves)
            for band, vtune, ratio in lock_points(params)]


def bandwidth_figures(points, curves):
    figures = {}
    rows = [("bw_min", "bw_hz", 0), ("bw_max", "bw_hz", 1), ("bw3db_min", "bw3db_hz", 0),
            ("bw3db_max", "bw3db_hz", 1), ("pm_min", "pm_deg", 0)]
    for name, key, which in rows:
        point = model.extremes(points, key)[which]
        scale, unit = (1.0, "deg") if key == "pm_deg" else (1e-6, "mhz")
        figures[f"{name}_{unit}"] = point[key] * scale
        figures[f"{name}_band"] = point["band"]
        figures[f"{name}_vtune_v"] = point["vtune"]
        figures[f"{name}_ratio"] = point["ratio"]
        figures[f"{name}_icp_code"] = point["icp_code"]

    # per band
    for band in range(len(curves)):
        held = [point for point in points if point["band"] == band]
        if not held:
            raise StageError(f"no lock point on band {band}")
        figures[f"bw_band{band}_min_mhz"] = min(point["bw_hz"] for point in held) * 1e-6
        figures[f"bw_band{band}_max_mhz"] = max(point["bw_hz"] for point in held) * 1e-6
        figures[f"pm_band{band}_min_deg"] = min(point["pm_deg"] for point in held)

    gains = [point["kvco"] for point in points]
    figures["curve_residual_max_mhz"] = max(curve.residual() for curve in curves) / 1e6
    figures["kvco_min_mhz_per_v"] = min(gains) / 1e6
    figures["kvco_max_mhz_per_v"] = max(gains) / 1e6
    figures["loop_points"] = len(points)
    return figures


# ============================================================================
# Lock time, through the logic's harness
# ============================================================================

def lock_cases(params):
    """Ratios 23.4, 24.0 and 24.6, and a ratio just inside the window top of the band nearest 3 GHz there."""
    cases = []
    for ratio in LOCK_RATIOS:
        n_int, frac, _ = model.split_ratio(ratio)
        cases.append({"name": f"ratio_{ratio:.1f}".replace(".", "p"), "n_int": n_int, "frac": frac})
    curves = model.curves_of(params)
    top = params["vcomp_high_v"] - EDGE_INSIDE
    edges = [(abs(curve(top) * params["t_ref"] - 24.0), curve(top) * params["t_ref"]) for curve in curves
             if RATIO_LOW <= curve(top) * params["t_ref"] <= RATIO_HIGH]
    if not edges:
        raise StageError("no band's window top lies inside the ratio range")
    n_int, frac, _ = model.split_ratio(min(edges)[1])
    cases.append({"name": "band_edge", "n_int": n_int, "frac": frac})
    return cases


def lock_figures(params_path, params, folder):
    cases = lock_cases(params)
    results = logic_lock.lock_cases(params_path, cases, folder)
    figures, unlocked, times = {}, 0, []
    for case in cases:
        result = results.get(case["name"])
        if result is None:
            raise StageError(f"the lock harness gave no result for case {case['name']}")
        figures[f"lock_{case['name']}_band"] = result["band"]
        figures[f"lock_{case['name']}_icp_code"] = result["icp_code"]
        figures[f"lock_{case['name']}_ratio"] = case["n_int"] + case["frac"] / 2 ** 24
        if result["locked"] and not result["cal_fail"]:
            figures[f"lock_{case['name']}_us"] = result["lock_time_us"]
            times.append(result["lock_time_us"])
        else:
            unlocked += 1
    figures["lock_unlocked_cases"] = unlocked
    # A case that never locks leaves lock_time_us unprinted, so the row has no figure and fails.
    if unlocked == 0:
        figures["lock_time_us"] = max(times)
    return figures


# ============================================================================
# Fractional spur
# ============================================================================

def spur_figures(params, table):
    """Worst spur over the fractional words, with the dither on as the registers reset."""
    curves = model.curves_of(params)
    _, centre, _ = window(params)
    worst = None
    for ratio in SPUR_RATIOS:
        served = serving_bands(params, curves, ratio)
        if not served:
            raise StageError(f"no band holds ratio {ratio:.4f} for the spur run")
        band, _ = min(served, key=lambda item: abs(item[1] - centre))
        level, offset = model.fractional_spur(params, band, model.table_code(ratio, table), ratio, dither=True)
        if worst is None or level > worst[0]:
            worst = (level, offset, ratio, band)
    return {"frac_spur_dbc": worst[0], "frac_spur_offset_khz": worst[1] / 1e3, "frac_spur_ratio": worst[2],
            "frac_spur_band": worst[3]}


# ============================================================================
# Stage
# ============================================================================

def rows(env, folder, params):
    """The model's figures from a corner's parameters, which are saved in folder first."""
    folder = Path(folder)
    params_path = folder / "params.json"
    params = model.save_params(params, params_path)
    table = model.read_table(PACKAGE)

    # The noise runs are ngspice processes of their own, so they go on beside the model's sweeps and lock cases.
    with ThreadPoolExecutor(max_workers=1) as pool:
        noise = pool.submit(noise_runs.jitter, env, folder, params)
        figures = {"sampling_delay_ns": params["sampling_delay_s"] * 1e9}
        figures.update(bandwidth_figures(loop_points(params, table), model.curves_of(params)))
        figures.update(spur_figures(params, table))
        figures.update(lock_figures(params_path, params, folder))
        figures.update(noise.result())
    return figures


def run(env, folder, model_rows=True):
    """Blocks at the corner, then the model's rows unless left to the model bench. Returns (figures, params)."""
    block_figures, parts = blocks.measure(env, folder)
    params = parameters(env, parts)
    if not model_rows:
        return block_figures, model.save_params(params, Path(folder) / "params.json")
    return block_figures | rows(env, folder, params), params
