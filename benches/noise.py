# ------------------------------------------------------------------------------------------------------------
# noise.py  Model bench: ring sensitivity, device noise, pump ripple
# ------------------------------------------------------------------------------------------------------------
import re
import resource
from pathlib import Path

import numpy as np

from benches import measure
from benches.spice import BenchError, ictl_copy, preset_lines, simulate
from model.noise import REFERENCE_FLOOR_DBC

ROOT = Path(__file__).resolve().parent.parent

# nets of the vco brought out for kicks and forced bias points
RING_NODES    = ("p1", "p2", "p3", "p4", "n1", "n2", "n3", "n4")
CONTROL_NODES = ("ctl", "vbn")
PROBE_NETS    = RING_NODES + CONTROL_NODES

# impulse sensitivity run
# 100 steps a cycle in place of 200: at ss with CCM = 1 the kick run then moved rj_ps from 2.502 to 2.515 ps and
# took 75 CPU-s in place of 91 (design failure notes, section 39.3).
ISF_STEPS     = 100
ISF_SETTLE    = 1.0e-9
ISF_REFERENCE = 0.6e-9
KICK_SPACING  = 3
KICKS         = {"p1": 24, "ctl": 4, "vbn": 4}
# About 1 % of p1's swing charge, and a few times more on the larger control nets, so that each kick moves
# the edges by a few hundred fs, far above the run's timing noise and well inside the linear range.
KICK_CHARGE   = {"p1": 30e-18, "ctl": 150e-18, "vbn": 150e-18}
KICK_RISE     = 0.5e-12
KICK_FLAT     = 1.0e-12

# device noise runs
BIAS_POINTS   = 16
NOISE_SWEEP   = "dec 5 1e5 1e10"
PFD_SWEEP     = "dec 5 1e6 1e12"

# pump operating points, VI at the ends and middle of its range
SPUR_VI_SHARES = (0.0, 0.5, 1.0)
PUMP_SHUNT     = 1e9

# the ring's operating point, as in the power run
TARGET_HZ      = 4.8e9

# CPU seconds of each part's ngspice runs in this process
PART_CPU_S = {}


# ------------------------------------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------------------------------------

def probe_vco(netlist):
    """The netlisted vco as subcircuit vcoprobe, with the ring and control nets added to its ports."""
    found = re.search(r"(?ims)^\s*\.subckt\s+vco\s+([^\n]*)\n(.*?)^\s*\.ends\b", netlist)
    if not found:
        raise BenchError("the netlist holds no vco subcircuit")
    body = found[2]
    for net in PROBE_NETS:
        if not re.search(rf"(?im)^\s*n\S*\s.*\b{net}\b", body):
            raise BenchError(f"the vco has no device on net {net}")
    ports = found[1].split("$")[0].split()
    return "\n".join([f".subckt vcoprobe {' '.join(ports + list(PROBE_NETS))}", body.rstrip(), ".ends vcoprobe"])


def probe_instance(body, nets):
    """The ring deck's body with its vco instance swapped for vcoprobe on the given nets."""
    pattern = re.compile(r"(?im)^(x\S*\s+(?:\S+\s+){13})vco\s*$")
    if len(pattern.findall(body)) != 1:
        raise BenchError("the ring deck does not hold exactly one vco instance")
    return pattern.sub(lambda match: match[1] + " ".join(nets) + " vcoprobe", body)


def assemble(title, parts, body, params, lines, control):
    text = [f"* {title}", *(f".include {part}" for part in parts), body]
    text += [f".param {name}={value}" for name, value in params.items()]
    text += list(lines)
    text += [".control", "set wr_singlescale", *control, "quit", ".endc", ".end", ""]
    return "\n".join(text)


# ------------------------------------------------------------------------------------------------------------
# Ring: impulse sensitivity from charge kicks
# ------------------------------------------------------------------------------------------------------------

def kick_schedule(period):
    """Kick times, nets and charges, one kick every KICK_SPACING cycles or a little more.

    The control nets' kicks are spread evenly among p1's and alternate in sign, because a run of like kicks at
    one end of the transient can pass for the fit's slow frequency drift. p1's kicks step evenly through the
    cycle, and each control kick takes the place in the cycle of the kick before it, so no gap is shorter than
    KICK_SPACING cycles. Returns [(net, time, charge)] in time order and the stop time.
    """
    total = sum(KICKS.values())
    controls = [net for net in KICKS if net != "p1"]
    sequence = [controls[index % len(controls)] for index in range(total - KICKS["p1"])]
    slots = {int((index + 0.5) * total / len(sequence)): net for index, net in enumerate(sequence)}
    start = ISF_SETTLE + ISF_REFERENCE
    kicks, share, counts = [], 0.0, {net: 0 for net in KICKS}
    for slot in range(total):
        net = slots.get(slot, "p1")
        if net == "p1":
            share = counts["p1"] / KICKS["p1"]
        sign = 1 if counts[net] % 2 == 0 else -1
        counts[net] += 1
        kicks.append((net, start + (slot * KICK_SPACING + share) * period, sign * KICK_CHARGE[net]))
    if counts != KICKS:
        raise BenchError(f"the kick schedule holds {counts}, not {KICKS}")
    stop = start + (total * KICK_SPACING + 3) * period
    return kicks, stop


def kick_source(net, kicks):
    """A current source into one net's probe port, one pulse a (time, charge)."""
    points = [(0.0, 0.0)]
    for time, charge in kicks:
        amplitude = charge / (KICK_RISE + KICK_FLAT)
        points += [(time, 0.0), (time + KICK_RISE, amplitude), (time + KICK_RISE + KICK_FLAT, amplitude),
                   (time + 2 * KICK_RISE + KICK_FLAT, 0.0)]
    return f"Ikick_{net} 0 pr_{net} PWL(" + " ".join(f"{time:.6e} {amps:.6e}" for time, amps in points) + ")"


def band_levels(code):
    """The band code's four bit sources, as levels of vdd."""
    return [(bit, "{vdd}" if (code >> bit) & 1 else "0") for bit in range(4)]


def probe_preset(vdd):
    """The benches' preset, with the ring nets on the probe's ports, where the deck names them."""
    ring = re.compile(r"v\(xvco\.(" + "|".join(RING_NODES) + r")\)")
    return [ring.sub(r"v(pr_\1)", line) for line in preset_lines(vdd)]


def isf_run(folder, parts, netlist, ccm, vdd, code, vi, frequency):
    """Kick the ring at VI and band code, and return the sensitivities and the bias points over one cycle."""
    period = 1 / frequency
    kicks, stop = kick_schedule(period)
    body = probe_instance((ROOT / "benches" / "model_ring.sp").read_text(), [f"pr_{net}" for net in PROBE_NETS])
    lines = [probe_vco(netlist), f"Vvi vi 0 {vi:.6f}", "Vvp vp vmid 0",
             *(f"Vb{bit} b{bit} 0 {vdd_bit}" for bit, vdd_bit in band_levels(code)), *probe_preset(vdd)]
    for net in KICKS:
        lines.append(kick_source(net, [(time, charge) for name, time, charge in kicks if name == net]))
    step = period / ISF_STEPS
    nodes = " ".join(f"v(pr_{net})" for net in PROBE_NETS)
    control = [f"tran {step:.4e} {stop:.7e} 0 {step:.4e}", f"wrdata isf.txt v(ckp) v(ckn) {nodes} v(ip) v(in)"]
    text = assemble("isf", parts, body, {"ccm": ccm, "code": code}, lines, control)
    simulate(folder, "isf", text)
    wave = measure.read_wrdata(folder / "isf.txt", 4 + len(PROBE_NETS))
    return isf_figures(wave, kicks, period)


def fit_kicks(edges, kick_times, period, recovery=1.0):
    """Edge delay caused by each kick, from one least-squares fit over every clean edge.

    The edges follow t_n = a + T n + d n^2 plus the sum of the delays of the kicks before them, where d takes
    up a slow drift of the ring's frequency. Edges less than recovery cycles after a kick are left out,
    because the ring's swing has not settled there. Returns the delays, in seconds, in kick order.
    """
    edges = np.asarray(edges, float)
    kick_times = np.asarray(kick_times, float)
    if edges.size < 3 * (kick_times.size + 1):
        raise BenchError(f"the kick run gave {edges.size} edges for {kick_times.size} kicks")
    index = np.arange(edges.size, dtype=float)
    since = edges[:, None] - kick_times[None, :]
    clean = ~np.any((since > 0) & (since < recovery * period), axis=1)
    columns = [np.ones_like(index), index, (index / edges.size) ** 2] + [(since[:, k] > 0).astype(float)
                                                                       for k in range(kick_times.size)]
    matrix = np.stack(columns, axis=1)[clean]
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise BenchError("the kicks are too close together to part their delays")
    solution, *_ = np.linalg.lstsq(matrix, edges[clean], rcond=None)
    return solution[3:]


def kick_phases(edges, kick_times, period):
    """Each kick's place in the cycle (0 to 1) after the last edge before it."""
    edges = np.asarray(edges, float)
    phases = []
    for time in kick_times:
        before = edges[edges <= time]
        if before.size == 0:
            raise BenchError("a kick comes before the first edge")
        phases.append(((time - before[-1]) / period) % 1.0)
    return np.array(phases)


def isf_figures(wave, kicks, period):
    time = wave[:, 0]
    differential = wave[:, 1] - wave[:, 2]
    edges = measure.rising_edges(time, differential, 0.0)
    first_kick = min(when for _, when, _ in kicks)
    reference = edges[(edges >= ISF_SETTLE) & (edges < first_kick)]
    if reference.size < 3:
        raise BenchError("the kick run holds under three edges before the first kick")
    measured = float(np.mean(np.diff(reference)))
    if abs(measured / period - 1) > 0.05:
        raise BenchError(f"the ring runs at {1e-9 / measured:.3f} GHz in the kick run, not {1e-9 / period:.3f} GHz")

    # kicks, centred on their charge
    centre = KICK_RISE + KICK_FLAT / 2
    times = np.array([when + centre for _, when, _ in kicks])
    delays = fit_kicks(edges[edges >= ISF_SETTLE], times, measured)
    phases = kick_phases(edges, times, measured)
    sensitivity = {}
    for net in KICKS:
        chosen = [k for k, (name, _, _) in enumerate(kicks) if name == net]
        order = sorted(chosen, key=lambda k: phases[k])
        sensitivity[net] = {"phase": [float(phases[k]) for k in order],
                            "s_per_c": [float(delays[k] / kicks[k][2]) for k in order]}

    # bias points over the last clean cycle before the first kick
    start = reference[-2]
    bias = []
    for share in np.arange(BIAS_POINTS) / BIAS_POINTS:
        when = start + share * measured
        bias.append({"phase": float(share),
                     **{net: float(np.interp(when, time, wave[:, 3 + n])) for n, net in enumerate(PROBE_NETS)}})
    control = {net: measure.window_mean(time, wave[:, 3 + PROBE_NETS.index(net)], reference[0], reference[-1])
               for net in CONTROL_NODES}

    # div2's output into the phase buffers, before the first kick
    inside = (time >= reference[0]) & (time <= reference[-1])
    plus, minus = wave[inside, -2], wave[inside, -1]
    divider = {"common_v": float(np.mean((plus + minus) / 2)),
               "slew_v_per_s": rising_slew(time[inside], plus - minus, 0.0)}
    return {"period_s": measured, "sensitivity": sensitivity, "bias_points": bias, "control_v": control,
            "divider": divider}


# ------------------------------------------------------------------------------------------------------------
# Ring and control: device noise at the cycle's bias points
# ------------------------------------------------------------------------------------------------------------

def spectrum_rows(path):
    """Frequency and noise density (A/rtHz through the unit transresistance) of one wrdata file."""
    data = measure.read_wrdata(path, 1)
    if np.any(data[:, 1] < 0):
        raise BenchError(f"{path} holds a negative noise density")
    return data[:, 0], data[:, 1] ** 2


def device_names(netlist, cell):
    found = re.search(rf"(?ims)^\s*\.subckt\s+{cell}\s+[^\n]*\n(.*?)^\s*\.ends\b", netlist)
    if not found:
        raise BenchError(f"the netlist holds no {cell} subcircuit")
    return [line.split()[0].lower() for line in found[1].splitlines() if line.strip()[:1].lower() in ("n", "r")]


def ring_noise_run(folder, parts, netlist, code, vi, isf):
    """Noise current into p1 at each bias point, and into ctl and vbn, with the bias cell's share of each.

    Every ring net is held at its voltage at that point of the cycle, and ctl and vbn at their cycle means, so
    p1's current holds the noise of its own stage alone. The control nets' currents hold the noise of the
    band legs, transconductors, mirrors and the bias cell.
    """
    nets = [f"f_{net}" for net in PROBE_NETS]
    lines = [probe_vco(netlist),
             ".option rshunt=1e8 gmin=1e-9 itl1=1000 gminsteps=50",
             "Vdd vdd 0 dc {vdd} ac 1", "Vpd pd 0 0",
             *(f"Vb{bit} b{bit} 0 {vdd_bit}" for bit, vdd_bit in band_levels(code)),
             "xbias vdd 0 pd 0 ibv ibp ibd ibb vmid bias", "Cmid vmid 0 {10p*cscale}",
             f"Vvi vi 0 {vi:.6f}", "Vvp vp vmid 0",
             f"xvco vdd 0 vi vp vmid b0 b1 b2 b3 ibv ckp ckn ictl {' '.join(nets)} vcoprobe",
             "Nctlda ictl ictl ctldm 0 nmos_lvt l=21n nfin=8", "Nctldb ctldm ictl 0 0 nmos_lvt l=21n nfin=8",
             "Nctlma vdd ictl ctlmm 0 nmos_lvt l=21n nfin=8", "Nctlmb ctlmm ictl 0 0 nmos_lvt l=21n nfin=8",
             "Cw_ictl ictl 0 {cwire}", "Cw_vmid vmid 0 {3*cwire}"]
    first = isf["bias_points"][0]
    for net in PROBE_NETS:
        level = isf["control_v"][net] if net in CONTROL_NODES else first[net]
        lines += [f"Vf_{net} f_{net} 0 {level:.6f}", f"Hs_{net} s_{net} 0 Vf_{net} 1"]

    bias_devices = device_names(netlist, "bias")
    share = " + ".join(f"onoise_{name[0]}.xbias.{name}^2" for name in bias_devices)
    control = []
    for net in CONTROL_NODES:
        # The last argument (points a summary) makes ngspice keep each device's density.
        control += [f"noise v(s_{net}) vdd {NOISE_SWEEP} 1", "setplot previous",
                    f"let bias_share = ({share}) / onoise_spectrum^2",
                    f"wrdata noise_{net}.txt onoise_spectrum bias_share"]
    for index, point in enumerate(isf["bias_points"]):
        control += [f"alter vf_{net} dc = {point[net]:.6f}" for net in RING_NODES]
        control += [f"noise v(s_p1) vdd {NOISE_SWEEP}", "setplot previous",
                    f"wrdata noise_p1_{index}.txt onoise_spectrum"]
    simulate(folder, "ringnoise", assemble("ringnoise", parts, "", {"code": code}, lines, control))

    result = {"p1": []}
    for index, point in enumerate(isf["bias_points"]):
        frequency, density = spectrum_rows(folder / f"noise_p1_{index}.txt")
        result["p1"].append({"phase": point["phase"], "f_hz": frequency.tolist(), "a2_per_hz": density.tolist()})
    for net in CONTROL_NODES:
        data = measure.read_wrdata(folder / f"noise_{net}.txt", 2)
        share = data[:, 2]
        if np.any(share < 0) or np.any(share > 1 + 1e-6):
            raise BenchError(f"the bias cell's share of {net}'s noise is outside 0 to 1")
        result[net] = {"f_hz": data[:, 0].tolist(), "a2_per_hz": (data[:, 1] ** 2).tolist(),
                       "bias_share": share.tolist()}
    return result


# ------------------------------------------------------------------------------------------------------------
# Pump: static currents over VI's range and noise with both pumps on
# ------------------------------------------------------------------------------------------------------------

def pump_point_run(folder, parts, netlist, vdd, ictl_target):
    """Up, down and idle currents of both pumps at VI's ends and middle, and their noise with both on.

    The switch gates sit at static levels, because these are operating points. VP is held at VMID and VI at
    each level, and the currents into those sources are the pumps' outputs.
    """
    copy, ratio = ictl_copy(netlist)
    levels = [0.2 + share * (vdd - 0.4) for share in SPUR_VI_SHARES]
    lines = [copy,
             f".option rshunt={PUMP_SHUNT:g} gmin=1e-9 itl1=1000 gminsteps=50",
             "Vdd vdd 0 dc {vdd} ac 1", "Vpd pd 0 0", "Vhold0 hold0 0 0", "Vhold1 hold1 0 0", "Vgear gear 0 0",
             "xbias vdd 0 pd 0 ibv ibp ibd ibb vmid bias",
             f"Ictl ctl 0 {ictl_target / ratio:.6e}", "xcopy vdd 0 ictl ctl ictlcopy",
             "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
             "xpump vdd 0 up upb dn dnb gear hold0 hold1 ictl ibp vmid vp vi pump",
             "xfilter vp vi vmid 0 filter",
             "Cw_ictl ictl 0 {cwire}", "Cw_vmid vmid 0 {3*cwire}", "Cw_ctl ctl 0 {cwire}",
             "Vvp vp vmid 0", f"Vvi vi 0 {levels[0]:.6f}",
             "Hs_p s_p 0 Vvp 1", "Hs_i s_i 0 Vvi 1"]
    states = {"up": ("vdd", 0, 0, "vdd"), "down": (0, "vdd", "vdd", 0), "idle": (0, "vdd", 0, "vdd")}
    control = []
    for point, level in enumerate(levels):
        control.append(f"alter vvi dc = {level:.6f}")
        for state, (up, upb, dn, dnb) in states.items():
            for source, value in (("vup", up), ("vupb", upb), ("vdn", dn), ("vdnb", dnb)):
                volts = vdd if value == "vdd" else 0.0
                control.append(f"alter {source} dc = {volts:.6f}")
            control += ["op", f"print i(vvp) i(vvi) v(vp) v(vi) > {state}_{point}.txt"]

    # noise of both pumps switched on, at the middle of VI's range
    control += [f"alter vvi dc = {levels[1]:.6f}", f"alter vup dc = {vdd:.6f}", "alter vupb dc = 0",
                f"alter vdn dc = {vdd:.6f}", "alter vdnb dc = 0"]
    for path in ("p", "i"):
        control += [f"noise v(s_{path}) vdd {NOISE_SWEEP}", "setplot previous",
                    f"wrdata noise_pump_{path}.txt onoise_spectrum"]
    simulate(folder, "pumpnoise", assemble("pumpnoise", parts, "", {}, lines, control))

    # Each held net loses v / PUMP_SHUNT to the simulator's shunt, which is no part of the pump.
    currents = []
    for point, level in enumerate(levels):
        row = {"vi_v": level}
        for state in states:
            values = read_print(folder / f"{state}_{point}.txt", ("i(vvp)", "i(vvi)", "v(vp)", "v(vi)"))
            row[state] = {"p": values["i(vvp)"] + values["v(vp)"] / PUMP_SHUNT,
                          "i": values["i(vvi)"] + values["v(vi)"] / PUMP_SHUNT}
        currents.append(row)
    noise = {}
    for path in ("p", "i"):
        frequency, density = spectrum_rows(folder / f"noise_pump_{path}.txt")
        noise[path] = {"f_hz": frequency.tolist(), "a2_per_hz": density.tolist()}
    return {"currents": currents, "noise": noise}


def read_print(path, names):
    """Values of an ngspice print of operating-point vectors, one 'name = value' a line."""
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error}") from None
    values = {}
    for name in names:
        found = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not found:
            raise BenchError(f"{path} gives no value for {name}")
        try:
            values[name] = float(found[1])
        except ValueError:
            raise BenchError(f"{path} gives '{found[1]}' for {name}, not a number") from None
    return values


# ------------------------------------------------------------------------------------------------------------
# PFD: input stages at their switching point
# ------------------------------------------------------------------------------------------------------------

def pfd_input_copy(netlist):
    """The detector's REF input inverters (REF to refb to ckr) as netlisted, with the gates that ckr drives.

    The flip-flop devices on ckr appear as gate loads alone, their other terminals on their own body's rail,
    because the whole detector toggles at the switching level and has no operating point there.
    """
    found = re.search(r"(?ims)^\s*\.subckt\s+pfd\s+[^\n]*\n(.*?)^\s*\.ends\b", netlist)
    if not found:
        raise BenchError("the netlist holds no pfd subcircuit")
    devices = [line.split("$")[0].split() for line in found[1].splitlines() if line.strip()[:1].lower() == "n"]
    chosen = [fields for fields in devices if fields[1].lower() in ("refb", "ckr")]
    if sorted(fields[1].lower() for fields in chosen) != ["ckr", "ckr", "refb", "refb"]:
        raise BenchError("the pfd's REF input is not two inverters driving refb and ckr")
    loads = []
    for fields in devices:
        if fields[2].lower() == "ckr" and fields not in chosen:
            rail = fields[4]
            loads.append(" ".join([fields[0] + "_load", rail, "ckr", rail, rail, *fields[5:]]))
    if not loads:
        raise BenchError("nothing in the pfd is clocked by ckr")
    return "\n".join([".subckt pfdinput VDD VSS REF ckr", *(" ".join(fields) for fields in chosen), *loads,
                      "Cw_refb refb VSS {cwire}", "Cw_ckr ckr VSS {cwire}", ".ends pfdinput"])


def pfd_noise_run(folder, parts, netlist, vdd):
    """Noise of the detector's REF input stages at their switching level, referred to REF.

    REF comes through the bench's 200 ohm source. Returns the input-referred density and the frequency where
    the gain from REF to ckr falls to 1, because the stages no longer amplify noise above it.
    """
    lines = [".option rshunt=1e9 gmin=1e-9 itl1=1000 gminsteps=50", "Vdd vdd 0 {vdd}",
             pfd_input_copy(netlist), "Vref refsrc 0 0", "Rref refsrc ref 200", "Cw_ref ref 0 {cwire}",
             "xinput vdd 0 ref ckr pfdinput"]
    density, level = switching_noise(folder, parts, vdd, "pfd", lines, 3, f"vref 0 {vdd:.4f} 0.0005", "v(ckr)",
                                     "detector's input")
    return density | {"trip_v": level}


# ------------------------------------------------------------------------------------------------------------
# Phase buffer: input stage at its switching point
# ------------------------------------------------------------------------------------------------------------

def buffer_noise_run(folder, parts, vdd, common):
    """Noise of one phase buffer at its switching point, referred to its differential input.

    The buffer takes its IBB from the bias cell and drives four samplers and their wire, as on the power deck.
    Its input sits at div2's common level, and the differential input that puts OUT at vdd/2 comes from a
    sweep in a first run. Returns the input-referred density and the frequency where the gain falls to 1.
    """
    lines = [".option rshunt=1e9 gmin=1e-9 itl1=1000 gminsteps=50", "Vdd vdd 0 {vdd}", "Vsamp vdd_samp 0 {vdd}",
             "Vpd pd 0 0", "Vdp datap 0 0.40", "Vdn datan 0 0.35",
             "xbias vdd 0 pd 0 ibv ibp ibd ibb vmid bias", "Cmid vmid 0 {10p*cscale}",
             f"Vcm cm 0 {common:.6f}", "Vdiff inp cm 0",
             "xbuf vdd 0 inp cm ibb out cml2cmos",
             *(f"xs{name} vdd_samp 0 out datap datan s{name}p s{name}n sampler" for name in "abcd"),
             "Cw_ibb ibb 0 {6*cwire}", "Cw_vmid vmid 0 {3*cwire}", "Cw_inp inp 0 {3*cwire}", "Cw_cm cm 0 {3*cwire}",
             "Cw_out out 0 {10*cwire}",
             *(f"Cw_s{name}{side} s{name}{side} 0 {{cwire}}" for name in "abcd" for side in "pn")]
    density, level = switching_noise(folder, parts, vdd, "buffer", lines, 9, "vdiff -0.1 0.1 0.0002", "v(out)",
                                     "phase buffer")
    return density | {"offset_v": level}


def switching_noise(folder, parts, vdd, stem, lines, source, sweep, output, name):
    """Input-referred noise of a stage at the input level that puts its output at vdd/2.

    A DC sweep of the source on lines[source] finds that level, and the source is then set there with an AC
    drive for the .noise run. Returns the density from referred_noise and the level.
    """
    words = lines[source].split()
    control = [f"dc {sweep}", f"wrdata {stem}_dc.txt {output}"]
    simulate(folder, f"{stem}dc", assemble(f"{stem}dc", parts, "", {}, lines, control))
    data = measure.read_wrdata(folder / f"{stem}_dc.txt", 1)
    level = measure.rising_edges(data[:, 0], data[:, 1], vdd / 2)
    if level.size != 1:
        raise BenchError(f"{output} crosses vdd/2 {level.size} times over the {name} sweep")

    lines = lines[:source] + [" ".join(words[:3]) + f" dc {level[0]:.6f} ac 1"] + lines[source + 1:]
    control = [f"noise {output} {words[0].lower()} {PFD_SWEEP}", "setplot previous",
               f"wrdata {stem}_noise.txt inoise_spectrum onoise_spectrum"]
    simulate(folder, f"{stem}noise", assemble(f"{stem}noise", parts, "", {}, lines, control))
    return referred_noise(folder / f"{stem}_noise.txt", name), float(level[0])


def referred_noise(path, name):
    """Input-referred density of a noise run, and the frequency where its gain falls to 1."""
    data = measure.read_wrdata(path, 2)
    frequency, referred, output = data[:, 0], data[:, 1] ** 2, data[:, 2] ** 2
    gain = output / np.maximum(referred, 1e-300)
    falling = np.nonzero(gain < 1)[0]
    if falling.size == 0 or falling[0] == 0:
        raise BenchError(f"the {name}'s gain does not fall to 1 within the noise sweep")
    edge = falling[0]
    bandwidth = float(np.exp(np.interp(0.0, np.log(gain[[edge, edge - 1]]), np.log(frequency[[edge, edge - 1]]))))
    return {"f_hz": frequency.tolist(), "v2_per_hz": referred.tolist(), "bandwidth_hz": bandwidth}


def rising_slew(time, volts, level):
    """Mean slope (V/s) of a signal's rising crossings of level, from the samples either side of each."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    index = np.nonzero((volts[:-1] < level) & (volts[1:] >= level))[0]
    if index.size == 0:
        raise BenchError(f"the signal never rises through {level:.3f} V")
    return float(np.mean((volts[index + 1] - volts[index]) / (time[index + 1] - time[index])))


# ------------------------------------------------------------------------------------------------------------
# All noise and ripple inputs
# ------------------------------------------------------------------------------------------------------------

def operating_band(params):
    """Band and VI at which the ring runs at TARGET_HZ, the band nearest it with VI at VMID."""
    from model.ring import Ring
    ring = Ring(params)
    vi_points = params["ring"]["vi_v"]
    reaching = [(abs(np.interp(params["vmid_v"], vi_points, entry["f_hz"]) - TARGET_HZ), entry["band"])
                for entry in params["ring"]["bands"] if ring.solve(entry["band"], TARGET_HZ) is not None]
    if not reaching:
        raise BenchError(f"no band reaches {TARGET_HZ / 1e9} GHz with VI inside its range")
    band = min(reaching)[1]
    vi = ring.solve(band, TARGET_HZ)
    return band, vi, ring.ictl(band, vi)


def noise_inputs(folder, parts, netlist, params):
    """Run every sensitivity, noise and ripple deck at the 4.8 GHz point, and return the model's inputs.

    The pump run of the model bench must already have written the reference input's waveform (pfdinput.txt).
    """
    band, vi, ictl = operating_band(params)
    vdd = params["vdd_v"]

    def timed(part, run, *arguments):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = run(*arguments)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        PART_CPU_S[part] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        return result

    isf = timed("kicks", isf_run, folder, parts, netlist, params["ccm"], vdd, band, vi, TARGET_HZ)
    ring = timed("ring_noise", ring_noise_run, folder, parts, netlist, band, vi, isf)
    pump = timed("pump_points", pump_point_run, folder, parts, netlist, vdd, ictl)
    pfd = timed("pfd_noise", pfd_noise_run, folder, parts, netlist, vdd)
    buffer = timed("buffer_noise", buffer_noise_run, folder, parts, vdd, isf["divider"]["common_v"])
    buffer["slew_v_per_s"] = isf["divider"]["slew_v_per_s"]
    buffer["edge_hz"] = TARGET_HZ / 2
    wave = measure.read_wrdata(folder / "pfdinput.txt", 1)
    pfd["slew_v_per_s"] = rising_slew(wave[:, 0], wave[:, 1], pfd["trip_v"])
    overlap = params["pfd"]["reset_overlap_s"]
    noise = {
        "band": band, "vi_v": vi, "period_s": isf["period_s"],
        "ring": {"nodes": len(RING_NODES), "sensitivity": isf["sensitivity"], "noise_p1": ring["p1"],
                 "noise_ctl": ring["ctl"], "noise_vbn": ring["vbn"]},
        "pump": {"on_s": overlap, **pump["noise"]},
        "pfd": pfd,
        "buffer": buffer,
        "reference_dbc_hz": REFERENCE_FLOOR_DBC,
    }
    return noise, {"overlap_s": overlap, "levels": pump["currents"]}
