# ==============================================================================
# driver.py  Loop model around the logic under cocotb
# ==============================================================================

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

PICOSECOND = 1e-12
CODE_DELAY_PS = 1000

# Register map
CONTROL = 0
BAND = 1
CODE = 2
KP_ACQ = 3
KP_TRACK = 4
KI_TRACK = 5
TRACK_GAIN = 6
ACQ_GAIN = 7
DWELL = 8
LOCK_WINDOW = 9
LOSS_RUN = 10
SETTLE = 11
STATUS = 12
MEASURED_K = 13
CAL_KP_TRACK = 14
CAL_KP_ACQ = 15
CAL_KI_TRACK = 16
CAL_PRESET = 17
LOSS_COUNT = 18
COUNT = 19
LOCK_RUN = 20
LOCK_CHANGES = 21
KI_TAPER = 22

# Sequencer states in STATUS
STATE_SETTLE = 0
STATE_SEARCH = 1
STATE_RUN = 4
STATE_FAILED = 5


def divide_ratio(nsel):
    return 2 * (6 + nsel)


class LoopDriver:
    """Reference clock, divider edges and detector decisions from the plant.

    Every reference cycle the plant decides at the rising edge, the decision
    reaches the early input at the falling edge (the detector's retiming),
    and the band, code and N that the logic drives after the edge set the
    DCO for the rest of the cycle. Divider edges are driven where the
    plant's phase puts them, rounded to 1 ps.
    """

    def __init__(self, dut, plant, period_ps, decisions=None):
        self.dut = dut
        self.plant = plant
        self.period_ps = int(period_ps)
        self.decisions = decisions
        self.cycle = 0
        # (cycle, load and early before the edge, band and code after it)
        self.history = []
        self.early_level = 0

    def start(self):
        self.dut.ref_clk.value = 0
        self.dut.div_clk.value = 0
        self.dut.early.value = 0
        return cocotb.start_soon(self._run())

    async def _drive(self, duration_ps):
        """Advance the plant by duration_ps, driving the divider edges inside."""
        elapsed = 0
        for time, level in self.plant.advance(duration_ps * PICOSECOND):
            at = min(max(int(round(time / PICOSECOND)), elapsed), duration_ps)
            if at > elapsed:
                await Timer(at - elapsed, unit="ps")
                elapsed = at
            self.dut.div_clk.value = level
        if duration_ps > elapsed:
            await Timer(duration_ps - elapsed, unit="ps")

    async def _run(self):
        half = self.period_ps // 2
        # Runs until its task is cancelled, by the next bring-up or the end of the case
        while True:
            sampled = (int(self.dut.control.load.value), self.early_level)
            self.dut.ref_clk.value = 1
            if self.decisions is None:
                decision = int(self.plant.decide())
            else:
                decision = int(self.decisions[self.cycle % len(self.decisions)])
            await self._drive(CODE_DELAY_PS)

            band = int(self.dut.band.value)
            code = int(self.dut.code.value)
            self.plant.divide = divide_ratio(int(self.dut.nsel.value))
            self.plant.set_setting(band, code)
            self.history.append((self.cycle, sampled[0], sampled[1], band, code))

            await self._drive(half - CODE_DELAY_PS)
            self.dut.ref_clk.value = 0
            self.dut.early.value = decision
            self.early_level = decision
            await self._drive(self.period_ps - half)
            self.cycle += 1


# ------------------------------------------------------------------------------
# Register port
# ------------------------------------------------------------------------------
async def write_register(dut, address, value):
    await FallingEdge(dut.ref_clk)
    dut.reg_address.value = address
    dut.reg_write_data.value = value
    dut.reg_write.value = 1
    await RisingEdge(dut.ref_clk)
    await Timer(1, unit="ns")
    dut.reg_write.value = 0


async def read_register(dut, address):
    await FallingEdge(dut.ref_clk)
    dut.reg_address.value = address
    await Timer(1, unit="ns")
    await ReadOnly()
    value = int(dut.reg_read_data.value)
    await Timer(1, unit="ps")
    return value


def status_fields(word):
    return {"lock": word & 1, "loss": (word >> 1) & 1, "cal_failed": (word >> 2) & 1,
            "tracking": (word >> 3) & 1, "state": (word >> 4) & 7, "gear": (word >> 8) & 15,
            "band": (word >> 12) & 31, "nsel": (word >> 17) & 3}


async def reset(dut, cycles=4):
    dut.rst_n.value = 0
    dut.bias_ready.value = 1
    dut.reg_write.value = 0
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0
    for _ in range(cycles):
        await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
