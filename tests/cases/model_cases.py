# ------------------------------------------------------------------------------------------------------------
# model_cases.py  Writes the made-up model parameter sets
# ------------------------------------------------------------------------------------------------------------
# The sets are plausible but invented, for the model's unit tests and the logic bench. Run from the project
# root with `python tests/cases/model_cases.py` to rewrite tests/cases/model_*.json.
import json
import pathlib

HERE = pathlib.Path(__file__).parent

POWER = {"bias": 1.0e-4, "pfd": 5.0e-5, "pump": 1.0e-4, "vco": 1.5e-3, "div2": 1.5e-3, "buffers": 2.1e-3,
         "div78": 2.0e-4, "samplers": 1.0e-3}


VP = [-0.35, -0.2, -0.1, -0.03, 0.03, 0.1, 0.2, 0.35]


def vp_curve(offset):
    """A VP path that is linear within 30 mV of VMID and compresses by about 6 % at 0.35 V."""
    return round(offset * (1 - 0.6 * max(abs(offset) - 0.03, 0.0) ** 2), 6)


def ring(vi, vmid, f_mid, step, gain, bands=16):
    """Geometric bands with a slightly compressing VI gain, ICTL following f, Kvco_P near 1.6 GHz/V."""
    table = []
    for band in range(bands):
        centre = f_mid * step ** band
        f_hz = [centre * (1 + gain * (v - vmid) - 0.4 * (v - vmid) ** 2) for v in vi]
        table.append({
            "band": band,
            "f_hz": [round(f, 1) for f in f_hz],
            "ictl_a": [round(100e-6 * f / 4.8e9, 12) for f in f_hz],
            "kvco_p_hz_per_v": [round(1.6e9 * (1 + 0.2 * (f / 4.8e9 - 1)), 1) for f in f_hz],
            "vp_curve_v": [vp_curve(offset) for offset in VP],
        })
    return {"vi_v": vi, "vp_v": VP, "bands": table}


def case(corner, vdd, temp, rscale, cscale, f_mid, step, gain, source):
    vi_min, vi_max = 0.2, round(vdd - 0.2, 4)
    vmid = round((vi_min + vi_max) / 2, 5)
    vi = [round(vi_min + (vi_max - vi_min) * k / 6, 5) for k in range(7)]
    return {
        "corner": corner, "ccm": 1, "vdd_v": vdd, "temp_c": temp, "tref_s": 3.3333333e-9,
        "source": source,
        "filter": {"rp_ohm": 20e3 * rscale, "cp_f": 80e-15 * cscale, "ci_f": 5e-12 * cscale,
                   "cm_f": 10e-12 * cscale},
        "vmid_v": vmid, "vi_min_v": vi_min, "vi_max_v": vi_max,
        "vp_min_v": 0.01, "vp_max_v": round(vdd - 0.01, 4),
        "ring": ring(vi, vmid, f_mid, step, gain),
        "pump": {"kp": [0.4, 0.8], "ki": [0.1, 0.4], "mismatch_p": 0.04, "mismatch_i": -0.03,
                 "offset_p_s": [2.0e-12, 1.0e-12], "offset_i_s": [-1.5e-12, -0.5e-12]},
        "pfd": {"reset_overlap_s": 50e-12},
        "div2": {"fmax_hz": 6.5e9},
        "power_w": POWER,
    }


CASES = {
    "model_tt": case("tt", 0.70, 25, 1.0, 1.0, 3.3e9, 1.033, 1.04,
                     "made-up test set, typical-like, from tests/cases/model_cases.py"),
    "model_ss": case("ss", 0.665, 125, 1.2, 1.2, 3.7e9, 1.028, 0.60,
                     "made-up test set, slow-like with R and C at +20 %, from tests/cases/model_cases.py"),
    "model_unreachable": case("tt", 0.70, 25, 1.0, 1.0, 2.6e9, 1.02, 1.04,
                              "made-up test set whose bands all stay below 4.2 GHz, from tests/cases/model_cases.py"),
}

if __name__ == "__main__":
    for name, data in CASES.items():
        (HERE / f"{name}.json").write_text(json.dumps(data, indent=1) + "\n")
