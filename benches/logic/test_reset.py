# ============================================================================
# test_reset.py  unknown outputs of nermash_logic around reset
# ============================================================================

import cocotb
from cocotb.triggers import Timer

from harness import write_result

OUTPUTS = ("prdata", "pready", "pslverr", "en", "pfd_rst_n", "band", "icp", "bleed_en",
           "vtune_force", "dcc_en", "lock", "lol", "cal_fail", "p")
INPUTS = ("psel", "penable", "pwrite", "paddr", "pwdata", "hi", "lo", "div_clk")

REF_HALF_PS = 4000
DIV_HALF_PS = 4100
STEP_PS = 500


def unknown(dut):
    return {name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable}


@cocotb.test()
async def reset_outputs(dut):
    """Sample every output each 0.5 ns from power-up, through reset and its release, div_clk stopped then running."""
    seen = set()
    samples = 0

    # power-up with reset asserted and the inputs idle
    dut.rst_n.value = 0
    dut.ref_clk.value = 0
    for name in INPUTS:
        getattr(dut, name).value = 0
    await Timer(1, unit="ps")

    async def sample(duration_ps, ref=True, div=False):
        nonlocal samples
        for step in range(duration_ps // STEP_PS):
            time = step * STEP_PS
            if ref:
                dut.ref_clk.value = (time // REF_HALF_PS) % 2
            if div:
                dut.div_clk.value = (time // DIV_HALF_PS) % 2
            await Timer(STEP_PS, unit="ps")
            seen.update(unknown(dut))
            samples += 1

    await sample(100_000)
    dut.rst_n.value = 1
    await sample(200_000)
    await sample(200_000, div=True)

    # reset again while div_clk runs, and release it
    dut.rst_n.value = 0
    await sample(50_000, div=True)
    dut.rst_n.value = 1
    await sample(100_000, div=True)

    for name in sorted(seen):
        dut._log.error(f"output {name} unknown after power-up")
    write_result("reset", {"unknown_outputs": sorted(seen), "samples": samples})
    assert not seen, f"unknown outputs: {sorted(seen)}"
