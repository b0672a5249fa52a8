# ------------------------------------------------------------------------------------------------------------
# ctrl_tb.py  Self-checking cases of the control logic
# ------------------------------------------------------------------------------------------------------------
import cocotb

from model import loop as model_loop
from model.params import load
from tb import expect
from tb.harness import (ADDR_BAND_OVR, ADDR_CODE7, ADDR_CODE8, ADDR_COUNT, ADDR_CTRL, ADDR_STATUS,
                        CTRL_AUTO_RECAL, CTRL_CAL_START, CTRL_CCM, CTRL_EN, CTRL_OVERRIDE, CTRL_RATIO8,
                        STATUS_CAL_DONE, STATUS_LOCK, STATUS_LOL, Loop, record)

BIAS_CYCLES    = 32
LOCK_TIMEOUT   = 1200
RELOCK_CYCLES  = 120
GEAR_CYCLES    = 192
SEARCH_LIMIT   = 3000
RELOCK_LIMIT   = 3000
MODEL_SLACK    = 10
HOLD_ERROR_S   = 10e-12
STAY_CYCLES    = 256


def params_of(corner):
    return load(expect.plant_file(corner))


def ctrl_word(ratio, extra=0):
    return CTRL_EN | CTRL_CCM | (CTRL_RATIO8 if ratio == 8 else 0) | extra


async def cold_start(loop, ratio, extra=0):
    """Reset, then start at the ratio with the given control bits."""
    await loop.start()
    if ratio != 8 or extra:
        await loop.write(ADDR_CTRL, ctrl_word(ratio, extra) & ~CTRL_EN)
        await loop.write(ADDR_CTRL, ctrl_word(ratio, extra))


async def lock_up(loop, limit=SEARCH_LIMIT):
    return await loop.wait_for(lambda: loop.output("lock") == 1, limit)


def check(condition, message, failures):
    if not condition:
        failures.append(message)


def finish(dut, failures):
    for message in failures:
        dut._log.error(message)
    assert not failures, f"{len(failures)} checks failed"


# ============================================================================================================
# Reset
# ============================================================================================================
@cocotb.test()
async def reset(dut):
    """Known outputs and register values after reset, and a start-up that waits for the bias."""
    failures = []
    loop = Loop(dut, params_of("tt"))
    await loop.start()

    expected = {ADDR_CTRL: CTRL_EN | CTRL_RATIO8 | CTRL_CCM, ADDR_BAND_OVR: 0, ADDR_CODE7: 0, ADDR_CODE8: 0}
    for address, value in expected.items():
        read = await loop.read(address)
        check(read == value, f"register {address} reads {read} after reset, expected {value}", failures)
    check(loop.output("ccm") == 1 and loop.output("mod") == 1, "reset does not select CCM = 1 and ratio 8",
          failures)

    # bias wait with VI parked
    parked = 0
    for _ in range(BIAS_CYCLES - 8):
        await loop.cycles(1)
        parked += loop.output("pd") == 0 and loop.output("hold") == 1
    check(parked == BIAS_CYCLES - 8, "the bias wait is not spent with pd low and VI parked", failures)

    # settle from reset to the end of the bias wait
    await loop.cycles(300)
    pd_levels = [out["pd"] for out, _ in loop.history]
    settle_levels = [out["settle"] for out, _ in loop.history]
    if 0 in pd_levels and 0 in settle_levels:
        pd_fall, settle_fall = pd_levels.index(0), settle_levels.index(0)
        check(settle_fall - pd_fall == BIAS_CYCLES,
              f"settle falls {settle_fall - pd_fall} cycles after pd, not {BIAS_CYCLES}", failures)
        check(1 not in settle_levels[settle_fall:], "settle rises again during the search", failures)
    else:
        failures.append("pd or settle never falls after reset")

    # reset in the middle of a search
    dut.rst_n.value = 0
    await loop.cycles(3)
    check(loop.output("pd") == 1 and loop.output("settle") == 1 and loop.output("lock") == 0 and
          loop.output("cal_fail") == 0,
          "reset asserted mid-search does not return the outputs to their reset values", failures)
    dut.rst_n.value = 1
    await loop.cycles(200)

    check(loop.unknown == 0, f"{loop.unknown} unknown output bits after reset", failures)
    finish(dut, failures)


# ============================================================================================================
# Cold search
# ============================================================================================================
async def search_case(dut, corner, ratio):
    failures = []
    params = params_of(corner)
    loop = Loop(dut, params, ratio=ratio)
    await cold_start(loop, ratio)
    start = loop.cycle

    cycles = await lock_up(loop)
    check(cycles is not None, f"no lock within {SEARCH_LIMIT} cycles", failures)
    band = loop.output("band")
    good = expect.acceptable_bands(params, ratio, loop.plant.band_reach)
    dut._log.info(f"{corner} ratio {ratio}: band {band}, the model accepts {good}, lock after "
                  f"{loop.cycle - start} cycles")
    check(band in good, f"band {band} is not among the model's best {good}", failures)
    check(loop.output("cal_fail") == 0, "cal_fail is set", failures)

    stored = await loop.read(ADDR_CODE8 if ratio == 8 else ADDR_CODE7)
    check(stored == (0x80 | band), f"stored code reads {stored}, expected valid band {band}", failures)

    # lock must hold, with the count exact and the edge error small
    await loop.cycles(STAY_CYCLES)
    check(loop.output("lock") == 1, "lock is lost after it was declared", failures)
    count = await loop.read(ADDR_COUNT)
    check(count == expect.WINDOW_CYCLES, f"COUNT reads {count} in lock", failures)
    error = max(abs(entry[1]) for entry in loop.history[-STAY_CYCLES:])
    check(error <= HOLD_ERROR_S, f"edge error {error * 1e12:.1f} ps in lock", failures)
    check(loop.unknown == 0, f"{loop.unknown} unknown output bits", failures)
    finish(dut, failures)


@cocotb.test()
async def search_ratio8_tt(dut):
    await search_case(dut, "tt", 8)


@cocotb.test()
async def search_ratio8_ss(dut):
    await search_case(dut, "ss", 8)


@cocotb.test()
async def search_ratio8_ff(dut):
    await search_case(dut, "ff", 8)


@cocotb.test()
async def search_ratio7_tt(dut):
    await search_case(dut, "tt", 7)


@cocotb.test()
async def search_ratio7_ss(dut):
    await search_case(dut, "ss", 7)


@cocotb.test()
async def search_ratio7_ff(dut):
    await search_case(dut, "ff", 7)


# ============================================================================================================
# Target between two bands
# ============================================================================================================
async def between_case(dut, band, fraction, expected, plant="tt"):
    """The typical set shifted so that the target lies a fraction of a step above a band at VMID."""
    failures = []
    base = params_of(plant)
    params = expect.scaled(base, expect.between_factor(base, 8, band, fraction))
    loop = Loop(dut, params, ratio=8)
    good = expect.acceptable_bands(params, 8, loop.plant.band_reach)
    check(good == [expected], f"the model accepts {good}, not band {expected} alone", failures)
    certain = expect.certain_choice(params, 8, band)
    check(certain == expected, f"the two counts' rounding leaves {certain}, not band {expected}", failures)
    await cold_start(loop, 8)

    check(await lock_up(loop) is not None, "no lock", failures)
    check(loop.output("band") == expected, f"band {loop.output('band')} in use, not {expected}", failures)
    finish(dut, failures)


# Each count can round either way, so the nearer band is certain only where the two bands' distances differ by
# more than two counts. For the upper neighbour that needs a step above 3.1 %. Today's bands step 1.9 to 2.6 % at
# tt, so the upper case keeps the first build's tt set, whose lowest bands step more than that.
@cocotb.test()
async def between_bands_lower(dut):
    await between_case(dut, 8, 0.1, 8)


@cocotb.test()
async def between_bands_upper(dut):
    await between_case(dut, 1, 0.98, 2, plant="tt_first_build")


# ============================================================================================================
# Ends of the band range
# ============================================================================================================
@cocotb.test()
async def unreachable(dut):
    """The typical set slowed until band 15 at the top of VI is 3 % short of the target."""
    failures = []
    record("unreachable_flagged", 0)
    base = params_of("tt")
    params = expect.scaled(base, expect.top_band_factor(base, 8, -0.03))
    loop = Loop(dut, params, ratio=8)
    high = loop.plant.band_reach(15)[1]
    check(high < expect.target_hz(params, 8), "the scaled set still reaches the target", failures)
    await cold_start(loop, 8)

    flagged = await loop.wait_for(lambda: loop.output("cal_fail") == 1, SEARCH_LIMIT)
    check(flagged is not None, "cal_fail is never set", failures)
    await loop.cycles(LOCK_TIMEOUT)
    status = await loop.read(ADDR_STATUS)
    check(status is not None and status & STATUS_CAL_DONE, "cal_done is not set", failures)
    check(loop.output("band") == 15, f"search ends on band {loop.output('band')}, not 15", failures)
    check(not any(entry[0]["lock"] for entry in loop.history), "lock was declared", failures)
    stored = await loop.read(ADDR_CODE8)
    check(stored is not None and not stored & 0x80, "a failed search stored its code", failures)
    record("unreachable_flagged", int(flagged is not None and loop.output("cal_fail") == 1))
    finish(dut, failures)


@cocotb.test()
async def end_band(dut):
    """The typical set slowed until band 15 reaches the target only 1 % inside the top of VI."""
    failures = []
    base = params_of("tt")
    params = expect.scaled(base, expect.top_band_factor(base, 8, 0.01))
    loop = Loop(dut, params, ratio=8)
    target = expect.target_hz(params, 8)
    check(expect.vmid_frequencies(params)[15] < target, "band 15 reaches the target at VMID", failures)
    await cold_start(loop, 8)

    cycles = await lock_up(loop)
    check(cycles is not None, "no lock", failures)
    check(loop.output("band") == 15, f"band {loop.output('band')} in use, not 15", failures)
    check(loop.output("cal_fail") == 0, "a reachable target is flagged", failures)
    ended_high = any(entry[0]["hold"] == 3 for entry in loop.history)
    check(ended_high, "no end count with VI at the top of its range", failures)
    finish(dut, failures)


@cocotb.test()
async def end_band_low(dut):
    """The typical set sped up until band 0 reaches the target only 1 % inside the bottom of VI."""
    failures = []
    base = params_of("tt")
    params = expect.scaled(base, expect.bottom_band_factor(base, 8, 0.01))
    loop = Loop(dut, params, ratio=8)
    target = expect.target_hz(params, 8)
    check(expect.vmid_frequencies(params)[0] > target, "band 0 reaches the target at VMID", failures)
    await cold_start(loop, 8)

    cycles = await lock_up(loop)
    check(cycles is not None, "no lock", failures)
    check(loop.output("band") == 0, f"band {loop.output('band')} in use, not 0", failures)
    check(loop.output("cal_fail") == 0, "a reachable target is flagged", failures)
    ended_low = any(entry[0]["hold"] == 2 for entry in loop.history)
    check(ended_low, "no end count with VI at the bottom of its range", failures)
    finish(dut, failures)


# ============================================================================================================
# Ratio switch with stored codes
# ============================================================================================================
@cocotb.test()
async def ratio_switch(dut):
    """8 to 7 and back, each time with the code stored by an earlier search, against the model's relock."""
    failures = []
    params = params_of("tt")
    tref = params["tref_s"]
    loop = Loop(dut, params, ratio=8)
    await cold_start(loop, 8)
    check(await lock_up(loop) is not None, "no lock at ratio 8", failures)

    # first visit to ratio 7 searches and stores its code
    await loop.write(ADDR_CTRL, ctrl_word(7))
    await loop.cycles(8)
    check(await lock_up(loop) is not None, "no lock after the first search at ratio 7", failures)
    await loop.write(ADDR_STATUS, STATUS_LOL)

    # the model's relock on the same stored codes
    stored = {7: await loop.read(ADDR_CODE7), 8: await loop.read(ADDR_CODE8)}
    check(all(code is not None and code & 0x80 for code in stored.values()), f"stored codes read {stored}",
          failures)
    bands = {ratio: (code or 0) & 0x0F for ratio, code in stored.items()}
    model = model_loop.relock_ns(params, bands=bands)
    check(model["gear_cycles"] == GEAR_CYCLES, f"the model's GEAR count is {model['gear_cycles']}", failures)

    previous = 7
    for ratio in (8, 7, 8):
        await loop.write(ADDR_CTRL, ctrl_word(ratio))
        switched = len(loop.history)
        await loop.cycles(RELOCK_CYCLES + STAY_CYCLES)
        after = loop.history[switched:]
        late = [index for index, entry in enumerate(after) if abs(entry[1]) > HOLD_ERROR_S]
        settled = late[-1] + 1 if late else 0
        expected = model["by_direction"][f"{previous}to{ratio}"]
        geared = sum(entry[0]["gear"] for entry in after)
        dut._log.info(f"switch to {ratio}: edge error within 10 ps after {settled} cycles "
                      f"({settled * tref * 1e9:.0f} ns), model {expected:.0f} ns, gear high for {geared} cycles")
        check(settled <= RELOCK_CYCLES, f"switch to {ratio} settles after {settled} cycles", failures)
        check(abs(settled * tref * 1e9 - expected) <= MODEL_SLACK * tref * 1e9,
              f"switch to {ratio} settles after {settled * tref * 1e9:.0f} ns, the model after {expected:.0f} ns",
              failures)
        check(all(entry[0]["hold"] == 0 for entry in after), f"the loop is opened at the switch to {ratio}",
              failures)
        check(geared == GEAR_CYCLES, f"GEAR is high for {geared} cycles, not {GEAR_CYCLES}", failures)
        check(all(entry[0]["lock"] for entry in after), f"lock drops at the switch to {ratio}", failures)
        status = await loop.read(ADDR_STATUS)
        check(status is not None and not status & STATUS_LOL, f"switch to {ratio} sets loss of lock", failures)
        check(loop.output("band") == bands[ratio], f"band {loop.output('band')} in use at ratio {ratio}", failures)
        previous = ratio
    finish(dut, failures)


# ============================================================================================================
# Lock detector
# ============================================================================================================
@cocotb.test()
async def slipping_loop(dut):
    """A ring railed 0.4 % slow reads 64 in three windows of four, and must never show lock."""
    failures = []
    loop = Loop(dut, params_of("tt"), ratio=8, frequency_offset=-0.004)
    await cold_start(loop, 8)
    await loop.cycles(SEARCH_LIMIT + LOCK_TIMEOUT)
    check(not any(entry[0]["lock"] for entry in loop.history), "lock was declared", failures)
    check(loop.output("cal_fail") == 1, "cal_fail is not set", failures)
    finish(dut, failures)


async def missing_edge_case(dut, auto_recal):
    failures = []
    loop = Loop(dut, params_of("tt"), ratio=8)
    await cold_start(loop, 8, CTRL_AUTO_RECAL if auto_recal else 0)
    check(await lock_up(loop) is not None, "no lock", failures)
    await loop.cycles(100)

    loop.drop_ref = True
    lost = await loop.wait_for(lambda: loop.output("lock") == 0, 3 * expect.WINDOW_CYCLES)
    check(lost is not None, "lock is not lost", failures)
    status = await loop.read(ADDR_STATUS)
    check(status is not None and status & STATUS_LOL, "loss of lock is not flagged", failures)
    dropped = loop.cycle
    relocked = await lock_up(loop, RELOCK_LIMIT)
    check(relocked is not None, "no relock", failures)
    searched = any(entry[0]["hold"] == 1 for entry in loop.history[dropped:])
    check(searched == auto_recal, "the search is " + ("not " if auto_recal else "") + "run again", failures)
    status = await loop.read(ADDR_STATUS)
    check(status is not None and status & STATUS_LOL, "loss of lock is not sticky", failures)
    finish(dut, failures)


@cocotb.test()
async def missing_ref_edge(dut):
    await missing_edge_case(dut, False)


@cocotb.test()
async def missing_ref_edge_recal(dut):
    await missing_edge_case(dut, True)


# ============================================================================================================
# Registers
# ============================================================================================================
@cocotb.test()
async def registers(dut):
    """Write and read back, override, calibration request and the sticky flag's clear."""
    failures = []
    loop = Loop(dut, params_of("tt"), ratio=8)
    await loop.start()
    check(await lock_up(loop) is not None, "no lock", failures)

    patterns = ((ADDR_BAND_OVR, 0x05), (ADDR_BAND_OVR, 0x0A), (ADDR_CODE7, 0x83), (ADDR_CODE7, 0x0C))
    for address, value in patterns:
        await loop.write(address, value)
        read = await loop.read(address)
        check(read == value, f"register {address} reads {read} after writing {value}", failures)

    # override, then back to the searched band
    searched = loop.output("band")
    await loop.write(ADDR_CTRL, ctrl_word(8, CTRL_OVERRIDE))
    await loop.cycles(2)
    check(loop.output("band") == 0x0A, "override band not in use", failures)
    read = await loop.read(ADDR_CTRL)
    check(read == ctrl_word(8, CTRL_OVERRIDE), f"CTRL reads {read}", failures)
    await loop.write(ADDR_CTRL, ctrl_word(8))
    await loop.cycles(2)
    check(loop.output("band") == searched, "the searched band does not return", failures)

    # calibration request clears itself and runs the search again
    await loop.write(ADDR_CTRL, ctrl_word(8, CTRL_CAL_START))
    read = await loop.read(ADDR_CTRL)
    check(read == ctrl_word(8), f"cal_start reads back as {read}", failures)
    status = await loop.read(ADDR_STATUS)
    check(status is not None and not status & (STATUS_LOCK | STATUS_CAL_DONE),
          "a calibration request leaves lock or cal_done set", failures)
    check(await lock_up(loop) is not None, "no lock after the calibration request", failures)
    status = await loop.read(ADDR_STATUS)
    check(status is not None and status >> 4 == loop.output("band"), "STATUS does not show the band in use",
          failures)

    # sticky flag set by a lost edge, cleared by writing 1
    loop.drop_ref = True
    await loop.cycles(3 * expect.WINDOW_CYCLES)
    status = await loop.read(ADDR_STATUS)
    check(status is not None and status & STATUS_LOL, "loss of lock is not set", failures)
    await loop.write(ADDR_STATUS, STATUS_LOL)
    status = await loop.read(ADDR_STATUS)
    check(status is not None and not status & STATUS_LOL, "loss of lock does not clear", failures)

    # power-down
    await loop.write(ADDR_CTRL, ctrl_word(8) & ~CTRL_EN)
    await loop.cycles(2)
    check(loop.output("pd") == 1 and loop.output("lock") == 0, "en = 0 does not power down", failures)
    check(loop.unknown == 0, f"{loop.unknown} unknown output bits", failures)
    finish(dut, failures)
