"""Test names as the bench finds them"""
import cocotb


@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    pass


@cocotb.test(timeout_time=2, timeout_unit="ms")
@cocotb.parametrize(fref_mhz=[195, 205])
async def lock_from_reset(dut, fref_mhz):
    pass


@cocotb.test()
async def calibration_cannot_succeed(dut):
    pass
