"""Trim loop of tx_logic around a model of the pads, the ladder and the comparator."""
import os
import sys
from pathlib import Path

from cocotb.simtime import get_sim_time
from cocotb.triggers import First, RisingEdge, Timer

import cocotb
import pads
from support import (CLK125_NS, COMMAND_TRIM, FULL_CODE, ROOT, read, record_figure, slice_codes, start,
                     start_soon, write)

sys.path.insert(0, str(ROOT / "rtl"))
import lambda_table  # noqa: E402

AC_SETTLE = 5250           # 4.2 tau of 100 ohm and 100 nF, in clk125 cycles
DC_SETTLE = 16
POLL_CYCLES = 512
POLLS = 400

LEVEL_OFFSET = 8.6e-3
RETRY_LIMIT = 6
LONGEST_RUN = 84           # decisions, as benches/rlm.py derives DECISION_LIMIT
VOTES = 5
OFFSET_NEEDS = (-7.5, -6.0, -4.0, -0.3, 4.0, 6.0, 7.5)
# Level-offset cases that end more than a code from their best code, with the reason
LISTED_MISSES = {}


class PadBench:
    """Follows the slice pins into the pad model and answers each comparator clock."""

    def __init__(self, dut, pad_model, comparator):
        self.dut = dut
        self.pads = pad_model
        self.comparator = comparator
        self.last_change = 0.0
        self.decisions = []
        self.taps = []

    def drive(self):
        dut = self.dut
        bits = format(int(dut.d.value), "0128b")[::-1]
        msb = sum(int(bit) for bit in bits[1::2]) / 64
        lsb = sum(int(bit) for bit in bits[0::2]) / 64
        return pads.Drive(slice_codes(dut), int(dut.swing.value), int(dut.trim.value), msb, lsb)

    async def follow(self):
        dut = self.dut
        watched = [dut.d, dut.trim, dut.swing, dut.code_m3, dut.code_m2, dut.code_m1, dut.code_0,
                   dut.code_p1, dut.trim_mode]
        while True:
            now = get_sim_time("ns") * 1e-9
            self.pads.set_drive(now, self.drive())
            self.last_change = now
            await First(*(signal.value_change for signal in watched))

    async def answer(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cmp_clk)
            now = get_sim_time("ns") * 1e-9
            mode = int(dut.trim_mode.value)
            vp, vn = self.pads.voltages(now)
            plus, minus = pads.comparator_inputs(mode, int(dut.tap_select.value), vp, vn)
            decision = self.comparator.decide(plus, minus, int(dut.cmp_offset.value))
            self.decisions.append((now, now - self.last_change, mode, decision))
            self.taps.append(int(dut.tap_select.value))
            await Timer(2, unit="ns")
            dut.cmp_out.value = decision


def signed_nibble(value):
    value &= 0xF
    return value - 16 if value & 8 else value


async def run_trim(dut, pad_model, comparator, settle=DC_SETTLE, time_limit=256):
    await start(dut)
    bench = PadBench(dut, pad_model, comparator)
    tasks = [start_soon(bench.follow()), start_soon(bench.answer())]
    await write(dut, "settle", settle)
    await write(dut, "trim_limit", time_limit)
    await write(dut, "command", COMMAND_TRIM)

    for _ in range(POLLS):
        for _ in range(POLL_CYCLES):
            await RisingEdge(dut.clk125)
        status = await read(dut, "trim_status")
        if status & 2:
            break
    else:
        raise AssertionError(f"trim still running after {POLLS * POLL_CYCLES} cycles")

    # A later run in the same test brings its own pads and comparator
    for task in tasks:
        task.cancel()

    flips = await read(dut, "trim_flips")
    ladder = await read(dut, "trim_ladder")
    ladder_b = await read(dut, "trim_ladder_b")
    shifts = await read(dut, "trim_shifts")
    result = {
        "status": status,
        "timeout": bool(status & 4),
        "out_of_range": bool(status & 8),
        "out_of_time": bool(status & 16),
        "trim": await read(dut, "trim"),
        "flip_a": flips & 0x1F,
        "flip_b": (flips >> 8) & 0x1F,
        "rho_tap": ladder & 0x7F,
        "lambda_tap": (ladder >> 8) & 0x7F,
        "rho_tap_b": ladder_b & 0x7F,
        "lambda_tap_b": (ladder_b >> 8) & 0x7F,
        "shift_a": signed_nibble(shifts),
        "shift_b": signed_nibble(shifts >> 8),
        "offset": await read(dut, "offset"),
        "bench": bench,
    }
    dut._log.info("trim run: %s", {key: value for key, value in result.items() if key != "bench"})
    return result


def ideal_code(needed_pct):
    return pads.TRIM_ZERO + needed_pct


def check_trimmed(result, pad_model, needed_pct, settle):
    assert not result["timeout"], f"time-out flag on a trimmable part: {result}"
    assert abs(result["trim"] - ideal_code(needed_pct)) <= 1, (
        f"trim {result['trim']} for a part needing {needed_pct}%")
    modes = {mode for _, _, mode, _ in result["bench"].decisions}
    assert {pads.MODE_ZERO, pads.MODE_A, pads.MODE_B} <= modes, f"comparator modes seen: {modes}"
    waits = [wait for _, wait, mode, _ in result["bench"].decisions if mode in (pads.MODE_A, pads.MODE_B)]
    shortest = min(waits) / (CLK125_NS * 1e-9)
    assert shortest >= settle, f"a decision came {shortest:.0f} cycles after a pad change, not {settle}"
    ratio = pads.rlm(pad_model.levels(result["trim"]))
    assert ratio >= 0.95, f"RLM {ratio:.4f} after trim"
    return ratio


async def trimmable_case(dut, needed_pct, offset, load=pads.LOAD, coupling=0.0, seed=1):
    settle = AC_SETTLE if coupling else DC_SETTLE
    pad_model = pads.Pads(load_p=load, load_n=load, coupling=coupling,
                          lsb_error=pads.lsb_error_for(needed_pct))
    comparator = pads.Comparator(offset=offset, seed=seed)
    result = await run_trim(dut, pad_model, comparator, settle=settle)
    ratio = check_trimmed(result, pad_model, needed_pct, settle)
    dut._log.info("needs %+.1f%%: trim %d, RLM %.4f", needed_pct, result["trim"], ratio)
    return result


@cocotb.test()
async def trim_needs_plus_end_with_offset(dut):
    """A part needing +7.5%, half a code inside the range, with 3 mV comparator offset."""
    await trimmable_case(dut, 7.5, 3e-3, seed=11)


@cocotb.test()
async def trim_needs_minus_end_with_offset(dut):
    """A part needing -7.5% with -3 mV offset."""
    await trimmable_case(dut, -7.5, -3e-3, seed=12)


@cocotb.test()
async def trim_slow_corner_loads(dut):
    """55.95 ohm loads (slow corner rppd), rho above 1/3."""
    result = await trimmable_case(dut, 3.0, 1e-3, load=55.95, seed=13)
    assert result["rho_tap"] in (57, 58), f"rho tap {result['rho_tap']} for rho 0.3588"


@cocotb.test()
async def trim_fast_corner_loads(dut):
    """44.7 ohm loads (fast corner rppd)."""
    result = await trimmable_case(dut, -3.0, -2e-3, load=44.7, seed=14)
    assert result["rho_tap"] in (50, 51), f"rho tap {result['rho_tap']} for rho 0.3089"


@cocotb.test()
async def trim_ac_coupled_far_end(dut):
    """100 nF coupling capacitors into 100 ohm: rho is 0, and every step waits 4.2 tau."""
    result = await trimmable_case(dut, 5.0, 2e-3, coupling=100e-9, seed=15)
    assert result["rho_tap"] <= 1, f"rho tap {result['rho_tap']} for an AC-coupled far end"
    assert result["lambda_tap"] == 80, f"lambda tap {result['lambda_tap']}, expected 80 (1/2)"


async def untrimmable_case(dut, needed_pct, offset, seed):
    pad_model = pads.Pads(lsb_error=pads.lsb_error_for(needed_pct))
    comparator = pads.Comparator(offset=offset, seed=seed)
    result = await run_trim(dut, pad_model, comparator)
    return result


@cocotb.test()
async def trim_untrimmable_mismatch(dut):
    """Parts needing +9.5% and -9.5% end with the time-out flag and keep their trim code."""
    flagged = []
    for needed_pct, offset, seed in ((9.5, 2e-3, 21), (-9.5, -2e-3, 22)):
        result = await untrimmable_case(dut, needed_pct, offset, seed)
        flagged.append(result["timeout"] and result["out_of_range"] and result["trim"] == pads.TRIM_ZERO)
        dut._log.info("needs %+.1f%%: timeout %s, trim %d", needed_pct, result["timeout"], result["trim"])
    record_figure("untrimmable_timeout", int(all(flagged)))
    assert all(flagged), f"time-out flags of the two untrimmable parts: {flagged}"


@cocotb.test()
async def trim_time_limit(dut):
    """With the AC far end's waits, a limit of 4 x 1024 cycles ends the run on time."""
    pad_model = pads.Pads(coupling=100e-9)
    result = await run_trim(dut, pad_model, pads.Comparator(seed=31), settle=AC_SETTLE, time_limit=4)
    assert result["timeout"] and result["out_of_time"] and not result["out_of_range"], result
    last = result["bench"].decisions[-1][0] if result["bench"].decisions else 0.0
    assert last < 4 * 1024 * CLK125_NS * 1e-9 + 1e-6, f"a decision at {last * 1e6:.1f} us, after the limit"


@cocotb.test()
async def trim_returns_to_mission_mode(dut):
    """After a run the ladder is off and the preset's codes and swing are back."""
    pad_model = pads.Pads(lsb_error=pads.lsb_error_for(2.0))
    await run_trim(dut, pad_model, pads.Comparator(seed=41))
    await RisingEdge(dut.clk125)
    await RisingEdge(dut.clk125)
    assert int(dut.trim_mode.value) == pads.MODE_OFF
    assert int(dut.cmp_clk.value) == 0
    assert slice_codes(dut) == {"m3": 0, "m2": 0, "m1": 2, "0": FULL_CODE - 2, "p1": 0}
    assert int(dut.swing.value) == 1
    assert int(dut.trim.value) == await read(dut, "trim")


@cocotb.test()
async def trim_range_sweep(dut):
    """Slow and fast loads, offsets of -3, 0 and +3 mV: every part needing up to 7.5% either way
    trims to RLM 0.98 or better, and every part needing 8.5% or more ends with the flag.

    A part that needs exactly 8.5% sits half a code beyond the range, where the rounded mean of
    the two thresholds can fall either side. One that ends at the end code instead of the flag is
    a listed miss.
    """
    misses = []
    listed = []
    ratios = []
    for load in (44.7, 55.95):
        for needed_pct in (-9.0, -8.5, -7.5, -7.0, -1.5, 0.5, 7.0, 7.5, 8.5, 9.0):
            for offset in (-3e-3, 0.0, 3e-3):
                seed = int(1000 + 10 * needed_pct + 1e4 * offset + load)
                pad_model = pads.Pads(load_p=load, load_n=load, lsb_error=pads.lsb_error_for(needed_pct))
                result = await run_trim(dut, pad_model, pads.Comparator(offset=offset, seed=seed))
                end_code = 0 if needed_pct < 0 else pads.TRIM_TOP
                if abs(needed_pct) == 8.5 and not result["timeout"] and result["trim"] == end_code:
                    listed.append((load, needed_pct, offset, f"trim {result['trim']}, no flag"))
                elif abs(needed_pct) > 8:
                    if not result["timeout"]:
                        misses.append((load, needed_pct, offset, "no flag"))
                elif result["timeout"]:
                    misses.append((load, needed_pct, offset, "flagged"))
                else:
                    ratios.append(pads.rlm(pad_model.levels(result["trim"])))
                    if ratios[-1] < 0.98:
                        misses.append((load, needed_pct, offset, f"trim {result['trim']}"))
    dut._log.info("sweep: %d parts trimmed, smallest RLM %.4f", len(ratios), min(ratios, default=0.0))
    for miss in listed:
        dut._log.info("sweep, listed miss: loads %.2f ohm, needs %+.1f%%, offset %+.0f mV: %s",
                      miss[0], miss[1], miss[2] * 1e3, miss[3])
    record_figure("trim_sweep_listed_misses", len(listed))
    assert not misses, f"parts trimmed wrongly: {misses}"


@cocotb.test()
async def trim_load_mismatch(dut):
    """Loads 2% apart (50.5 and 49.5 ohm): the two passes see different ratios, and the mean still trims."""
    pad_model = pads.Pads(load_p=50.5, load_n=49.5, lsb_error=pads.lsb_error_for(4.0))
    result = await run_trim(dut, pad_model, pads.Comparator(offset=1e-3, seed=51))
    ratio = check_trimmed(result, pad_model, 4.0, DC_SETTLE)
    dut._log.info("load mismatch: trim %d, RLM %.4f", result["trim"], ratio)


@cocotb.test()
async def trim_offset_search_ends(dut):
    """Offsets that zero at cmp_offset 10, 23, 1 and 31 trim; one that flips at code 0 and one
    that never flips end with the flag."""
    for offset, expected in ((3.25e-3, 10), (-3.25e-3, 23), (7.75e-3, 1), (-7.25e-3, 31),
                             (8.25e-3, None), (-7.75e-3, None)):
        pad_model = pads.Pads()
        result = await run_trim(dut, pad_model, pads.Comparator(offset=offset, noise=0.0))
        if expected is None:
            assert result["timeout"] and result["out_of_range"], f"offset {offset * 1e3} mV: {result}"
            assert result["trim"] == pads.TRIM_ZERO, f"offset {offset * 1e3} mV left trim {result['trim']}"
        else:
            assert result["offset"] == expected, f"offset {offset * 1e3} mV zeroed at {result['offset']}"
            check_trimmed(result, pad_model, 0.0, DC_SETTLE)


@cocotb.test()
async def trim_lambda_off_the_ladder(dut):
    """A 40 ohm far end puts lambda past tap 126: the run ends with the flag right after rho."""
    pad_model = pads.Pads(far_end=40.0)
    result = await run_trim(dut, pad_model, pads.Comparator(seed=61))
    assert result["timeout"] and result["out_of_range"], result
    assert result["rho_tap"] in (89, 90), f"rho tap {result['rho_tap']} for rho 0.556"
    assert result["trim"] == pads.TRIM_ZERO, f"trim {result['trim']} left after the flag"
    modes = {mode for _, _, mode, _ in result["bench"].decisions}
    assert pads.MODE_B not in modes, "pass B ran after lambda fell off the ladder"


def pass_thresholds(result):
    """Each pass's threshold in trim codes at its own lambda, as tx_trim takes it from the flip."""
    thresholds = []
    for flip, shift, rho_tap in ((result["flip_a"], result["shift_a"], result["rho_tap"]),
                                 (result["flip_b"], result["shift_b"], result["rho_tap_b"])):
        _, below, step, _ = lambda_table.entry(rho_tap)
        # A pass steps up from mid-scale when it flips above it, and from code 0 after a retry up
        rising = flip > pads.TRIM_ZERO if shift == 0 else shift > 0
        thresholds.append(flip + (-0.5 if rising else 0.5) + (below - shift * step) / 16)
    return thresholds


@cocotb.test()
async def trim_level_offset(dut):
    """Every level 8.6 mV high, then 8.6 mV low, on parts needing -7.5% to +7.5%. The two passes'
    thresholds sit about three codes either side of the best code, and their mean lands within
    a code of it; a pass whose threshold lies beyond an end retries further out on the ladder."""
    rows = []
    misses = []
    for level_offset in (LEVEL_OFFSET, -LEVEL_OFFSET):
        for index, needed_pct in enumerate(OFFSET_NEEDS):
            comparator_offset = (1e-3, -1e-3)[index % 2]
            seed = int(700 + 10 * needed_pct + 1e4 * level_offset)
            pad_model = pads.Pads(level_offset=level_offset, lsb_error=pads.lsb_error_for(needed_pct))
            result = await run_trim(dut, pad_model, pads.Comparator(offset=comparator_offset, seed=seed))
            best = pad_model.best_trim()
            key = (round(level_offset * 1e3, 1), needed_pct)
            if result["timeout"]:
                outcome = "flagged"
            else:
                threshold_a, threshold_b = pass_thresholds(result)
                outcome = (f"trim {result['trim']:2d}, RLM {pads.rlm(pad_model.levels(result['trim'])):.4f}, "
                           f"pass A {threshold_a:5.2f}, pass B {threshold_b:5.2f}")
            rows.append(f"{key[0]:+5.1f} mV  {needed_pct:+5.1f}%  best {best:2d} (RLM "
                        f"{pads.rlm(pad_model.levels(best)):.4f})  {outcome}  flips {result['flip_a']}, "
                        f"{result['flip_b']}  shifts {result['shift_a']:+d}, {result['shift_b']:+d}  taps "
                        f"{result['rho_tap']}/{result['lambda_tap']}, {result['rho_tap_b']}/{result['lambda_tap_b']}")
            if result["timeout"] or abs(result["trim"] - best) > 1:
                misses.append(key)

    for row in rows:
        dut._log.info("level offset: %s", row)
    folder = os.environ.get("LOGIC_FIGURES")
    if folder:
        (Path(folder) / "trim_level_offset.txt").write_text("\n".join(rows) + "\n")
    for key in misses:
        dut._log.info("level offset, %s miss: %+.1f mV, needs %+.1f%%: %s",
                      "listed" if key in LISTED_MISSES else "unlisted", *key, LISTED_MISSES.get(key, ""))
    for key in set(LISTED_MISSES) - set(misses):
        dut._log.info("level offset, listed miss now within a code: %+.1f mV, needs %+.1f%%", *key)
    record_figure("trim_level_offset_misses", len(misses))
    unlisted = [key for key in misses if key not in LISTED_MISSES]
    assert not unlisted, f"level-offset cases more than a code from their best: {unlisted}"


@cocotb.test()
async def trim_retry_limit(dut):
    """Every level 40 mV high on a part needing -7.5%: pass B's threshold lies about 13 codes
    below code 0, beyond six taps of retry, so the run ends with the flag within the longest
    run's decisions, after trying every tap out to six above lambda."""
    pad_model = pads.Pads(level_offset=40e-3, lsb_error=pads.lsb_error_for(-7.5))
    result = await run_trim(dut, pad_model, pads.Comparator(seed=71))
    assert result["timeout"] and result["out_of_range"] and not result["out_of_time"], result
    assert result["trim"] == pads.TRIM_ZERO, f"trim {result['trim']} left after the flag"
    bench = result["bench"]
    clocks = len(bench.decisions)
    assert clocks <= LONGEST_RUN * VOTES, f"{clocks} comparator clocks"
    pass_b = [tap for (_, _, mode, _), tap in zip(bench.decisions, bench.taps) if mode == pads.MODE_B]
    lambda_b = result["lambda_tap_b"]
    tried = sorted({tap for tap in pass_b if tap >= lambda_b})
    assert tried == list(range(lambda_b, lambda_b + RETRY_LIMIT + 1)), f"pass B taps from lambda: {tried}"
    dut._log.info("retry limit: flagged after %d decisions, pass B at taps %s", clocks // VOTES, tried)
