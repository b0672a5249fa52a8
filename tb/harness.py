# ------------------------------------------------------------------------------------------------------------
# harness.py  Closed loop of the logic around the model's plant
# ------------------------------------------------------------------------------------------------------------
import collections
import json
import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, Timer

from model.plant import Plant

FB_PULSE_PS = 1000
OUTPUTS = ("band", "mod", "ccm", "hold", "gear", "pd", "settle", "lock", "cal_fail", "reg_rdata")

ADDR_CTRL     = 0
ADDR_BAND_OVR = 1
ADDR_CODE7    = 2
ADDR_CODE8    = 3
ADDR_STATUS   = 4
ADDR_COUNT    = 5

CTRL_EN         = 0x01
CTRL_RATIO8     = 0x02
CTRL_CCM        = 0x04
CTRL_CAL_START  = 0x08
CTRL_OVERRIDE   = 0x10
CTRL_AUTO_RECAL = 0x20

STATUS_LOCK     = 0x01
STATUS_CAL_DONE = 0x02
STATUS_CAL_FAIL = 0x04
STATUS_LOL      = 0x08

# ============================================================================================================
# Figures shared by every case of the run
# ============================================================================================================
figures = {"unknown_outputs": 0, "unreachable_flagged": 0}


def record(name, value):
    figures[name] = value
    path = os.environ.get("LOGIC_FIGURES")
    if path:
        with open(path, "w") as file:
            json.dump(figures, file)


record("unknown_outputs", 0)


def unknown_bits(value):
    return sum(1 for bit in str(value) if bit not in "01")


# ============================================================================================================
# Loop
# ============================================================================================================
class Loop:
    """REF, the plant and fb around the logic, one reference cycle at a time."""

    def __init__(self, dut, params, ratio=8, frequency_offset=None):
        self.dut = dut
        self.params = params
        self.plant = Plant(params, ratio=ratio, frequency_offset=frequency_offset)
        self.period_ps = round(params["tref_s"] * 1e12)
        self.cycle = 0
        self.checking = False
        self.drop_ref = False
        self.unknown = 0
        self.history = []
        self.edges = collections.deque()
        self.edge_ready = Event()

    async def start(self):
        dut = self.dut
        dut.clk_ref.value = 0
        dut.fb.value = 0
        dut.rst_n.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        cocotb.start_soon(self._reference())
        cocotb.start_soon(self._feedback())
        await self.cycles(4)
        dut.rst_n.value = 1
        self.checking = True

    def _sample(self):
        dut = self.dut
        values = {}
        for name in OUTPUTS:
            value = getattr(dut, name).value
            bad = unknown_bits(value)
            if self.checking and bad:
                self.unknown += bad
                figures["unknown_outputs"] += bad
                record("unknown_outputs", figures["unknown_outputs"])
            values[name] = int(value) if bad == 0 else 0
        return values

    async def _reference(self):
        dut = self.dut
        high = self.period_ps // 2
        low = self.period_ps - high
        while True:
            out = self._sample()
            present = not self.drop_ref
            self.drop_ref = False
            if present:
                dut.clk_ref.value = 1
            start = get_sim_time("ps")
            times = self.plant.advance(out["band"], out["mod"], out["hold"], out["gear"], out["pd"],
                                       ref_present=present)
            for time in times:
                self.edges.append(start + round(time * 1e12))
            if times:
                self.edge_ready.set()
            if self.checking:
                error = self.plant.phase_error_s
                self.history.append((out, float("inf") if error is None else error))
            self.cycle += 1
            await Timer(high, "ps")
            dut.clk_ref.value = 0
            await Timer(low, "ps")

    async def _feedback(self):
        dut = self.dut
        while True:
            while not self.edges:
                self.edge_ready.clear()
                await self.edge_ready.wait()
            at = self.edges.popleft()
            now = get_sim_time("ps")
            if at > now:
                await Timer(at - now, "ps")
            dut.fb.value = 1
            width = FB_PULSE_PS
            if self.edges:
                width = max(1, min(width, (self.edges[0] - at) // 2))
            await Timer(width, "ps")
            dut.fb.value = 0

    # --------------------------------------------------------------------------------------------------------
    # Helpers
    # --------------------------------------------------------------------------------------------------------
    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk_ref)

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await FallingEdge(dut.clk_ref)
        dut.reg_we.value = 0
        dut.reg_addr.value = ADDR_STATUS

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.reg_addr.value = address
        await Timer(1, "ps")
        value = dut.reg_rdata.value
        dut.reg_addr.value = ADDR_STATUS
        return int(value) if unknown_bits(value) == 0 else None

    def output(self, name):
        value = getattr(self.dut, name).value
        return int(value) if unknown_bits(value) == 0 else None

    async def wait_for(self, condition, limit):
        """Cycles until condition() holds, or None after limit cycles."""
        for count in range(limit):
            if condition():
                return count
            await FallingEdge(self.dut.clk_ref)
        return None
