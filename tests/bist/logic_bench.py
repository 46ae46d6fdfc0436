"""Logic bench tests"""
from __future__ import annotations

import cocotb

from harness import (CONTROL, COUNT, INPUTS, LOCK_LIMIT, MON_RAW, MONITOR, OVERRIDE, SEQ, STATUS,
                     WINDOW, Bench, record, unknown_bits)
from model.params import LoopParams
from model.plant import Monitor, Plant, shifted_tuning

TIMEOUT = dict(timeout_time=2, timeout_unit="ms")


def nearest_band(params: LoopParams, fref_hz: float) -> int:
    target = params.n * fref_hz
    return min(range(16), key=lambda band: abs(params.f_osc(band, params.vmid) - target))


def status_bits(word: int) -> dict:
    return {"lock": word & 1, "lol": word >> 1 & 1, "ref_lost": word >> 2 & 1,
            "dir_fault": word >> 3 & 1, "cal_fail": word >> 4 & 1, "dir": word >> 5 & 1,
            "band": word >> 8 & 15, "tries": word >> 12 & 7, "trim_ready": word >> 15 & 1}


async def locked_bench(dut, fref_hz: float = 200e6, seed: int = 1, **plant_args) -> Bench:
    bench = Bench(dut, Plant(fref_hz=fref_hz, seed=seed, **plant_args))
    await bench.start()
    await bench.lock()
    return bench


async def hold_lock(bench: Bench, cycles: int) -> None:
    """Lock must not drop and lol must stay low for CYCLES."""
    drops = bench.lock_drops
    for _ in range(cycles):
        await bench.cycles(1)
        assert bench.signal("lock") == 1 and bench.signal("lol") == 0, \
            f"lock lost at cycle {bench.cycle} (vctrl {bench.plant.vctrl:.3f} V)"
    assert bench.lock_drops == drops


# Reset

@cocotb.test(**TIMEOUT)
async def reset_leaves_no_unknown_output(dut):
    """Every output bit is 0 or 1 in reset, before any clock, and after release."""
    bench = Bench(dut, Plant(fref_hz=200e6))
    dut.rst_n.value = 0
    for name in INPUTS:
        getattr(dut, name).value = 0
    await cocotb.triggers.Timer(1, unit="ns")
    seen = unknown_bits(dut)
    dut._log.info("before any clock: %d unknown output bits", len(seen))

    bench.check_unknown = True
    await bench.start()
    await bench.cycles(400)
    seen |= bench.unknown
    record("reset_unknown_bits", len(seen))
    dut._log.info("unknown output bits: %s", sorted(seen) or "none")
    assert not seen
    assert bench.signal("cp_hold") == 1 and bench.signal("lock") == 0


# Lock from reset

@cocotb.test(**TIMEOUT)
@cocotb.parametrize(fref_mhz=[195, 200, 205])
async def lock_from_reset(dut, fref_mhz):
    """Band search, fine count, closing and lock at the ends and middle of the reference range."""
    fref_hz = fref_mhz * 1e6
    bench = await locked_bench(dut, fref_hz, seed=fref_mhz)
    plant = bench.plant
    lock_us = bench.lock_cycle / fref_hz * 1e6
    record(f"lock_cycles_{fref_mhz}", bench.lock_cycle)
    record(f"lock_time_us_{fref_mhz}", round(lock_us, 3))
    dut._log.info("locked at %d MHz after %d reference cycles (%.2f us), band %d, vctrl %.3f V",
                  fref_mhz, bench.lock_cycle, lock_us, plant.band, plant.vctrl)

    assert plant.band in (nearest_band(plant.params, fref_hz), nearest_band(plant.params, fref_hz) + 1,
                          nearest_band(plant.params, fref_hz) - 1)
    assert plant.params.vwin[0] < plant.vctrl < plant.params.vwin[1]
    assert bench.band_steps_closed == 0, "the band moved after closing"
    await hold_lock(bench, 2 * WINDOW + 100)
    assert abs(plant.phase_err_s) < 30e-12, f"phase error {plant.phase_err_s * 1e12:.1f} ps"
    count = await bench.read(COUNT)
    assert count >> 15 == 1 and abs((count & 0xFFF) - WINDOW) <= 1, f"count register {count:#06x}"
    status = status_bits(await bench.read(STATUS))
    assert status["lock"] and not status["lol"] and status["dir"] and status["tries"] == 1
    assert status["trim_ready"]


# Band choice

@cocotb.test(**TIMEOUT)
@cocotb.parametrize(fraction=[0.5, 0.25])
async def target_between_bands(dut, fraction):
    """The target a half and a quarter band step above band 7 at vmid."""
    params = LoopParams()
    step_hz = params.f_osc(8, params.vmid) - params.f_osc(7, params.vmid)
    shift_hz = params.n * 200e6 - params.f_osc(7, params.vmid) - fraction * step_hz
    params.tuning = shifted_tuning(params, shift_hz)
    bench = await locked_bench(dut, 200e6, seed=7, params=params)
    dut._log.info("target %.2f of a step above band 7: locked in band %d at vctrl %.3f V after %d cycles",
                  fraction, bench.plant.band, bench.plant.vctrl, bench.lock_cycle)
    assert bench.plant.band in (7, 8)
    assert params.vwin[0] < bench.plant.vctrl < params.vwin[1]
    await hold_lock(bench, WINDOW + 100)


@cocotb.test(**TIMEOUT)
async def count_dither_holds_lock(dut):
    """Edge jitter from lock on makes windows read 511 and 513; lock is held through them."""
    bench = await locked_bench(dut, 200e6, seed=11)

    # jitter only once locked
    # Before lock its cycle-to-cycle ripple on vctrl can trip the window once the
    # settling time is over, which ends the case before any window dithers.
    bench.plant.jitter_s = 0.3e-9
    first = len(bench.windows)
    await hold_lock(bench, 8 * (WINDOW + 16))
    counts = [count for _, count, long in bench.windows[first:] if long]
    dut._log.info("window counts while locked: %s", counts)
    assert len(counts) >= 7
    assert any(count != WINDOW for count in counts), "no dither seen, the test proves nothing"
    assert all(abs(count - WINDOW) <= 1 for count in counts)


@cocotb.test(**TIMEOUT)
@cocotb.parametrize(cycles=[2, -3])
async def slip_within_two_counts_holds_lock(dut, cycles):
    """A slip of the divided clock that reads within 2 counts, either way, keeps lock (the PFD
    takes back about one cycle of a slip, so the window reads less than the slip)."""
    bench = await locked_bench(dut, 200e6, seed=12)
    await bench.cycles(WINDOW // 2)
    bench.plant.slip(cycles)
    await hold_lock(bench, 3 * (WINDOW + 16))
    counts = [count - WINDOW for _, count, long in bench.windows[-3:]]
    dut._log.info("window errors after a slip of %d: %s", cycles, counts)
    assert any(count * cycles > 0 for count in counts), "the slip did not reach the count"
    assert all(abs(count) <= 2 for count in counts)


@cocotb.test(**TIMEOUT)
@cocotb.parametrize(cycles=[4, -6])
async def slip_beyond_two_counts_loses_lock(dut, cycles):
    """A slip that reads beyond 2 counts, either way: lock drops, lol is set, the search runs
    again and the loop relocks."""
    bench = await locked_bench(dut, 200e6, seed=13)
    await bench.cycles(WINDOW // 2)
    bench.plant.slip(cycles)
    spent = await bench.until(lambda: bench.signal("lock") == 0, WINDOW + 100)
    assert spent is not None, f"lock held through a slip of {cycles} cycles"
    dut._log.info("window errors after a slip of %d: %s", cycles,
                  [count - WINDOW for _, count, long in bench.windows[-2:]])
    assert bench.signal("lol") == 1, "lol does not rise with the drop of lock"
    assert await bench.until(lambda: bench.signal("cp_hold") == 1, 20) is not None, "no new search"
    bench.lock_cycle, bench.released = None, bench.cycle
    await bench.lock()
    assert bench.signal("lol") == 0


# vctrl window

@cocotb.test(**TIMEOUT)
async def vctrl_forced_out_of_window(dut):
    """vctrl forced to 0.95 V while locked: lock drops and lol is set; released, the loop relocks."""
    bench = await locked_bench(dut, 200e6, seed=21)
    bench.plant.vctrl_force = 0.95
    spent = await bench.until(lambda: bench.signal("lock") == 0, 2 * (WINDOW + 16))
    assert spent is not None, "lock held with vctrl at 0.95 V"
    assert bench.signal("lol") == 1, "lol does not rise with the drop of lock"
    await bench.cycles(200)
    assert bench.signal("lock") == 0
    bench.plant.vctrl_force = None
    bench.lock_cycle, bench.released = None, bench.cycle
    await bench.lock()
    assert bench.signal("lol") == 0
    assert bench.plant.params.vwin[0] < bench.plant.vctrl < bench.plant.params.vwin[1]


@cocotb.test(**TIMEOUT)
async def drift_out_of_window_relocks(dut):
    """A slow drift leaves the count right but vctrl above the window: lock drops after two
    windows outside, and the search finds the next band."""
    bench = await locked_bench(dut, 200e6, seed=22)
    band = bench.plant.band
    for step in range(70):
        bench.plant.freq_offset_hz = -1e6 * (step + 1)
        await bench.cycles(20)
    assert bench.plant.vwin_hi == 1, f"vctrl {bench.plant.vctrl:.3f} V is still inside"
    spent = await bench.until(lambda: bench.signal("lock") == 0, 3 * (WINDOW + 16))
    assert spent is not None, "lock held with vctrl outside its window"
    assert bench.signal("lol") == 1, "lol does not rise with the drop of lock"
    bench.lock_cycle, bench.released = None, bench.cycle
    await bench.lock()
    dut._log.info("band %d before the drift, %d after, vctrl %.3f V", band, bench.plant.band,
                  bench.plant.vctrl)
    assert bench.plant.band == band + 1
    assert bench.plant.params.vwin[0] < bench.plant.vctrl < bench.plant.params.vwin[1]


@cocotb.test(**TIMEOUT)
async def window_trip_after_settling_steps_band(dut):
    """The tuning drops a band step as the loop closes: after the settling time the window trips
    and the band steps up by one, then the loop locks."""
    bench = Bench(dut, Plant(fref_hz=200e6, seed=31))
    await bench.start()
    assert await bench.until(lambda: bench.closed_cycle is not None, LOCK_LIMIT) is not None
    band = bench.plant.band
    bench.plant.freq_offset_hz = -70e6
    await bench.lock(LOCK_LIMIT)
    dut._log.info("closed in band %d, locked in band %d at vctrl %.3f V", band, bench.plant.band,
                  bench.plant.vctrl)
    assert bench.plant.band == band + 1
    assert bench.band_steps_closed == 1
    assert (await bench.read(SEQ)) >> 4 & 7 == 1


@cocotb.test(**TIMEOUT)
async def pullin_outside_window_keeps_band(dut):
    """Closing 0.45 of a band step off target: vctrl leaves its window during the pull-in, and the
    band is kept because the window is ignored for the settling time."""
    params = LoopParams()
    step_hz = params.f_osc(8, params.vmid) - params.f_osc(7, params.vmid)
    params.tuning = shifted_tuning(params, params.n * 200e6 - params.f_osc(7, params.vmid) - 0.45 * step_hz)
    bench = Bench(dut, Plant(fref_hz=200e6, seed=32, params=params))
    await bench.start()
    await bench.lock()
    dut._log.info("vctrl outside its window for %d reference cycles after closing, band %d",
                  bench.excursions, bench.plant.band)
    assert bench.excursions >= 1, "vctrl never left its window, the test proves nothing"
    assert bench.band_steps_closed == 0


# Stopped reference

@cocotb.test(**TIMEOUT)
async def reference_stop_clears_lock(dut):
    """With the reference stopped, clk_q stops; the div_clk watchdog clears lock and sets lol."""
    bench = await locked_bench(dut, 200e6, seed=41)
    bench.plant.ref_running = False
    spent = await bench.until(lambda: bench.signal("lock") == 0 and bench.signal("lol") == 1, 60)
    assert spent is not None, "lock still high 60 cycles after the reference stopped"
    dut._log.info("lock cleared %d divided cycles after the reference stopped", spent)
    await bench.cycles(300)
    assert bench.signal("lock") == 0 and bench.signal("lol") == 1

    bench.plant.ref_running = True
    bench.lock_cycle, bench.released = None, bench.cycle
    await bench.lock()
    assert bench.signal("lol") == 0


# Direction

@cocotb.test(**TIMEOUT)
async def backward_start_restarts_ring(dut):
    """A backward first start is restarted with ring_alt toggled, and the loop then locks."""
    bench = Bench(dut, Plant(fref_hz=200e6, seed=51, launches=[False, True]))
    await bench.start()
    await bench.lock(LOCK_LIMIT + 200)
    assert bench.plant.launch_alts == [0, 1]
    status = status_bits(await bench.read(STATUS))
    assert status["tries"] == 2 and not status["dir_fault"]


@cocotb.test(**TIMEOUT)
async def backward_four_times_is_a_fault(dut):
    """Four backward starts: the ring stays off, no search runs, lock stays low, fault bit set."""
    bench = Bench(dut, Plant(fref_hz=200e6, seed=52, launches=[False] * 8))
    await bench.start()
    searched = False
    for _ in range(3000):
        await bench.cycles(1)
        assert bench.signal("lock") == 0
        searched |= bench.signal("cp_hold") == 0 or bench.signal("band") != 0
    assert not searched
    assert bench.plant.launch_alts == [0, 1, 0, 1]
    assert bench.signal("ring_en") == 0
    status = status_bits(await bench.read(STATUS))
    assert status["dir_fault"] and status["tries"] == 4 and not status["lock"]


# Calibration that cannot succeed

@cocotb.test(**TIMEOUT)
async def calibration_cannot_succeed(dut):
    """Every band 15 % slow: the search ends at the top band, fails, and lock stays low."""
    bench = Bench(dut, Plant(fref_hz=200e6, seed=61, freq_scale=0.85))
    await bench.start()
    for _ in range(3000):
        await bench.cycles(1)
        assert bench.signal("lock") == 0
    status = status_bits(await bench.read(STATUS))
    dut._log.info("status after 3000 cycles: %s", status)
    assert status["cal_fail"] and not status["lock"] and status["band"] == 15
    record("calibration_fail_flagged", 1)


@cocotb.test(**TIMEOUT)
async def calibration_gap_between_bands(dut):
    """Bands too narrow to overlap, the target in the gap: the window trips back and forth until
    the trip limit, then the failure is reported with lock low."""
    params = LoopParams()
    shift_hz = params.n * 200e6 - params.f_osc(7, params.vmid) - 0.5 * (
        params.f_osc(8, params.vmid) - params.f_osc(7, params.vmid))
    params.tuning = shifted_tuning(params, shift_hz, swing=0.2)
    bench = Bench(dut, Plant(fref_hz=200e6, seed=62, params=params))
    await bench.start()
    for _ in range(6000):
        await bench.cycles(1)
        assert bench.signal("lock") == 0
    status = status_bits(await bench.read(STATUS))
    dut._log.info("status after 6000 cycles: %s, band steps after closing %d", status,
                  bench.band_steps_closed)
    assert status["cal_fail"] and not status["lock"]
    assert bench.band_steps_closed >= 2


# Monitor

@cocotb.test(**TIMEOUT)
@cocotb.parametrize(spacing_ps=[5.0, -3.1, 0.0])
async def monitor_reads_spacing(dut, spacing_ps):
    """The chopped SAR reads an imposed spacing error to within a code, and chopping removes a
    comparator offset of about three codes."""
    monitor = Monitor(spacing_err_ps=spacing_ps, offset_v=6e-3)
    bench = Bench(dut, Plant(fref_hz=200e6, seed=71, monitor=monitor))
    await bench.start()
    await bench.cycles(40)
    strobes = bench.strobes
    await bench.write(CONTROL, 1 << 9)
    assert await bench.until(lambda: bench.signal("mon_en") == 1, 20) is not None

    runs, run = [], 0
    for _ in range(200 * 4):
        await bench.cycles(1)
        run = run + 1 if bench.signal("cmp_strobe") == 1 else 0
        runs.append(run)
        if bench.signal("mon_en") == 0:
            break
    result = await bench.read(MONITOR)
    raw = await bench.read(MON_RAW)
    low, high, mean = raw & 0x7F, raw >> 8 & 0x7F, result & 0x7F
    expect = 64 + spacing_ps / monitor.ps_per_code
    offset_codes = monitor.offset_v / (monitor.gain_v_per_ps * monitor.ps_per_code)
    dut._log.info("%.1f ps: codes %d (chop low) %d (chop high), mean %d, expected %.2f",
                  spacing_ps, low, high, mean, expect)
    assert result >> 15 == 1
    assert abs(mean - expect) <= 1.0
    assert abs((low - high) - 2 * offset_codes) <= 1.5
    assert bench.strobes - strobes == 14
    assert max(runs) <= 4, "strobe high for more than one clk_q cycle"


# Registers

@cocotb.test(**TIMEOUT)
async def register_reads_and_writes(dut):
    """Reset values, writable fields, read-only and unused addresses."""
    bench = Bench(dut, Plant(fref_hz=200e6, seed=81))
    await bench.start()
    await bench.cycles(8)
    assert await bench.read(CONTROL) == 0
    assert await bench.read(OVERRIDE) == 0
    await bench.write(CONTROL, 0x0005)
    assert await bench.read(CONTROL) == 0x0005
    await bench.write(OVERRIDE, 0xFFFF)
    assert await bench.read(OVERRIDE) == 0x000F
    status = await bench.read(STATUS)
    await bench.write(STATUS, 0xFFFF)
    assert (await bench.read(STATUS)) & 0x1F == status & 0x1F
    for addr in (7, 9, 15):
        assert await bench.read(addr) == 0
    await bench.write(CONTROL, 0)
    assert await bench.read(CONTROL) == 0


@cocotb.test(**TIMEOUT)
async def band_override_skips_search(dut):
    """With the override on and a restart, the ring starts again and the loop closes in the
    written band, one above the search's choice, without a search."""
    bench = await locked_bench(dut, 205e6, seed=82)
    band = bench.plant.band + 1
    await bench.write(OVERRIDE, band)
    await bench.write(CONTROL, 1 << 1 | 1 << 8)
    assert await bench.until(lambda: bench.signal("ring_en") == 0, 20) is not None, "no restart"
    assert bench.signal("lock") == 0
    bench.lock_cycle, bench.released = None, bench.cycle
    shorts = len([window for window in bench.windows if not window[2]])
    await bench.lock(WINDOW * 3)
    assert bench.plant.band == band
    assert len([window for window in bench.windows if not window[2]]) == shorts, "a coarse search ran"
    assert len(bench.plant.launch_alts) == 2


@cocotb.test(**TIMEOUT)
async def relock_off_stays_unlocked(dut):
    """With relock off, a loss of lock leaves lock low and lol high, and no search runs."""
    bench = await locked_bench(dut, 200e6, seed=83)
    await bench.write(CONTROL, 1)
    band = bench.plant.band
    bench.plant.vctrl_force = 0.95
    assert await bench.until(lambda: bench.signal("lock") == 0, 2 * (WINDOW + 16)) is not None
    bench.plant.vctrl_force = None
    for _ in range(2000):
        await bench.cycles(1)
        assert bench.signal("cp_hold") == 0 and bench.signal("lock") == 0
    assert bench.signal("lol") == 1 and bench.plant.band == band


# Pump trim

@cocotb.test(**TIMEOUT)
async def trim_never_ready_keeps_lock_low(dut):
    """The trim never becomes ready: the loop closes once and stays closed in its band, no lock
    window is counted, lock and lol stay low, and no search, band step or fault follows."""
    bench = Bench(dut, Plant(fref_hz=200e6, seed=91, trim_power_on_s=float("inf")))
    await bench.start()
    assert await bench.until(lambda: bench.closed_cycle is not None, LOCK_LIMIT) is not None
    band, windows = bench.plant.band, len(bench.windows)
    for _ in range(6000):
        await bench.cycles(1)
        assert bench.signal("lock") == 0 and bench.signal("lol") == 0
        assert bench.signal("cp_hold") == 0 and bench.signal("band") == band
    status = status_bits(await bench.read(STATUS))
    dut._log.info("6000 cycles after closing in band %d at vctrl %.3f V: %d windows, status %s", band,
                  bench.plant.vctrl, len(bench.windows) - windows, status)
    assert len(bench.windows) == windows, "a window ran with the trim not ready"
    assert bench.plant.closings == 1 and bench.band_steps_closed == 0
    assert bench.plant.params.vwin[0] < bench.plant.vctrl < bench.plant.params.vwin[1]
    assert not (status["lock"] or status["lol"] or status["cal_fail"] or status["dir_fault"])
    assert not status["trim_ready"] and status["tries"] == 1


@cocotb.test(**TIMEOUT)
async def trim_ready_late_delays_lock(dut):
    """The trim becomes ready 20 us after power-on: lock rises a whole window after it, not before."""
    fref_hz = 200e6
    bench = Bench(dut, Plant(fref_hz=fref_hz, seed=92, trim_power_on_s=20e-6))
    await bench.start()
    ready = round(20e-6 * fref_hz)
    await bench.lock(ready + WINDOW + 200)
    lock_at = bench.lock_cycle + bench.released
    dut._log.info("trim ready at cycle %d, lock at cycle %d, band %d", ready, lock_at, bench.plant.band)
    assert lock_at >= ready + WINDOW
    assert bench.plant.closings == 1 and bench.band_steps_closed == 0
    await hold_lock(bench, WINDOW + 100)


@cocotb.test(**TIMEOUT)
async def trim_drop_before_lock_restarts_window(dut):
    """Readiness drops for 100 cycles in the middle of the first lock window: that window is
    dropped, and lock comes a whole window after readiness returns."""
    bench = Bench(dut, Plant(fref_hz=200e6, seed=93))
    await bench.start()
    assert await bench.until(lambda: bench.closed_cycle is not None and bench.plant.trim_ready,
                             LOCK_LIMIT) is not None
    await bench.cycles(WINDOW // 2)
    assert bench.signal("lock") == 0
    bench.plant.trim_force = (0, 1)
    await bench.cycles(100)
    bench.plant.trim_force = None
    back = bench.cycle
    await bench.lock(WINDOW + 200)
    dut._log.info("readiness back at cycle %d, lock at cycle %d", back, bench.lock_cycle + bench.released)
    assert bench.lock_cycle + bench.released >= back + WINDOW


@cocotb.test(**TIMEOUT)
@cocotb.parametrize(cycles=[100, 400])
async def trim_glitch_while_locked_holds_lock(dut, cycles):
    """Readiness lost while locked for less than a window: lock and lol do not move."""
    bench = await locked_bench(dut, 200e6, seed=94)
    bench.plant.trim_force = (1, 0)
    await hold_lock(bench, cycles)
    bench.plant.trim_force = None
    await hold_lock(bench, 2 * (WINDOW + 16))


@cocotb.test(**TIMEOUT)
async def trim_lost_while_locked_relocks(dut):
    """Readiness lost while locked for good: lock drops at the end of the second window without
    it, lol rises, the search runs again, and the loop relocks once the trim is ready."""
    bench = await locked_bench(dut, 200e6, seed=95)
    bench.plant.trim_force = (1, 0)
    spent = await bench.until(lambda: bench.signal("lock") == 0, 2 * (WINDOW + 16) + 20)
    assert spent is not None, "lock held with the trim not ready for two windows"
    assert spent >= WINDOW, f"lock dropped {spent} cycles after the trim left readiness"
    assert bench.signal("lol") == 1
    assert await bench.until(lambda: bench.signal("cp_hold") == 1, 20) is not None, "no new search"
    bench.plant.trim_force = None
    bench.lock_cycle, bench.released = None, bench.cycle
    await bench.lock()
    assert bench.signal("lol") == 0
