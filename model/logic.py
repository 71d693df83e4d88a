"""The real loop logic under cocotb, one reference cycle at a time."""

import re
from pathlib import Path

from model.plant import THERMOMETER

ROOT = Path(__file__).resolve().parent.parent
REGISTERS = ROOT / "rtl" / "sitad_regs.sv"
PERIOD_PS = 4000

# Fields of the wrapper's status word
BAND_SHIFT, FINE_SHIFT, M_SHIFT, LOCK_SHIFT, FAIL_SHIFT, STATE_SHIFT = 0, 6, 13, 17, 18, 19
TRACK = 4


def register_map(path=REGISTERS):
    """Register addresses by name (N, KP, ...), read from the logic's own source."""
    text = Path(path).read_text()
    found = {name: int(value, 16 if base in "hH" else 10) for name, base, value in
             re.findall(r"localparam\s+logic\s*\[3:0\]\s*ADDR_(\w+)\s*=\s*4'([dhDH])([0-9a-fA-F]+)\s*;",
                        text)}
    for name in ("N", "KP", "KI"):
        if name not in found:
            raise ValueError(f"{path} defines no ADDR_{name}")
    return found


def decode(status):
    """Band, fine, M, lock, cal_fail and state from one status word."""
    return {"band": status & 63, "fine": (status >> FINE_SHIFT) & 127,
            "m": (status >> M_SHIFT) & 15, "lock": (status >> LOCK_SHIFT) & 1,
            "cal_fail": (status >> FAIL_SHIFT) & 1, "state": (status >> STATE_SHIFT) & 7}


def bus_word(addr, data, write):
    return (int(write) & 1) | ((addr & 15) << 1) | ((data & 255) << 5)


class Logic:
    """Drives sitad_model: clk_ref from a cocotb Clock, and one read of the status word and
    one write of the sample word at 1 ps after every rising edge.

    The sample word is written just after the rising edge, so it is steady at the next
    rising edge where the logic takes it, as the TDC word and the captures are in the core.
    """

    def __init__(self, dut):
        import cocotb.clock
        import cocotb.triggers

        self.dut = dut
        self.registers = register_map()
        dut.rst_n.value = 0
        dut.sample.value = THERMOMETER[8]
        dut.bus.value = 0
        dut.preset.value = 0
        dut.clk_ref.value = 0
        cocotb.clock.Clock(dut.clk_ref, PERIOD_PS, "ps").start(start_high=False)
        self.step = cocotb.triggers.Timer(PERIOD_PS, "ps")
        self.first = cocotb.triggers.Timer(PERIOD_PS // 2 + 1, "ps")
        self.started = False
        self.cycles = 0

    async def edge(self):
        """Wait to 1 ps past the next rising edge."""
        if not self.started:
            self.started = True
            await self.first
        else:
            await self.step
        self.cycles += 1

    async def reset(self, cycles=2, fast_start=0, band=0, fine=0):
        """Hold reset for some cycles with the given tie-offs, leaving it held."""
        self.dut.rst_n.value = 0
        self.dut.bus.value = 0
        self.dut.preset.value = (fast_start & 1) | ((band & 63) << 1) | ((fine & 127) << 7)
        for _ in range(cycles):
            await self.edge()

    def release(self):
        self.dut.rst_n.value = 1

    def status(self):
        return int(self.dut.status.value)

    def rdata(self):
        return int(self.dut.reg_rdata.value)

    async def run(self, plant, cycles, events=None, stop_on_lock=False, statuses=None):
        """Run the plant against the logic for some cycles from the next edge.

        events maps a cycle to a function called with (self, status) before the sample
        is written, for register writes, reads and reset. Returns the status words.
        """
        events = events or {}
        statuses = [] if statuses is None else statuses
        record = statuses.append
        status_handle = self.dut.status
        sample_handle = self.dut.sample
        step = self.step
        cycle = plant.cycle
        done = 0
        for k in range(cycles):
            if self.started:
                await step
            else:
                self.started = True
                await self.first
            status = int(status_handle.value)
            if k in events:
                events[k](self, status)
            code, state, tg = cycle(status & 63, (status >> FINE_SHIFT) & 127,
                                    (status >> M_SHIFT) & 15)
            sample_handle.value = THERMOMETER[code] | (state << 16) | (tg << 20)
            record(status)
            done = k + 1
            if stop_on_lock and (status >> LOCK_SHIFT) & 1:
                break
        self.cycles += done
        return statuses

    def write(self, name, data):
        """Present a register write, taken at the next rising edge."""
        self.dut.bus.value = bus_word(self.registers[name], data, True)

    def address(self, name):
        """Point the read port at a register, readable after the next edge."""
        self.dut.bus.value = bus_word(self.registers[name], 0, False)

    def idle(self):
        self.dut.bus.value = 0
