# ------------------------------------------------------------------------------------------------------------
# test_noise_bench.py  Known answers for the kick, noise and ripple measurements
# ------------------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import noise
from benches.spice import BenchError

PERIOD = 1 / 4.8e9

VCO = """* cells
.subckt vco VDD VSS VI VP VMID B0 B1 B2 B3 IBV CKP CKN ICTL
Nctl ctl ctl VDD VDD pmos_lvt l=21n nfin=32  $ sums
Nvbn vbn vbn VSS VSS nmos_lvt l=21n nfin=8
Ninv_p1 p1 n4 tp1 VDD pmos_lvt l=21n nfin=6
Ninv_p2 p2 p1 tp2 VDD pmos_lvt l=21n nfin=6
Ninv_p3 p3 p2 tp3 VDD pmos_lvt l=21n nfin=6
Ninv_p4 p4 p3 tp4 VDD pmos_lvt l=21n nfin=6
Ninv_n1 n1 p4 tn1 VDD pmos_lvt l=21n nfin=6
Ninv_n2 n2 n1 tn2 VDD pmos_lvt l=21n nfin=6
Ninv_n3 n3 n2 tn3 VDD pmos_lvt l=21n nfin=6
Ninv_n4 n4 n3 tn4 VDD pmos_lvt l=21n nfin=6
.ends vco
"""

PFD = """.subckt pfd VDD VSS REF FB UP UPB DN DNB
Nrefbn refb REF VSS VSS nmos_lvt l=21n nfin=1
Nrefbp refb REF VDD VDD pmos_lvt l=21n nfin=1
Nckrn ckr refb VSS VSS nmos_lvt l=21n nfin=2
Nckrp ckr refb VDD VDD pmos_lvt l=21n nfin=2
Nauph2 au ckr aup VDD pmos_lvt l=21n nfin=1
Naukn1 au ckr aun VSS nmos_lvt l=21n nfin=1
.ends pfd
"""


# kicks

def edges_with_kicks(delays, kick_cycles, count=60, drift=0.0):
    index = np.arange(count, dtype=float)
    edges = 1e-9 + index * PERIOD + drift * index ** 2
    kicks = []
    for delay, cycle in zip(delays, kick_cycles):
        kick = 1e-9 + (cycle + 0.3) * PERIOD
        kicks.append(kick)
        edges[edges > kick] += delay
    return edges, np.array(kicks)


def test_fit_kicks_finds_each_delay_in_order():
    edges, kicks = edges_with_kicks([0.3e-12, -0.2e-12, 0.05e-12], [10, 20, 30], drift=2e-17)
    assert noise.fit_kicks(edges, kicks, PERIOD) == pytest.approx([0.3e-12, -0.2e-12, 0.05e-12], abs=1e-16)
    edges, kicks = edges_with_kicks([-0.2e-12, 0.3e-12, 0.05e-12], [10, 20, 30])
    assert noise.fit_kicks(edges, kicks, PERIOD) == pytest.approx([-0.2e-12, 0.3e-12, 0.05e-12], abs=1e-16)


def test_fit_kicks_needs_edges():
    edges, kicks = edges_with_kicks([0.3e-12] * 4, [1, 2, 3, 4], count=8)
    with pytest.raises(BenchError):
        noise.fit_kicks(edges, kicks, PERIOD)


def test_kick_phases():
    edges = 1e-9 + np.arange(10) * PERIOD
    phases = noise.kick_phases(edges, [1e-9 + 2.25 * PERIOD, 1e-9 + 5.75 * PERIOD], PERIOD)
    assert phases == pytest.approx([0.25, 0.75], rel=1e-9, abs=0)
    with pytest.raises(BenchError):
        noise.kick_phases(edges, [0.5e-9], PERIOD)


def test_kick_schedule_steps_through_the_cycle():
    kicks, stop = noise.kick_schedule(PERIOD)
    assert [sum(1 for net, _, _ in kicks if net == name) for name in noise.KICKS] == list(noise.KICKS.values())
    ring = [time for net, time, _ in kicks if net == "p1"]
    offsets = [((time - ring[0]) / PERIOD) % 1 for time in ring]
    assert sorted(offsets) == pytest.approx(np.arange(noise.KICKS["p1"]) / noise.KICKS["p1"], rel=1e-9, abs=1e-9)
    times = [time for _, time, _ in kicks]
    assert times == sorted(times)
    assert min(np.diff(times)) >= noise.KICK_SPACING * PERIOD * (1 - 1e-9)
    assert stop > times[-1] + 2 * PERIOD


def test_kick_schedule_spreads_and_alternates_the_control_kicks():
    kicks, _ = noise.kick_schedule(PERIOD)
    places = [index for index, (net, _, _) in enumerate(kicks) if net != "p1"]
    assert min(places) < len(kicks) / 4 and max(places) > 3 * len(kicks) / 4
    for name in ("ctl", "vbn"):
        signs = [np.sign(charge) for net, _, charge in kicks if net == name]
        assert signs == [1, -1] * (len(signs) // 2)
        assert all(abs(charge) == noise.KICK_CHARGE[name] for net, _, charge in kicks if net == name)


def test_kick_source_keeps_small_currents():
    line = noise.kick_source("p1", [(2e-9, 35e-18)])
    assert line.startswith("Ikick_p1 0 pr_p1 PWL(")
    values = [float(value) for value in line[line.index("(") + 1:-1].split()]
    amps = values[1::2]
    assert max(amps) == pytest.approx(35e-18 / 1.5e-12, rel=1e-6, abs=0)
    charge = np.trapezoid(amps, values[0::2])
    assert charge == pytest.approx(35e-18, rel=1e-6, abs=0)


# decks

def test_probe_vco_brings_out_the_nets():
    text = noise.probe_vco(VCO)
    assert text.splitlines()[0].split()[-10:] == list(noise.PROBE_NETS)
    assert text.splitlines()[0].startswith(".subckt vcoprobe VDD VSS VI")
    with pytest.raises(BenchError):
        noise.probe_vco(VCO.replace("vbn", "vbx"))
    with pytest.raises(BenchError):
        noise.probe_vco("* no vco here")


def test_probe_instance_swaps_one_vco():
    body = "Vdd vdd 0 1\nxvco   vdd 0 vi vp vmid b0 b1 b2 b3 ibv ckp ckn ictl vco\nxdiv2 a b div2\n"
    swapped = noise.probe_instance(body, ["pr_a", "pr_b"])
    assert "xvco   vdd 0 vi vp vmid b0 b1 b2 b3 ibv ckp ckn ictl pr_a pr_b vcoprobe" in swapped
    with pytest.raises(BenchError):
        noise.probe_instance("Vdd vdd 0 1\n", ["pr_a"])


def test_probe_preset_moves_the_ring_nets_to_the_probe_ports():
    text = " ".join(noise.probe_preset(0.665))
    values = dict(__import__("re").findall(r"v\(([^)]+)\)=(\S+)", text))
    assert [float(values[f"pr_p{stage}"]) for stage in range(1, 5)] == [0, 0.665, 0, 0.665]
    assert [float(values[f"pr_n{stage}"]) for stage in range(1, 5)] == [0.665, 0, 0.665, 0]
    assert float(values["qp"]) == 0.665 and float(values["xvco.det"]) == 0
    assert not any(name.startswith("xvco.") and name != "xvco.det" for name in values)


def test_isf_deck_carries_the_preset(tmp_path, monkeypatch):
    decks = {}

    def stop(folder, name, body):
        decks[name] = body
        raise BenchError("stopped after the deck")
    monkeypatch.setattr(noise, "simulate", stop)
    with pytest.raises(BenchError, match="stopped"):
        noise.isf_run(tmp_path, [], VCO, 1, 0.735, 8, 0.35, 4.8e9)
    assert "v(pr_p1)=0 v(pr_p2)=0.735" in decks["isf"] and "v(xvco.det)=0" in decks["isf"]


def test_pfd_input_copy_keeps_the_clock_loads():
    text = noise.pfd_input_copy(PFD)
    assert "Nckrn ckr refb VSS VSS" in text
    assert "Nauph2_load VDD ckr VDD VDD pmos_lvt" in text
    assert "Naukn1_load VSS ckr VSS VSS nmos_lvt" in text
    with pytest.raises(BenchError):
        noise.pfd_input_copy(PFD.replace("Nckrp ckr", "Nckrp ckx"))


# readers

def test_read_print(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("i(vvp) = 3.449e-05\ni(vvi) = -4.57e-06\n")
    assert noise.read_print(path, ("i(vvp)", "i(vvi)")) == {"i(vvp)": 3.449e-05, "i(vvi)": -4.57e-06}
    with pytest.raises(BenchError):
        noise.read_print(path, ("v(vp)",))
    path.write_text("i(vvp) = nothing\n")
    with pytest.raises(BenchError):
        noise.read_print(path, ("i(vvp)",))
    with pytest.raises(BenchError):
        noise.read_print(tmp_path / "missing.txt", ("i(vvp)",))


def test_rising_slew():
    time = np.linspace(0, 100e-12, 101)
    volts = np.clip((time - 20e-12) * 6.65e10, 0, 0.665)
    assert noise.rising_slew(time, volts, 0.33) == pytest.approx(6.65e10, rel=1e-6, abs=0)
    assert noise.rising_slew(time, volts / 2, 0.1) == pytest.approx(3.325e10, rel=1e-6, abs=0)
    with pytest.raises(BenchError):
        noise.rising_slew(time, volts[::-1], 0.33)
    with pytest.raises(BenchError):
        noise.rising_slew(time, np.zeros_like(time), 0.33)


def test_spectrum_rows_squares_the_density(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 1e6 2e-12\n 1e7 1e-12\n")
    frequency, density = noise.spectrum_rows(path)
    assert frequency.tolist() == [1e6, 1e7]
    assert density == pytest.approx([4e-24, 1e-24], rel=1e-9, abs=0)
    path.write_text(" 1e6 2e-12\n")
    with pytest.raises(Exception):
        noise.spectrum_rows(path)


# whole kick run

def kicked_wave(sensitivity, step=1e-12):
    """A kick run's waveform file: the clock delayed by sensitivity[net] times each kick's charge."""
    kicks, stop = noise.kick_schedule(PERIOD)
    centre = noise.KICK_RISE + noise.KICK_FLAT / 2
    time = np.arange(0, stop, step)
    delay = np.zeros_like(time)
    for net, when, charge in kicks:
        delay += np.where(time > when + centre, sensitivity[net] * charge, 0.0)
    clock = 0.3 * np.sin(2 * np.pi * (time - delay) / PERIOD)
    nets = [np.full_like(time, 0.3 + 0.01 * index) for index in range(len(noise.PROBE_NETS))]
    divider = 0.2 * np.sin(np.pi * time / PERIOD)
    wave = np.stack([time, 0.35 + clock, 0.35 - clock, *nets, 0.45 + divider, 0.45 - divider], axis=1)
    return wave, kicks


def test_isf_figures_read_known_sensitivities():
    known = {"p1": 1.2e4, "ctl": 4.5e3, "vbn": -9e3}
    wave, kicks = kicked_wave(known)
    found = noise.isf_figures(wave, kicks, PERIOD)
    for net, value in known.items():
        assert found["sensitivity"][net]["s_per_c"] == pytest.approx([value] * noise.KICKS[net], rel=0.02, abs=0)
    assert found["period_s"] == pytest.approx(PERIOD, rel=1e-4, abs=0)
    assert len(found["bias_points"]) == noise.BIAS_POINTS
    assert found["control_v"]["ctl"] == pytest.approx(0.3 + 0.01 * noise.PROBE_NETS.index("ctl"), rel=1e-9, abs=0)
    assert found["divider"]["common_v"] == pytest.approx(0.45, rel=1e-3, abs=0)
    assert found["divider"]["slew_v_per_s"] > 0


def test_isf_figures_refuse_a_ring_at_the_wrong_frequency():
    wave, kicks = kicked_wave({"p1": 1e4, "ctl": 1e4, "vbn": 1e4})
    with pytest.raises(BenchError):
        noise.isf_figures(wave, kicks, PERIOD * 1.2)


def test_operating_band_meets_the_target():
    from model.params import load
    from model.ring import Ring
    params = load("tests/cases/plant_ss.json")
    band, vi, ictl = noise.operating_band(params)
    assert Ring(params).frequency(band, vi)[0] == pytest.approx(4.8e9, rel=1e-6, abs=0)
    assert ictl > 0
    spread = [abs(np.interp(params["vmid_v"], params["ring"]["vi_v"], entry["f_hz"]) - 4.8e9)
              for entry in params["ring"]["bands"] if Ring(params).solve(entry["band"], 4.8e9) is not None]
    chosen = next(entry for entry in params["ring"]["bands"] if entry["band"] == band)
    assert abs(np.interp(params["vmid_v"], params["ring"]["vi_v"], chosen["f_hz"]) - 4.8e9) == min(spread)


def test_band_levels_set_the_code_bits():
    from benches import noise as bench
    assert bench.band_levels(10) == [(0, "0"), (1, "{vdd}"), (2, "0"), (3, "{vdd}")]
    assert bench.band_levels(5) == [(0, "{vdd}"), (1, "0"), (2, "{vdd}"), (3, "0")]


BIAS = """.subckt bias VDD VSS PD SETTLE IBV IBP IBD IBB VMID
Nset ampout vref VSS VSS nmos_lvt l=21n nfin=5
Rref vref VSS {15.5k*rscale}
* filter
Rfilt ibvd IBV {10k*rscale}
Cfilt IBV VSS {5p*cscale}
.ends bias
"""


def test_bias_devices_include_resistors_and_skip_capacitors():
    assert noise.device_names(BIAS, "bias") == ["nset", "rref", "rfilt"]


def test_bias_devices_need_the_subcircuit():
    with pytest.raises(BenchError):
        noise.device_names(BIAS.replace(".subckt bias", ".subckt biasx"), "bias")
    with pytest.raises(BenchError):
        noise.device_names(BIAS.replace(".ends bias", ""), "bias")
