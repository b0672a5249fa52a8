# ------------------------------------------------------------------------------------------------------------
# test_model_bench.py  Known answers for the model bench's measurements
# ------------------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import measure, model, spice

VDD = 0.7


def clock(frequency, stop, step=2e-12, phase=0.0):
    """A differential clock (p - n) with sharpened sine edges, sampled on a slightly uneven grid."""
    time = np.arange(0, stop, step)
    time[1:-1] += step * 0.3 * np.sin(np.arange(1, time.size - 1))
    return time, VDD * np.tanh(3 * np.sin(2 * np.pi * (frequency * time + phase)))


# ring windows

def test_window_frequency_known_clock():
    time, volts = clock(4.8e9, 3e-9)
    assert model.measure.window_frequency(time, volts, 0.5e-9, 2.5e-9) == pytest.approx(4.8e9, rel=1e-4)


def test_window_frequency_tells_two_clocks_apart():
    time, fast = clock(6.0e9, 2e-9)
    _, slow = clock(3.0e9, 2e-9)
    assert measure.window_frequency(time, fast, 0.2e-9, 1.8e-9) == pytest.approx(6.0e9, rel=1e-4)
    assert measure.window_frequency(time, slow, 0.2e-9, 1.8e-9) == pytest.approx(3.0e9, rel=1e-4)


def test_window_frequency_needs_crossings():
    time = np.linspace(0, 1e-9, 500)
    with pytest.raises(measure.MeasureError):
        measure.window_frequency(time, np.full_like(time, 0.3), 0.1e-9, 0.9e-9)


def test_divides_by_two():
    time, ring = clock(5e9, 3e-9)
    _, halved = clock(2.5e9, 3e-9, phase=0.1)
    _, equal = clock(5e9, 3e-9, phase=0.1)
    assert measure.divides_by_two(time, ring, halved, 0.5e-9, 2.5e-9)
    assert not measure.divides_by_two(time, ring, equal, 0.5e-9, 2.5e-9)
    assert not measure.divides_by_two(time, ring, np.full_like(time, 0.2), 0.5e-9, 2.5e-9)
    assert measure.divides_by_two(time, ring, halved, 0.5e-9, 1.2e-9) is None


def test_divider_reach_takes_the_unbroken_range_in_either_order():
    verdicts = [(5.0e9, True), (6.0e9, True), (6.5e9, False), (6.8e9, True)]
    assert model.divider_reach(verdicts) == 6.0e9
    assert model.divider_reach(verdicts[::-1]) == 6.0e9
    with pytest.raises(model.BenchError):
        model.divider_reach([(4.0e9, False), (5.0e9, True)])


def test_vi_for_interpolates_and_refuses_out_of_reach():
    band = {"f_hz": [4.0e9, 4.4e9, 4.8e9, 5.2e9, 5.6e9]}
    points = [0.2, 0.275, 0.35, 0.425, 0.5]
    assert model.vi_for(band, points, 4.6e9) == pytest.approx(0.3125)
    assert model.vi_for(band, points, 5.7e9) is None


def test_vp_sweep_reaches_both_rails():
    assert model.vp_sweep(VDD) == pytest.approx([-0.35, -0.15, 0.15, 0.35])
    assert model.vp_sweep(0.665) == pytest.approx([-0.3325, -0.15, 0.15, 0.3325])


def test_ring_schedule_windows_follow_steps():
    points = [0.2, 0.275, 0.35, 0.425, 0.5]
    codes = [3, 8, 15]
    sweep = model.vp_sweep(VDD)
    vi_steps, vp_steps, code_steps, windows, clamp, stop = model.ring_schedule(points, sweep, codes)
    assert sorted(windows) == codes
    last = 0.0
    for code in codes:
        assert len(windows[code]) == 2 * len(points) + len(sweep)
        assert [offset for _, offset, _, _ in windows[code][:2]] == [model.VP_DITHER, -model.VP_DITHER]
        middle = [offset for index, offset, _, _ in windows[code] if index == 2]
        assert middle == pytest.approx([0.35, 0.15, model.VP_DITHER, -model.VP_DITHER, -0.15, -0.35])
        for index, offset, start, end in windows[code]:
            assert start > last
            last = end
            assert np.interp(start, *zip(*vi_steps)) == pytest.approx(points[index])
            assert np.interp(start, *zip(*vp_steps)) == pytest.approx(offset)
            assert np.interp(end, *zip(*vp_steps)) == pytest.approx(offset)
            assert np.interp(start, *zip(*code_steps)) == code
            assert np.interp(end, *zip(*code_steps)) == code
    assert np.interp(clamp[0], *zip(*vp_steps)) == pytest.approx(0.35)
    assert np.interp(clamp[0], *zip(*vi_steps)) == pytest.approx(0.5)
    assert last < clamp[0] < clamp[1] == stop


def test_ring_schedule_without_band_15_has_no_clamp():
    *_, windows, clamp, stop = model.ring_schedule([0.2, 0.35, 0.5], model.vp_sweep(VDD), [10])
    assert clamp is None and windows[10][-1][3] == pytest.approx(stop)


# means and overlaps

def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1e-9, 101)
    assert measure.window_mean(time, time * 1e9, 0.2e-9, 0.6e-9) == pytest.approx(0.4)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 0.5e-9, 1.5e-9)


def pulse(time, start, stop):
    return VDD * np.clip(np.minimum(time - start, stop - time) / 10e-12 + 0.5, 0, 1)


def test_pulse_overlap_either_order():
    time = np.arange(0, 1e-9, 1e-12)
    early, late = pulse(time, 0.30e-9, 0.40e-9), pulse(time, 0.35e-9, 0.45e-9)
    assert measure.pulse_overlap(time, early, late, VDD / 2, 0.1e-9, 0.9e-9) == pytest.approx(50e-12, abs=0.5e-12)
    assert measure.pulse_overlap(time, late, early, VDD / 2, 0.1e-9, 0.9e-9) == pytest.approx(50e-12, abs=0.5e-12)
    with pytest.raises(measure.MeasureError):
        measure.pulse_overlap(time, early, late, VDD / 2, 0.1e-9, 0.38e-9)


# pump

def pump_wave(slopes_p, slopes_i, zeros, ictl, gear_factor=4.0, misfit=None, ends=(0.012, 0.688)):
    """Pump outputs whose pulse in each window carries slope * error + zero-error charge, 100 ps wide, and VP at
    the given ends of its range while UP or DN is held."""
    _, _, _, windows, stop = model.pump_schedule(VDD)
    time = np.arange(0, stop, 5e-12)
    columns = np.zeros((time.size, 9))
    columns[:, 0] = time
    columns[:, 3] = ictl
    columns[:, 8] = VDD / 2
    for name, level in (("vp_min", ends[0]), ("vp_max", ends[1])):
        start, end = windows[name]
        columns[(time >= start - 0.2e-9) & (time <= end + 10e-12), 8] = level
    for key, (start, _) in windows.items():
        if not isinstance(key, tuple):
            continue
        gear, error = key
        scale = gear_factor if gear else 1.0
        shape = pulse(time, start + 0.4e-9, start + 0.5e-9) / (VDD * 100e-12)
        for column, (up, down), zero in ((1, slopes_p, zeros[0]), (2, slopes_i, zeros[1])):
            slope = up if error > 0 else down
            charge = scale * (slope * error + zero)
            if misfit and (gear, error, column) == misfit:
                charge *= 1.5
            columns[:, column] += charge * shape
    start, stop_overlap = windows["overlap"]
    middle = (start + stop_overlap) / 2
    columns[:, 4] = pulse(time, middle, middle + 60e-12)
    columns[:, 5] = pulse(time, middle + 20e-12, middle + 60e-12)
    columns[:, 6] = -2e-6
    columns[:, 7] = -80e-6
    return columns, windows


def test_pump_schedule_pulses_each_error_in_both_gears():
    ref, fb, gear, windows, stop = model.pump_schedule(VDD)
    errors = sorted(model.PULSE_ERRORS + (0.0,))
    fitted = [error for error in errors if abs(error) <= model.GEAR_FIT_MAX]
    assert len(fitted) == len(errors) - 2
    for state, expected in ((0, errors), (1, fitted)):
        assert sorted(key[1] for key in windows if isinstance(key, tuple) and key[0] == state) == expected
    for (state, error), (start, end) in ((key, span) for key, span in windows.items() if isinstance(key, tuple)):
        rises = {name: [t for t, v in points if start < t < end and v == VDD] for name, points in (("ref", ref),
                                                                                                  ("fb", fb))}
        assert rises["fb"][0] - rises["ref"][0] == pytest.approx(error, abs=1e-15)
        assert np.interp(end, *zip(*gear)) == pytest.approx(VDD * state)
        assert np.interp(start, *zip(*gear)) == pytest.approx(VDD * state)
        assert end <= stop


def test_pulse_fit_known_slopes_in_either_order():
    errors = [20e-12, -20e-12, 50e-12, -50e-12]
    charges = [30e-6 * e + 1e-16 if e > 0 else 25e-6 * e + 1e-16 for e in errors]
    assert model.pulse_fit(errors, charges, 1e-16) == pytest.approx((30e-6, 25e-6, 0.0), abs=1e-12)
    assert model.pulse_fit(errors[::-1], charges[::-1], 1e-16) == pytest.approx((30e-6, 25e-6, 0.0), abs=1e-12)
    with pytest.raises(model.BenchError):
        model.pulse_fit(errors[:3], charges[:3], 1e-16)


def test_pump_figures_known_charges():
    wave, windows = pump_wave((33e-6, 30e-6), (5.5e-6, 5e-6), (0.1e-15, -0.06e-15), 25e-6)
    figures, overlap, power, ends = model.pump_figures(wave, windows, VDD)
    assert figures["kp"] == pytest.approx([1.26, 5.04], rel=1e-3)
    assert figures["ki"] == pytest.approx([0.21, 0.84], rel=1e-3)
    assert figures["mismatch_p"] == pytest.approx(3 / 31.5, rel=1e-3)
    assert figures["mismatch_i"] == pytest.approx(0.5 / 5.25, rel=1e-3)
    assert figures["offset_p_s"] == pytest.approx([0.1e-15 / 31.5e-6] * 2, rel=1e-3)
    assert figures["offset_i_s"] == pytest.approx([-0.06e-15 / 5.25e-6] * 2, rel=1e-3)
    assert overlap == pytest.approx(40e-12, abs=1e-12)
    assert power == pytest.approx({"pfd": 1.4e-6, "pump": 56e-6})
    assert ends == pytest.approx((0.012, 0.688))


def rising(points):
    return [t for (_, before), (t, after) in zip(points, points[1:]) if before == 0.0 and after == VDD]


def test_pump_schedule_holds_up_then_dn_for_the_vp_range():
    ref, fb, gear, windows, stop = model.pump_schedule(VDD)
    (low_start, low_end), (high_start, high_end) = windows["vp_min"], windows["vp_max"]
    assert high_end < low_start and low_end < stop
    # UP from the last REF edge, with no FB edge until the window has passed
    up = rising(ref)[-1]
    assert up < high_start and up > max(edge for edge in rising(fb) if edge < high_start)
    # the next FB edge resets the detector, and the one after it holds DN through the second window
    later = [edge for edge in rising(fb) if edge > up]
    assert len(later) == 2 and high_end < later[0] < later[1] < low_start
    assert low_start - later[1] >= 0.5e-9
    assert np.interp(low_end, *zip(*gear)) == pytest.approx(VDD)


@pytest.mark.parametrize("ends", [(0.3, 0.2), (-0.01, 0.6), (0.05, 0.75)])
def test_pump_figures_refuse_a_vp_range_out_of_order(ends):
    wave, windows = pump_wave((33e-6, 30e-6), (5.5e-6, 5e-6), (0.0, 0.0), 25e-6, ends=ends)
    with pytest.raises(model.BenchError):
        model.pump_figures(wave, windows, VDD)


def test_pump_figures_mismatch_sign_follows_the_stronger_side():
    wave, windows = pump_wave((30e-6, 33e-6), (5e-6, 5.5e-6), (0.0, 0.0), 25e-6)
    figures, _, _, _ = model.pump_figures(wave, windows, VDD)
    assert figures["mismatch_p"] == pytest.approx(-3 / 31.5, rel=1e-3)
    assert figures["mismatch_i"] == pytest.approx(-0.5 / 5.25, rel=1e-3)


def test_pump_figures_refuse_a_dead_path():
    wave, windows = pump_wave((33e-6, 0.0), (5.5e-6, 5e-6), (0.0, 0.0), 25e-6)
    with pytest.raises(model.BenchError):
        model.pump_figures(wave, windows, VDD)


def test_pump_figures_refuse_a_pulse_off_its_line_without_gear():
    wave, windows = pump_wave((33e-6, 30e-6), (5.5e-6, 5e-6), (0.0, 0.0), 25e-6, misfit=(0, -50e-12, 2))
    with pytest.raises(model.BenchError):
        model.pump_figures(wave, windows, VDD)
    wave, windows = pump_wave((33e-6, 30e-6), (5.5e-6, 5e-6), (0.0, 0.0), 25e-6, misfit=(1, -50e-12, 2))
    figures, _, _, _ = model.pump_figures(wave, windows, VDD)
    assert figures["ki"][1] > figures["ki"][0] * 4


def test_gear_fit_leaves_out_the_widest_pulses():
    wide = max(model.PULSE_ERRORS)
    assert wide > model.GEAR_FIT_MAX
    wave, windows = pump_wave((33e-6, 30e-6), (5.5e-6, 5e-6), (0.0, 0.0), 25e-6)
    assert (1, wide) not in windows
    # a GEAR window on a pulse of a quarter of the charge the set's slope gives
    windows[(1, wide)] = windows[(0, wide)]
    figures, _, _, _ = model.pump_figures(wave, windows, VDD)
    assert figures["kp"] == pytest.approx([1.26, 5.04], rel=1e-3)
    wave, windows = pump_wave((33e-6, 30e-6), (5.5e-6, 5e-6), (0.0, 0.0), 25e-6, misfit=(0, wide, 1))
    with pytest.raises(model.BenchError):
        model.pump_figures(wave, windows, VDD)


VCO = """
.subckt vco VDD VSS VI VP VMID B0 B1 B2 B3 IBV CKP CKN ICTL
Nctl ctl ctl VDD VDD pmos_lvt l=21n nfin=32
Nvbnsrc vbn ctl VDD VDD pmos_lvt l=21n nfin=8
Nictl ICTL ctl VDD VDD pmos_lvt l=21n nfin=4
.ends vco
"""


def test_ictl_copy_takes_the_output_device_and_its_diode():
    text, ratio = model.ictl_copy(VCO)
    assert ratio == pytest.approx(4 / 32)
    assert "Nctl ctl ctl VDD VDD pmos_lvt l=21n nfin=32" in text
    assert "Nictl ICTL ctl VDD VDD" in text
    assert "Nvbnsrc" not in text


def test_ictl_copy_keeps_two_high_stacks():
    stacked = """
.subckt vco VDD VSS VI VP VMID B0 B1 B2 B3 IBV CKP CKN ICTL
Nctla ctlm ctl VDD VDD pmos_lvt l=21n nfin=1024
Nctlb ctl ctl ctlm VDD pmos_lvt l=21n nfin=1024
Nvbnsrca vbnm ctl VDD VDD pmos_lvt l=21n nfin=128
Nvbnsrcb vbn ctl vbnm VDD pmos_lvt l=21n nfin=128
Nictla ictlm ctl VDD VDD pmos_lvt l=21n nfin=16
Nictlb ICTL ctl ictlm VDD pmos_lvt l=21n nfin=16
.ends vco
"""
    text, ratio = model.ictl_copy(stacked)
    assert ratio == pytest.approx(1 / 64)
    for name in ("Nctla ctlm", "Nctlb ctl", "Nictla ictlm", "Nictlb ICTL"):
        assert name in text
    assert "Nvbnsrc" not in text


def test_ictl_copy_fails_without_an_output():
    with pytest.raises(model.BenchError):
        model.ictl_copy(VCO.replace("Nictl ICTL", "Nictl other"))
    with pytest.raises(model.BenchError):
        model.ictl_copy("* no vco here\n")


# filter values

FILTER = """
* filter
.subckt filter VP VI VMID VSS
Rp   VP   VMID {21.6k*rscale}
Cp   VP   VMID {77f*cscale}
Ci   VI   VSS  {5p*cscale}
Cm   VMID VSS  {10p*cscale}
.ends filter
"""


def test_filter_values_scaled():
    values = measure.filter_values(FILTER, 1.2, 0.8)
    assert values == pytest.approx({"rp_ohm": 25.92e3, "cp_f": 61.6e-15, "ci_f": 4e-12, "cm_f": 8e-12})


def test_filter_values_by_nets_not_names():
    text = FILTER.replace("Ci   VI   VSS", "Cx   VSS  VI").replace("Rp ", "Rz ")
    assert measure.filter_values(text, 1.0, 1.0)["ci_f"] == pytest.approx(5e-12)


@pytest.mark.parametrize("garble", [
    ("Cm   VMID VSS  {10p*cscale}\n", ""),
    ("{21.6k*rscale}", "{21.6k*rscale*2}"),
    ("{77f*cscale}", "{77f*wscale}"),
    ("{5p*cscale}", "{five*cscale}"),
    ("Rp   VP   VMID", "Rp   VP   VI"),
    ("Ci   VI   VSS  {5p*cscale}", "Ci   VI   VSS  {5p*cscale}\nCi2  VI   VSS  1p"),
    (".subckt filter", ".subckt filter2"),
])
def test_filter_values_garbled(garble):
    with pytest.raises(measure.MeasureError):
        measure.filter_values(FILTER.replace(*garble), 1.0, 1.0)


def test_spice_numbers():
    assert measure.spice_number("21.6k") == pytest.approx(21.6e3)
    assert measure.spice_number("1meg") == pytest.approx(1e6)
    assert measure.spice_number("3m") == pytest.approx(3e-3)
    assert measure.spice_number("77fF") == pytest.approx(77e-15)
    with pytest.raises(measure.MeasureError):
        measure.spice_number("k21")


# power

def test_block_power_sum():
    power = measure.block_power({"vco": -2e-3, "div2": -1e-3}, VDD, ["vco", "div2"])
    assert power == pytest.approx({"vco": 1.4e-3, "div2": 0.7e-3})


def test_block_power_missing_or_reversed_supply_fails():
    with pytest.raises(measure.MeasureError):
        measure.block_power({"vco": -2e-3}, VDD, ["vco", "div2"])
    with pytest.raises(measure.MeasureError):
        measure.block_power({"vco": -2e-3, "div2": 1e-3}, VDD, ["vco", "div2"])


# inputs

def test_corner_values_need_signoff():
    with pytest.raises(model.BenchError):
        model.corner_values({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7"})
    with pytest.raises(model.BenchError):
        model.corner_values({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25",
                             "SIGNOFF_RSCALE": "1", "SIGNOFF_CSCALE": "1", "SIGNOFF_CCM": "2"})
    values = model.corner_values({"SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "125",
                                  "SIGNOFF_RSCALE": "1.2", "SIGNOFF_CSCALE": "1.2", "SIGNOFF_CCM": "0"})
    assert values["ccm"] == 0 and values["rscale"] == 1.2


def test_ring_bands_missing_or_short_run_fails(tmp_path):
    points = [0.2, 0.275, 0.35, 0.425, 0.5]
    with pytest.raises(measure.MeasureError):
        model.ring_bands(tmp_path / "ring.txt", points, [3], VDD)
    time = np.arange(0, 2e-9, 1e-12)
    wave = np.column_stack([time] + [np.sin(2 * np.pi * 4.8e9 * time)] * 6)
    np.savetxt(tmp_path / "ring.txt", wave)
    with pytest.raises(model.BenchError, match="before the last band"):
        model.ring_bands(tmp_path / "ring.txt", points, [3], VDD)


def test_write_case_refuses_a_garbled_set(tmp_path):
    source = tmp_path / "params.json"
    source.write_text('{"corner": "tt", "ccm": 1}\n')
    with pytest.raises(model.BenchError):
        model.write_case(source, tmp_path / "plant_tt.json", "make plant-cases")
    assert not (tmp_path / "plant_tt.json").exists()



def test_ring_bands_read_a_known_ring(tmp_path):
    points = [0.2, 0.275, 0.35, 0.425, 0.5]
    codes = [4, 15]
    vi_steps, vp_steps, code_steps, *_, stop = model.ring_schedule(points, model.vp_sweep(VDD), codes)
    time = np.arange(0, stop + 2e-12, 0.5e-12)
    vi, vp = np.interp(time, *zip(*vi_steps)), np.interp(time, *zip(*vp_steps))
    code = np.interp(time, *zip(*code_steps))
    # a VP path that compresses by 12 % at 0.35 V, and twice as much in band 15
    bend = 1 + (code == 15)
    frequency = 4.0e9 + 0.1e9 * code + 5e9 * (vi - 0.35) + 0.8e9 * (vp - bend * vp ** 3)
    phase = 2 * np.pi * np.cumsum(frequency) * 0.5e-12
    ring, output = np.sin(phase), np.sin(phase / 2)
    wave = np.column_stack([time, ring / 2, -ring / 2, output / 2, -output / 2, 1e-6 * (1 + code), 0.35 + 0 * time])
    np.savetxt(tmp_path / "ring.txt", wave)
    tables, offsets, verdicts, vmid = model.ring_bands(tmp_path / "ring.txt", points, codes, VDD)
    assert offsets == pytest.approx([-0.35, -0.15, -model.VP_DITHER, model.VP_DITHER, 0.15, 0.35])
    assert [table["band"] for table in tables] == codes
    for table, band in zip(tables, codes):
        bend = 2 if band == 15 else 1
        expected = [4.0e9 + 0.1e9 * band + 5e9 * (v - 0.35) for v in points]
        assert table["f_hz"] == pytest.approx(expected, rel=2e-3)
        assert table["kvco_p_hz_per_v"] == pytest.approx([0.8e9] * len(points), rel=0.1)
        assert table["ictl_a"] == pytest.approx([1e-6 * (1 + band)] * len(points), rel=1e-3)
        curve = table["vp_curve_v"]
        assert curve[2:4] == pytest.approx([-model.VP_DITHER, model.VP_DITHER], rel=1e-9)
        for offset, value in zip(offsets, curve):
            assert value == pytest.approx(offset - bend * offset ** 3, abs=0.01)
    assert vmid == pytest.approx(0.35)
    assert all(divided for _, divided in verdicts)


def test_ring_bands_wait_for_a_lagging_ring(tmp_path):
    points = [0.2, 0.275, 0.35, 0.425, 0.5]
    codes = [6]
    vi_steps, vp_steps, code_steps, *_, stop = model.ring_schedule(points, model.vp_sweep(VDD), codes)
    step = 0.5e-12
    time = np.arange(0, stop + 2e-12, step)
    vi, vp = np.interp(time, *zip(*vi_steps)), np.interp(time, *zip(*vp_steps))
    target = 4.5e9 + 3e9 * (vi - 0.35) + 0.6e9 * vp
    # The ring follows its control with a 60 ps lag, as the transistor ring does at ss.
    frequency = np.empty_like(target)
    frequency[0] = target[0]
    decay = np.exp(-step / 60e-12)
    for index in range(1, target.size):
        frequency[index] = target[index] + (frequency[index - 1] - target[index]) * decay
    phase = 2 * np.pi * np.cumsum(frequency) * step
    ring, output = np.sin(phase), np.sin(phase / 2)
    wave = np.column_stack([time, ring / 2, -ring / 2, output / 2, -output / 2, 1e-6 + 0 * time, 0.35 + 0 * time])
    np.savetxt(tmp_path / "ring.txt", wave)
    tables, *_ = model.ring_bands(tmp_path / "ring.txt", points, codes, VDD)
    assert tables[0]["kvco_p_hz_per_v"] == pytest.approx([0.6e9] * len(points), rel=0.05)


def fake_runs(tmp_path, answers):
    bodies = []

    def run(folder, name, body):
        bodies.append((name, body))
        return 0, answers[len(bodies) - 1], tmp_path / f"{name}.log"
    return bodies, run


FAILED_OP = "Error: The operating point could not be simulated successfully."


def test_failed_operating_point_is_run_with_weaker_shunts(tmp_path, monkeypatch, capsys):
    bodies, run = fake_runs(tmp_path, [FAILED_OP, "ok"])
    monkeypatch.setattr(spice, "run_deck", run)
    assert spice.simulate(tmp_path, "power", "* t\n.option rshunt=1e8 gmin=1e-9\n") == "ok"
    assert [name for name, _ in bodies] == ["power", "power_retry1"]
    assert ".option rshunt=1e+09 gmin=1e-9" in bodies[1][1]
    assert "rshunt=1e+09 in place of 1e8" in capsys.readouterr().out


def test_failed_operating_point_drops_klu_first(tmp_path, monkeypatch, capsys):
    bodies, run = fake_runs(tmp_path, [FAILED_OP, FAILED_OP, "ok"])
    monkeypatch.setattr(spice, "run_deck", run)
    assert spice.simulate(tmp_path, "lock", "* t\n.option rshunt=1e9 gmin=1e-9 klu\nR1 a 0 1k\n") == "ok"
    assert [name for name, _ in bodies] == ["lock", "lock_retry1", "lock_retry2"]
    assert ".option rshunt=1e9 gmin=1e-9\n" in bodies[1][1]
    assert ".option rshunt=1e+10 gmin=1e-9\n" in bodies[2][1]
    out = capsys.readouterr().out
    assert "default solver in place of KLU" in out and "rshunt=1e+10 in place of 1e9" in out


def test_converged_run_is_not_repeated(tmp_path, monkeypatch):
    bodies, run = fake_runs(tmp_path, ["ok"])
    monkeypatch.setattr(spice, "run_deck", run)
    assert spice.simulate(tmp_path, "ring", "* t\n.option rshunt=1e8 klu\n") == "ok"
    assert len(bodies) == 1


def test_failed_operating_point_tries_three_times_weaker_shunts_last(tmp_path, monkeypatch, capsys):
    bodies, run = fake_runs(tmp_path, [FAILED_OP, FAILED_OP, "ok"])
    monkeypatch.setattr(spice, "run_deck", run)
    assert spice.simulate(tmp_path, "power", "* t\n.option rshunt=1e8 gmin=1e-9\n") == "ok"
    assert ".option rshunt=1e+09 gmin=1e-9" in bodies[1][1]
    assert ".option rshunt=3e+08 gmin=1e-9" in bodies[2][1]
    assert "rshunt=3e+08 in place of 1e8" in capsys.readouterr().out


@pytest.mark.parametrize("vdd, step", [(0.665, "3p"), (0.7, "3p"), (0.735, "2p")])
def test_time_step_is_finer_only_above_0v72(vdd, step):
    assert spice.time_step(vdd) == step


def test_operating_point_failing_twice_fails(tmp_path, monkeypatch):
    failed = "Error: Transient op failed, timestep too small"
    monkeypatch.setattr(spice, "run_deck", lambda folder, name, body: (0, failed, tmp_path / f"{name}.log"))
    with pytest.raises(model.BenchError, match="power"):
        spice.simulate(tmp_path, "power", "* t\n.option rshunt=1e8\n")


# ring, div2 and latch detector preset

@pytest.mark.parametrize("run", ["ring", "power"])
def test_ring_and_power_decks_carry_the_preset(tmp_path, monkeypatch, run):
    decks = {}

    def stop(folder, name, body):
        decks[name] = body
        raise model.BenchError("stopped after the deck")
    monkeypatch.setattr(model, "simulate", stop)
    with pytest.raises(model.BenchError, match="stopped"):
        if run == "ring":
            model.ring_run(tmp_path, [], 1, 0.665, [0, 15], [0.2, 0.3325, 0.465])
        else:
            model.power_run(tmp_path, [], 0, 0.665, 9, 0.33)
    lines = [line for line in decks[run].splitlines() if line.startswith(".ic ")]
    assert lines == spice.preset_lines(0.665)
