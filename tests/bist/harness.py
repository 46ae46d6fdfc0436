"""Loop closure around pll_logic"""
from __future__ import annotations

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer

from model.plant import Plant

CLK_Q_DELAY_PS = 150        # reference divider, clock to output
CMP_DELAY_PS = 500          # StrongARM, strobe to decision
LOCK_LIMIT = 2500           # reference cycles from reset release
WINDOW = 512                # reference cycles a lock window

OUTPUTS = ["reg_rdata", "band", "cp_hold", "ring_en", "ring_alt", "mon_en", "mon_chop",
           "ladder_code", "cmp_strobe", "lock", "lol"]

INPUTS = ["clk_q", "div_clk", "reg_we", "reg_addr", "reg_wdata", "dir", "vwin_lo", "vwin_hi",
          "trim_lo", "trim_hi", "cmp_out"]

CONTROL, OVERRIDE, STATUS, MONITOR, MON_RAW, COUNT, SEQ = range(7)


def record(name: str, value: float) -> None:
    """Add a figure to the bench's figures file."""
    path = Path(os.environ.get("BIST_FIGURES", "figures.json"))
    figures = json.loads(path.read_text()) if path.exists() else {}
    figures[name] = value
    path.write_text(json.dumps(figures, indent=1))


def unknown_bits(dut) -> set[str]:
    """Output bits that are x or z."""
    bad = set()
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        width = len(text)
        bad |= {f"{name}[{width - 1 - i}]" for i, ch in enumerate(text) if ch not in "01"}
    return bad


class Bench:
    """Drives clk_q and div_clk from the plant, one reference cycle at a time."""

    def __init__(self, dut, plant: Plant) -> None:
        self.dut = dut
        self.plant = plant
        self.cycle = 0
        self.now_ps = 0.0
        self.ref_count = 0
        self.tick = Event()
        self.released = None
        self.lock_cycle = None
        self.closed_cycle = None
        self.band_steps_closed = 0
        self.lock_drops = 0
        self.windows: list[tuple[int, int, int]] = []
        self.strobes = 0
        self.check_unknown = False
        self.unknown: set[str] = set()
        self.history: list[tuple] = []
        self.excursions = 0
        self._last = {}

    # start-up
    async def start(self, reset_cycles: int = 16) -> None:
        dut = self.dut
        dut.rst_n.value = 0
        for name in INPUTS:
            getattr(dut, name).value = 0
        dut.trim_lo.value = self.plant.trim_lo
        dut.trim_hi.value = self.plant.trim_hi

        # let the reset reach the outputs before the plant reads them
        await Timer(1, unit="ns")
        self.now_ps = float(cocotb.simtime.get_sim_time("ps"))
        cocotb.start_soon(self._drive())
        cocotb.start_soon(self._comparator())
        await self.cycles(reset_cycles)
        dut.rst_n.value = 1
        self.released = self.cycle
        self.lock_cycle = None

    async def _at(self, offset_s: float, base_ps: float) -> None:
        target = round(base_ps + offset_s * 1e12)
        now = round(cocotb.simtime.get_sim_time("ps"))
        if target > now:
            await Timer(target - now, unit="ps")

    # one reference cycle a pass
    async def _drive(self) -> None:
        dut, plant = self.dut, self.plant
        while True:
            plant.band = self._read("band", plant.band)
            plant.cp_hold = bool(self._read("cp_hold", 1))
            plant.ring_en = bool(self._read("ring_en", 0))
            plant.ring_alt = self._read("ring_alt", 0)
            period_s = 1.0 / plant.fref_hz
            base = self.now_ps

            events = [(t, "div_clk", level) for t, level in plant.step()]
            if plant.ref_running:
                self.ref_count += 1
                if self.ref_count % 2 == 0:
                    events.append((CLK_Q_DELAY_PS * 1e-12, "clk_q", (self.ref_count // 2) % 2))
            for t, name, level in sorted(events):
                await self._at(t, base)
                getattr(dut, name).value = level

            await self._at(period_s, base)
            self.now_ps = base + period_s * 1e12
            dut.dir.value = plant.dir
            dut.vwin_lo.value = plant.vwin_lo
            dut.vwin_hi.value = plant.vwin_hi
            dut.trim_lo.value = plant.trim_lo
            dut.trim_hi.value = plant.trim_hi
            self.cycle += 1
            self._observe()
            old, self.tick = self.tick, Event()
            old.set()

    def _read(self, name: str, default: int) -> int:
        value = getattr(self.dut, name).value
        return int(value) if value.is_resolvable else default

    def _observe(self) -> None:
        dut = self.dut
        if self.check_unknown:
            self.unknown |= unknown_bits(dut)
        lock = self._read("lock", 0)
        band = self._read("band", 0)
        hold = self._read("cp_hold", 1)
        done = self._read_internal(dut.u_freq_count.done)
        last = self._last
        if self.released is not None:
            if lock and self.lock_cycle is None:
                self.lock_cycle = self.cycle - self.released
            if not lock and last.get("lock"):
                self.lock_drops += 1
            if not hold and last.get("hold"):
                self.closed_cycle = self.cycle
            if not hold and not last.get("hold", 1) and band != last.get("band"):
                self.band_steps_closed += 1
            if not hold and (self.plant.vwin_lo or self.plant.vwin_hi):
                self.excursions += 1
            if (band, hold, lock) != (last.get("band"), last.get("hold"), last.get("lock")):
                self.history.append((self.cycle - self.released, band, hold, lock,
                                     round(self.plant.vctrl, 3)))
            if done and not last.get("done"):
                self.windows.append((self.cycle, self._read_internal(dut.u_freq_count.count),
                                     self._read_internal(dut.u_freq_count.count_long)))
        self._last = {"lock": lock, "band": band, "hold": hold, "done": done}

    @staticmethod
    def _read_internal(handle) -> int:
        value = handle.value
        return int(value) if value.is_resolvable else 0

    # StrongARM decision on each strobe
    async def _comparator(self) -> None:
        dut = self.dut
        while True:
            await RisingEdge(dut.cmp_strobe)
            self.strobes += 1
            await Timer(CMP_DELAY_PS, unit="ps")
            dut.cmp_out.value = self.plant.cmp_out(int(dut.ladder_code.value), int(dut.mon_chop.value))

    # waits, by count
    async def cycles(self, count: int) -> None:
        for _ in range(count):
            await self.tick.wait()

    async def until(self, predicate, limit: int) -> int:
        """Reference cycles until PREDICATE holds, or None past LIMIT."""
        for spent in range(limit + 1):
            if predicate():
                return spent
            await self.tick.wait()
        return None

    async def lock(self, limit: int = LOCK_LIMIT) -> int:
        spent = await self.until(lambda: self._read("lock", 0) == 1, limit)
        assert spent is not None, f"no lock within {limit} reference cycles (band {self.plant.band}, " \
                                  f"vctrl {self.plant.vctrl:.3f} V); (cycle, band, cp_hold, lock, " \
                                  f"vctrl) changes: {self.history}, windows {self.windows[-6:]}"
        return self.lock_cycle

    # register access on clk_q
    async def write(self, addr: int, data: int) -> None:
        dut = self.dut
        await FallingEdge(dut.clk_q)
        dut.reg_addr.value = addr
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await FallingEdge(dut.clk_q)
        dut.reg_we.value = 0

    async def read(self, addr: int) -> int:
        dut = self.dut
        await FallingEdge(dut.clk_q)
        dut.reg_addr.value = addr
        await FallingEdge(dut.clk_q)
        return int(dut.reg_rdata.value)

    def signal(self, name: str) -> int:
        return self._read(name, -1)
