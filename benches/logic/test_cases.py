import functools
import math

import cocotb

from harness import BAND, CTRL, PERIOD, RATIO, RATIO_CODE, STATUS, Bench, bits, drift_counts, record

LOCK_LIMIT = 10e-6               # s, lock from reset release
LOCK_CYCLES = 1000               # cycles allowed to reach lock in a case
SHORT_PAUSE = 0.3e-6             # s, slips the count without collapsing the bias
LONG_PAUSE = 2e-6                # s, DN held long enough to collapse the bias
HELD = 30                        # cycles a hold is watched
SEARCH_CYCLES = 4 * 36
RESET_VALUES = {CTRL: 0x04, RATIO: 0x02, BAND: 0x00, STATUS: 0x00}
RESET_OUTPUTS = {"lock": 0, "therm": 0, "ratio_sel": 2, "pd_core": 0, "bypass_core": 0, "startup_en": 0,
                 "preset": 1, "pfd_en": 0, "div_rst": 1}
PAUSE_STATES = ("BIAS", "SEARCH", "CLOSE", "WAIT_LOCK", "LOCKED")
DRIFT_RATE = 0.004               # counts a reference cycle, fb's walk with the loop open
LOL_DRIFT = 1.5                  # counts, the second capture instant passed from lock
DRIFT_TOLERANCE = 0.02           # counts, the loop's static error and the bench's 1 ps grid


def case(calibration_failure=False):
    def wrap(function):
        @functools.wraps(function)
        async def test(dut):
            record(function.__name__, calibration_failure=calibration_failure)
            await function(dut)
        return cocotb.test()(test)
    return wrap


# HELPERS

def good_bands(core, ratio):
    """Bands whose ideal count lies within one count of the best, as a count can land either side."""
    target = ratio * core.p.f_ref
    errors = [abs(32 * frequency / target - 32) for frequency in core.p.band_frequency]
    return {band for band, error in enumerate(errors) if error <= min(errors) + 1.0}


async def run_to_lock(bench, limit=LOCK_CYCLES):
    """Cycles to lock, or None; failure is checked by the caller."""
    return await bench.run_until(lambda sample: sample.lock, limit)


async def read(bench, address):
    result = bench.read(address)
    await bench.run(1)
    return result[0], result[1]


async def lock_from_release(bench, ratio):
    """Reset release to lock at one ratio; the index of the first sample after release."""
    await bench.start()
    await bench.release(ratio=None if ratio == 12 else ratio)
    since = len(bench.samples) - 1
    if await run_to_lock(bench) is None:
        bench.check(False, f"no lock at N = {ratio} within {LOCK_CYCLES} cycles of release")
    return since


async def check_locked_part(bench, ratio, since, name):
    sample = bench.sample
    if not sample.lock or "WAIT_LOCK" not in bench.states(since):
        bench.check(False, f"lock {sample.lock} in {sample.state}, not through WAIT_LOCK")
    else:
        lock_time = (sample.time - bench.released_at) * 1e-12
        record(name, lock_time_us=lock_time * 1e6, band=sample.band)
        bench.check(lock_time <= LOCK_LIMIT, f"lock took {lock_time * 1e6:.2f} us")
        bench.check(sample.band in good_bands(bench.core, ratio),
                    f"band {sample.band} kept, nearest {sorted(good_bands(bench.core, ratio))}")
        bench.check(sample.cal_fail == 0, "cal_fail set on a good part")
        bench.check(bench.states(since) == ["RESET", "BIAS", "SEARCH", "CLOSE", "WAIT_LOCK", "LOCKED"],
                    f"states {bench.states(since)}")
        bench.check(sample.ratio_sel == RATIO_CODE[ratio], f"ratio_sel {sample.ratio_sel}")
        searching = sum(1 for item in bench.samples[since:] if item.state == "SEARCH")
        closing = sum(1 for item in bench.samples[since:] if item.state == "CLOSE")
        bench.check(searching == SEARCH_CYCLES and closing == 1, f"SEARCH {searching} cycles, CLOSE {closing}")
        bench.check(sample.therm == (1 << sample.band) - 1, f"therm {sample.therm:07b} for band {sample.band}")
        await bench.run(100)
        bench.check(bench.sample.lock and not bench.sample.lol, "lock not held for 100 cycles")
        status, _ = await read(bench, STATUS)
        bench.check(status == (bench.sample.band << 4) | 1, f"STATUS reads {status:#04x}")


async def lock_case(dut, ratio, name):
    bench = Bench(dut)
    since = await lock_from_release(bench, ratio)
    await check_locked_part(bench, ratio, since, name)
    bench.finish()


async def start_and_reach(bench, state, ratio=None, into=0):
    """Release, run to the first cycle in state, then into cycles more."""
    await bench.start()
    await bench.release(ratio=ratio)
    found = await bench.run_until(lambda sample: sample.state == state, LOCK_CYCLES)
    bench.check(found is not None, f"{state} never reached")
    for _ in range(into):
        if bench.sample.state != state:
            break
        await bench.run(1)
    bench.check(bench.sample.state == state, f"left {state} early")


# LOCK FROM RESET RELEASE

@case()
async def lock_n8(dut):
    await lock_case(dut, 8, "lock_n8")


@case()
async def lock_n10(dut):
    await lock_case(dut, 10, "lock_n10")


@case()
async def lock_n12(dut):
    await lock_case(dut, 12, "lock_n12")


# BAND SEARCH

@case()
async def neighbour_trial(dut):
    bench = Bench(dut, "between_bands")
    since = await lock_from_release(bench, 12)
    trials = []
    for sample in bench.samples[since:]:
        if sample.state == "SEARCH" and (not trials or trials[-1] != sample.band):
            trials.append(sample.band)
    bench.check(trials == [4, 6, 5, 4], f"trial bands {trials}, not 4, 6, 5, 4")
    await check_locked_part(bench, 12, since, "neighbour_trial")
    bench.check(bench.sample.band == 5, f"band {bench.sample.band} kept, not 5")
    bench.finish()


@case()
async def fast_ring_counts(dut):
    # The first trial on band 4 counts 67 divided edges at N = 8
    bench = Bench(dut, "fast_ring")
    since = await lock_from_release(bench, 8)
    trials = []
    for sample in bench.samples[since:]:
        if sample.state == "SEARCH" and (not trials or trials[-1] != sample.band):
            trials.append(sample.band)
    bench.check(trials == [4, 2, 1, 0], f"trial bands {trials}, not 4, 2, 1, 0")
    await check_locked_part(bench, 8, since, "fast_ring_counts")
    bench.check(bench.sample.band == 0, f"band {bench.sample.band} kept, not 0")
    bench.finish()


@case(calibration_failure=True)
async def phase_ok_only(dut):
    bench = Bench(dut, "leaky_vctrl")
    await start_and_reach(bench, "WAIT_LOCK")
    entry = bench.cycle
    flagged = await bench.run_until(lambda sample: sample.cal_fail, 300)
    bench.check(flagged == 256, f"cal_fail after {flagged} cycles of WAIT_LOCK, not 256")
    before = bench.core.loop_state()
    await bench.run(100)
    waiting = bench.samples[-(bench.cycle - entry):]
    bench.check(not any(sample.lock for sample in waiting), "lock raised without phase_ok")
    bench.check(all(sample.state == "WAIT_LOCK" and sample.pfd_en and not sample.preset for sample in waiting),
                "the loop did not stay closed in WAIT_LOCK")
    after = bench.core.loop_state()
    bench.check(before is not None and after is not None and abs(after[0] - before[0]) < 20e-12
                and 0.5e-9 < abs(after[0]) < 5e-9,
                f"the part does not hold frequency with the phase off: {before} then {after}")
    status, _ = await read(bench, STATUS)
    bench.check(status & 0x07 == 0x04, f"STATUS reads {status:#04x}")
    bench.finish()


@case(calibration_failure=True)
async def bands_all_miss(dut):
    bench = Bench(dut, "bands_all_slow")
    await start_and_reach(bench, "CLOSE")
    bench.check(bench.sample.cal_fail == 1, "cal_fail not set when SEARCH ends")
    bench.check(bench.sample.band == 7, f"band {bench.sample.band} kept, not the fastest")
    await bench.run(1)
    bench.check(bench.sample.state == "WAIT_LOCK" and bench.sample.pfd_en and not bench.sample.preset,
                "the loop did not close")
    await bench.run(400)
    bench.check(not any(sample.lock for sample in bench.samples[-400:]), "lock on a part that cannot reach")
    bench.check(bench.sample.cal_fail == 1 and bench.sample.pfd_en, "cal_fail cleared or loop opened")
    bench.finish()


@case(calibration_failure=True)
async def ratio_code_3(dut):
    bench = Bench(dut)
    await lock_from_release(bench, 12)
    bench.write(RATIO, 3)
    await bench.run(1)
    sample = bench.sample
    bench.check(sample.state == "RESET" and sample.cal_fail == 1, "RATIO code 3 did not hold RESET with cal_fail")
    bench.check(sample.ratio_sel in (0, 1, 2), f"ratio_sel {sample.ratio_sel} is no ratio")
    await bench.run(HELD)
    bench.check(all(sample.state == "RESET" and not sample.lock for sample in bench.samples[-HELD:]),
                "left RESET with RATIO code 3")
    status, _ = await read(bench, STATUS)
    ratio, _ = await read(bench, RATIO)
    bench.check(status & 0x05 == 0x04 and ratio == 3, f"STATUS {status:#04x}, RATIO {ratio:#04x}")

    bench.write(RATIO, RATIO_CODE[10])
    await bench.run(1)
    bench.check(bench.sample.state == "BIAS" and bench.sample.cal_fail == 0, "no restart at BIAS after code 3")
    bench.check(await run_to_lock(bench) is not None, "no lock at N = 10 after code 3")
    bench.finish()


# RESTARTS

@case()
async def ratio_write_in_bias(dut):
    bench = Bench(dut)
    await start_and_reach(bench, "BIAS", into=3)
    bench.check(not bench.core.bias_ok, "the bias should still be collapsed early in BIAS")
    bench.write(RATIO, RATIO_CODE[8])
    await bench.run(1)
    write_cycle = bench.cycle
    found = await bench.run_until(lambda sample: sample.state == "SEARCH", 100)
    bench.check(found is not None and bench.cycle - write_cycle == 32,
                f"SEARCH {bench.cycle - write_cycle} cycles after the write, not 32")
    bench.check(bench.core.bias_ok, "SEARCH with the bias collapsed")
    bench.check(await run_to_lock(bench) is not None, "no lock at N = 8")
    bench.check(bench.sample.band in good_bands(bench.core, 8), f"band {bench.sample.band} at N = 8")
    bench.finish()


@case()
async def reference_pause(dut):
    bench = Bench(dut)
    await lock_from_release(bench, 12)
    await bench.run(20)
    bench.pause(LONG_PAUSE)
    await bench.run(1)
    bench.check(not bench.core.bias_ok, "the long pause did not collapse the bias in the model")
    since = len(bench.samples) - 1
    await bench.run(3)
    bench.check(bench.sample.lol == 1 and not bench.sample.lock, "no loss of lock after the pause")
    bench.check(bench.states(since)[:2] == ["LOCKED", "BIAS"] or bench.states(since)[0] == "BIAS",
                f"states after the pause {bench.states(since)}")
    relock = await run_to_lock(bench)
    bench.check(relock is not None, "no lock again after the pause")
    bench.check("SEARCH" in bench.states(since), "the restart skipped SEARCH")
    if relock is not None:
        record("reference_pause", relock_time_us=(bench.cycle - since + 1) * PERIOD * 1e-6)
    bench.finish()


@case()
async def lol_auto_relock(dut):
    bench = Bench(dut)
    await lock_from_release(bench, 12)
    bench.pause(SHORT_PAUSE)
    await bench.run(1)
    bench.check(bench.core.bias_ok, "the short pause should leave the bias up")
    since = len(bench.samples) - 1
    await bench.run(4)
    bench.check(bench.sample.lol == 1 and not bench.sample.lock, "no loss of lock after the short pause")
    bench.check(bench.states(since)[-1] == "BIAS", f"states {bench.states(since)}, no restart at BIAS")
    bench.check(await run_to_lock(bench) is not None, "no lock again")
    bench.check(bench.sample.lol == 1, "lol not sticky")
    bench.finish()


@case()
async def lol_no_relock(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.release()
    bench.write(CTRL, 0x00)
    bench.check(await run_to_lock(bench) is not None, "no lock")
    await bench.run(10)
    bench.pause(SHORT_PAUSE)
    await bench.run(1)
    since = len(bench.samples) - 1
    await bench.run(4)
    bench.check(bench.sample.lol == 1 and not bench.sample.lock, "no loss of lock after the short pause")
    await bench.run(300)
    after = bench.samples[since:]
    bench.check(not any(sample.startup_en or sample.preset for sample in after), "restarted without auto_relock")
    bench.check(all(sample.pfd_en for sample in after), "the loop opened without auto_relock")
    bench.check(bench.states(since)[:2] == ["LOCKED", "WAIT_LOCK"] or bench.states(since)[0] == "WAIT_LOCK",
                f"states {bench.states(since)}")
    bench.check(bench.sample.lock and bench.sample.lol, "lock did not return in place, or lol was lost")
    bench.finish()


@case()
async def band_override(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.release(band=0x80 | 6)
    since = len(bench.samples) - 1
    bench.check(await run_to_lock(bench) is not None, "no lock on the override band")
    bench.check(bench.states(since) == ["RESET", "BIAS", "CLOSE", "WAIT_LOCK", "LOCKED"],
                f"states {bench.states(since)}")
    bench.check(all(sample.band == 6 for sample in bench.samples[since + 2:]), "band left 6")

    since = len(bench.samples) - 1
    bench.write(BAND, 0x80 | 5)
    await bench.run(1)
    bench.check(await run_to_lock(bench) is not None, "no lock after the BAND write")
    bench.check(bench.states(since) == ["LOCKED", "BIAS", "CLOSE", "WAIT_LOCK", "LOCKED"],
                f"states {bench.states(since)}")
    bench.check(bench.sample.band == 5 and bench.sample.therm == 0b0011111, "band 5 not kept")
    bench.finish()


# POWER-DOWN AND BYPASS IN EACH STATE

async def hold_case(dut, state, bypass):
    bench = Bench(dut)
    into = {"BIAS": 10, "SEARCH": 50, "CLOSE": 0, "WAIT_LOCK": 5, "LOCKED": 20}[state]
    await start_and_reach(bench, state, into=into)
    bench.write(CTRL, 0x06 if bypass else 0x05)
    await bench.run(1)
    await bench.run(HELD)
    held = bench.samples[-HELD - 1:]
    bench.check(all(sample.state == "RESET" for sample in held), f"not held in RESET from {state}")
    bench.check(all(sample.pd_core and sample.bypass_core == int(bypass) for sample in held),
                "pd_core or bypass_core wrong")
    bench.check(all(not sample.lock and not sample.lol and sample.div_rst and not sample.pfd_en for sample in held),
                "lock detection, divider or PFD active in the hold")
    bench.check(not bench.core.bias_ok, "the bias survived the hold")

    bench.write(CTRL, 0x04)
    await bench.run(1)
    bench.check(bench.sample.state == "BIAS" and not bench.sample.pd_core, "no re-entry at BIAS")
    bench.check(await run_to_lock(bench) is not None, "no lock after the hold")
    bench.check(bench.sample.lol == 0, "lol set by the hold")
    bench.finish()


def hold_cases():
    for bypass in (False, True):
        for state in PAUSE_STATES:
            name = f"{'bypass' if bypass else 'pd'}_in_{state.lower()}"

            async def test(dut, state=state, bypass=bypass):
                await hold_case(dut, state, bypass)
            test.__name__ = test.__qualname__ = name
            globals()[name] = case()(test)


hold_cases()


# RESET IN EACH STATE

async def reset_case(dut, state):
    bench = Bench(dut)
    if state == "RESET":
        await bench.start()
        await bench.release(ratio=10)
        bench.write(CTRL, 0x05)
        await bench.run(5)
    else:
        into = {"BIAS": 10, "SEARCH": 50, "CLOSE": 0, "WAIT_LOCK": 5, "LOCKED": 20}[state]
        await start_and_reach(bench, state, ratio=10, into=into)
    bench.check(bench.sample.state == state, f"not in {state} before the reset")

    bench.assert_reset()
    probe = bench.read(STATUS)
    await bench.run(1)
    bench.check(probe[0] == 0 and probe[1] == RESET_OUTPUTS, f"asynchronous reset not seen: {probe}")
    for address, value in RESET_VALUES.items():
        register, outputs = await read(bench, address)
        bench.check(register == value, f"register {address} reads {register} in reset, not {value}")
        bench.check(outputs == RESET_OUTPUTS, f"outputs in reset {outputs}")

    await bench.release()
    bench.check(await run_to_lock(bench) is not None, "no lock after the reset")
    bench.check(bench.sample.ratio_sel == RATIO_CODE[12], "RATIO not back to its reset value")
    bench.finish()


def reset_cases():
    for state in ("RESET",) + PAUSE_STATES:
        name = f"reset_in_{state.lower()}"

        async def test(dut, state=state):
            await reset_case(dut, state)
        test.__name__ = test.__qualname__ = name
        globals()[name] = case()(test)


reset_cases()


# REGISTERS

@case()
async def lol_sticky_clear(dut):
    bench = Bench(dut)
    await lock_from_release(bench, 12)
    bench.pause(SHORT_PAUSE)
    await bench.run(5)
    bench.check(bench.sample.lol == 1, "no loss of lock")
    bench.check(await run_to_lock(bench) is not None, "no lock again")
    for data, expected in ((0x00, 1), (0xFD, 1), (0x02, 0)):
        bench.write(STATUS, data)
        await bench.run(1)
        bench.check(bench.sample.lol == expected, f"lol {bench.sample.lol} after writing {data:#04x}")
    status, _ = await read(bench, STATUS)
    bench.check(status == (bench.sample.band << 4) | 0x01, f"STATUS reads {status:#04x}")
    bench.finish()


@case()
async def lol_threshold(dut):
    bench = Bench(dut)
    await lock_from_release(bench, 12)
    await bench.run(5)
    bench.drop_edges = 1
    await bench.run(10)
    bench.check(bench.slip == -1, f"counts {bench.slip} apart after one lost edge")
    bench.check(bench.sample.lock and not bench.sample.lol, "loss of lock on a change of one count")
    bench.drop_edges = 1
    await bench.run(5)
    bench.check(bench.sample.lol and not bench.sample.lock, "no loss of lock on a change of two counts")
    bench.finish()


# LOSS OF LOCK BY DRIFT

async def drift_case(dut, rate, name):
    """Open the locked loop, let fb walk at rate counts a cycle, and find the drift at which lol sets."""
    bench = Bench(dut)
    await lock_from_release(bench, 12)
    await bench.run(20)
    bench.check(bench.sample.lock and bench.core.loop_state() is not None, "not locked before the drift")
    entry = bench.locked_at
    since = len(bench.samples)
    bench.core.drift(rate)
    found = await bench.run_until(lambda sample: sample.lol, round(3 / abs(rate)))
    bench.check(found is not None, f"no loss of lock within {round(3 / abs(rate))} cycles of drift")
    if found is None:
        bench.finish()

    # A sample after rising edge e reads the count captured on the falling edge before e - 1
    def drift_at(sample):
        reference = bench.fall_times[entry - 1]
        return drift_counts(bench.fb_times, reference, bench.fall_times[sample.cycle - 1], PERIOD)

    walk = [(drift_at(sample), sample) for sample in bench.samples[since:]]
    lost, lost_sample = walk[-1]
    held, _ = walk[-2]
    sign = math.copysign(1, rate)
    record(name, lol_drift_counts=lost, last_locked_drift_counts=held)
    bench.check(bench.slip == 2 * sign, f"counts {bench.slip} apart at loss of lock, not {2 * sign:+.0f}")
    bench.check(not lost_sample.lock, "lock still set with lol")
    bench.check(lost * sign >= LOL_DRIFT - DRIFT_TOLERANCE and held * sign <= LOL_DRIFT + DRIFT_TOLERANCE,
                f"lol set at {lost:+.3f} counts of drift, lock held to {held:+.3f}, not at {LOL_DRIFT * sign:+.1f}")
    one_count = [sample for drift, sample in walk if abs(drift) <= 1.0]
    bench.check(any(abs(drift) >= 1.0 - abs(rate) for drift, _ in walk[:-1]), "the walk skipped one count of drift")
    bench.check(all(sample.lock and not sample.lol for sample in one_count), "lock lost within one count of drift")

    await bench.run(3)
    bench.check(bench.sample.state == "BIAS" and bench.sample.lol,
                f"{bench.sample.state} after loss of lock, not BIAS")
    bench.finish()


@case()
async def drift_ahead(dut):
    await drift_case(dut, DRIFT_RATE, "drift_ahead")


@case()
async def drift_behind(dut):
    await drift_case(dut, -DRIFT_RATE, "drift_behind")


@case()
async def register_readback(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.release()
    for address, value in RESET_VALUES.items():
        register, _ = await read(bench, address)
        bench.check(register == value, f"register {address} reads {register} after reset, not {value}")

    for address, data, expected in ((RATIO, 0x01, 0x01), (RATIO, 0xFE, 0x02), (BAND, 0x85, 0x85),
                                    (BAND, 0x7F, 0x07), (CTRL, 0x00, 0x00), (CTRL, 0xFB, 0x03),
                                    (CTRL, 0x04, 0x04), (BAND, 0x85, 0x85), (RATIO, 0x01, 0x01)):
        bench.write(address, data)
        await bench.run(1)
        register, _ = await read(bench, address)
        bench.check(register == expected, f"register {address} reads {register:#04x} after {data:#04x}")

    bench.check(await run_to_lock(bench) is not None, "no lock at N = 10 on band 5")
    before, _ = await read(bench, STATUS)
    bench.write(STATUS, 0xFF)
    await bench.run(1)
    after, _ = await read(bench, STATUS)
    bench.check(before == 0x51 and after == 0x51, f"STATUS {before:#04x} then {after:#04x}, not 0x51")
    bench.check(bits(dut.ratio_sel) == 1, "ratio_sel does not follow RATIO")
    bench.finish()
