# ------------------------------------------------------------------------------------------------------------
# spice.py  ngspice runs and netlisted copies for the benches
# ------------------------------------------------------------------------------------------------------------
import re
import subprocess

FATAL = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|doAnalyses: .*")
OP_FAILED = re.compile(r"operating point could not be simulated|Transient op failed")
OPTION = re.compile(r"(?m)^\.option\s.*$")
SHUNT = re.compile(r"(?m)^\.option\s+rshunt=(\S+)")
KLU = re.compile(r"\s+klu\b")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------------------------------------

def run_deck(folder, name, body):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(body)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    return done.returncode, log.read_text(errors="replace"), log


def time_step(vdd):
    """Maximum transient step of the model bench's ring and power runs at a supply. At ff the first edges after the
    operating point stop some runs at 3 ps with "Timestep too small", on KLU and on the default solver.

    Convergence check, on the loop's preset deck with the previous release's ring against a 1 ps step (bands 0,
    7, 15 and the loop's band at tt, ss and ff): 3 ps read at most 0.087 % low, and 4 ps up to 0.161 % low. It was
    not repeated on the ring's larger output stages. The loop bench no longer takes this step: its decks run at
    2 ps at every corner (design failure notes, section 36)."""
    return "2p" if vdd > 0.72 else "3p"


# Ring preset, one state of the running cycle: the p side alternates low and high from stage 1, the n side is
# its complement, so the edge sits at the stage that swaps its sides. div2's slave starts with QP high and QN at
# its low level, and the start-up's latch detector starts low.
DIV2_LOW = 0.3


def preset_lines(vdd, vco="xvco", qp="qp", qn="qn", ip="ip", in_="in"):
    """.ic lines that start the ring, div2 and the latch detector off their symmetric points (architecture,
    section 2, rule 7). vco is the ring's instance path, qp, qn, ip and in div2's outputs as the deck names them."""
    # The ring's state puts CKP high, so the master senses and holds IP low under QP high. Left free, the master's
    # outputs failed the operating point of single ring bench bands at ss and tt once div2 drove 16-fin pairs.
    ring = [f"v({vco}.p{stage})={vdd * (stage % 2 == 0):g}" for stage in range(1, 5)]
    ring += [f"v({vco}.n{stage})={vdd * (stage % 2 == 1):g}" for stage in range(1, 5)]
    return [".ic " + " ".join(ring),
            f".ic v({qp})={vdd:g} v({qn})={DIV2_LOW:g} v({ip})={DIV2_LOW:g} v({in_})={vdd:g} v({vco}.det)=0"]


def fallbacks(body):
    """Each change that the operating point may need, in turn: the default solver in place of KLU, then shunts
    ten and three times weaker. Yields (what changed, new body)."""
    option = OPTION.search(body)
    if option and KLU.search(option[0]):
        body = body[:option.start()] + KLU.sub("", option[0]) + body[option.end():]
        yield "the default solver in place of KLU", body
    shunt = SHUNT.search(body)
    if shunt:
        for factor in (10, 3):
            weaker = f"{float(shunt[1]) * factor:g}"
            yield f"rshunt={weaker} in place of {shunt[1]}", body[:shunt.start(1)] + weaker + body[shunt.end(1):]


def simulate(folder, name, body, ladder=fallbacks):
    # Runs go one at a time, since signoff already runs a bench a core and more runs only contend for it.
    # The operating point hangs on numerical detail in the bias core and at the MOS capacitors' inner nodes: one
    # deck converged with 1e7 and 1e9 shunts and failed with 1e8, another only with 3e8, and KLU fails on some decks where the default
    # solver converges. A run whose operating point fails is run again with each of the ladder's changes in
    # turn, and says so.
    code, text, log = run_deck(folder, name, body)
    for step, (change, changed) in enumerate(ladder(body)):
        if not OP_FAILED.search(text):
            break
        print(f"note: the operating point of {name} failed, so it was run with {change}")
        code, text, log = run_deck(folder, f"{name}_retry{step + 1}", changed)
    found = FATAL.search(text)
    if code != 0 or found:
        reason = f", {found[0].strip()}" if found else ""
        raise BenchError(f"ngspice failed in {name} (exit {code}{reason}); see {log}")
    return text


# ------------------------------------------------------------------------------------------------------------
# Netlisted copies
# ------------------------------------------------------------------------------------------------------------

def ictl_copy(netlist):
    """A subcircuit holding the vco's ICTL output device and the control diode that feeds it, as netlisted."""
    found = re.search(r"(?ims)^\s*\.subckt\s+vco\s+(.*?)$(.*?)^\s*\.ends\b", netlist)
    if not found:
        raise BenchError("the netlist holds no vco subcircuit")
    devices = [line.split("$")[0].split() for line in found[2].splitlines()
               if line.strip()[:1].lower() == "n"]
    outputs = [fields for fields in devices if fields[1].lower() == "ictl"]
    if len(outputs) != 1:
        raise BenchError(f"the vco has {len(outputs)} devices driving ICTL, not one")
    gate = outputs[0][2]
    diodes = [fields for fields in devices if fields[1] == gate and fields[2] == gate]
    if not diodes:
        raise BenchError(f"the vco has no diode on {gate}, the gate of its ICTL device")

    def stack(top):
        """The device and those stacked under it on the same gate, each drain on the last one's source."""
        chain = [top]
        while True:
            below = [fields for fields in devices
                     if fields[1] == chain[-1][3] and fields[2] == gate and fields not in chain]
            if len(below) != 1:
                return chain
            chain.append(below[0])

    def fins(fields):
        for field in fields:
            if field.lower().startswith("nfin="):
                return float(field.split("=")[1])
        raise BenchError(f"the vco device {fields[0]} gives no fin count")

    ratio = fins(outputs[0]) / sum(fins(fields) for fields in diodes)
    kept = [fields for top in diodes + outputs for fields in stack(top)]
    body = [f".subckt ictlcopy VDD VSS ICTL {gate}", *(" ".join(fields) for fields in kept), ".ends ictlcopy"]
    return "\n".join(body), ratio

