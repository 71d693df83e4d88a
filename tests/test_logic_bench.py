"""Logic bench checks and reset test"""

from pathlib import Path

import pytest

from model.blocks import BandCurve, Blocks
from sitad import logic_bench as bench

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TDC = {"step": 11e-12, "skew_7_8": -6e-12, "skew_8_9": 5e-12, "valid": 40e-12}
DIVIDER = {"delay": 60e-12, "ck2_delay": 20e-12, "s_lock": 13}


def word(lock=0, cal_fail=0, state=4, band=20, fine=48, m=13):
    return band | (fine << 6) | (m << 13) | (lock << 17) | (cal_fail << 18) | (state << 19)


def locking(rise, length, **fields):
    """Statuses with lock low before index rise and high from it."""
    return [word(lock=int(k >= rise), **fields) for k in range(length)]


# Lock from reset

def test_lock_known_answer():
    print("lock rising at index 99 reads cycle 100 and passes; at index 750 it misses 750")
    passed, detail = bench.check_lock(locking(99, 1000))
    assert passed and "lock at cycle 100," in detail
    assert bench.check_lock(locking(749, 1000))[0]
    assert not bench.check_lock(locking(750, 1000))[0]


def test_lock_fails_on_a_drop_cal_fail_or_no_lock():
    print("a fall after the rise, cal_fail, lock low at the end or no lock at all fail")
    statuses = locking(99, 1000)
    statuses[500] = word(lock=0)
    passed, detail = bench.check_lock(statuses)
    assert not passed and "1 drops" in detail
    statuses = locking(99, 1000)
    statuses[20] = word(cal_fail=1)
    assert not bench.check_lock(statuses)[0]
    assert not bench.check_lock(locking(99, 1000)[:-1] + [word(lock=0)])[0]
    assert not bench.check_lock(locking(2000, 1000))[0]
    assert not bench.check_lock([])[0]


def test_failure_known_answer():
    print("no lock and the failure state with cal_fail at the end pass; anything else fails")
    statuses = [word(state=1)] * 300 + [word(state=5, cal_fail=1)] * 100
    passed, detail = bench.check_failure(statuses)
    assert passed and "cal_fail from cycle 301" in detail
    assert not bench.check_failure(statuses[:300])[0]
    assert not bench.check_failure(statuses[:-1] + [word(state=4, cal_fail=1)])[0]
    assert not bench.check_failure(statuses[:-1] + [word(state=5, cal_fail=0)])[0]
    glimpse = list(statuses)
    glimpse[50] = word(lock=1, state=4)
    assert not bench.check_failure(glimpse)[0]
    assert not bench.check_failure([])[0]


# Stall, writes and reset

def stalled(from_reset=False, grace=4, relock=200):
    before = [] if from_reset else locking(100, 300)
    stall = [word(lock=1)] * grace + [word(state=5, cal_fail=1)] * (200 - grace)
    if from_reset:
        stall = [word(state=0)] * 20 + [word(state=5, cal_fail=1)] * 180
    after = [word(state=1)] * relock + [word(lock=1)] * (1000 - relock)
    return {"statuses": before + stall + after, "stall_at": len(before),
            "write_at": len(before) + len(stall)}


def test_stall_known_answer():
    print("a stall caught in 4 cycles and a relock 200 cycles after the write pass, both ways")
    for from_reset in (False, True):
        passed, detail = bench.check_stall(stalled(from_reset), from_reset)
        assert passed, detail
        assert "lock in 200 cycles" in detail


def test_stall_fails_on_late_detection_no_failure_state_or_no_relock():
    print("lock held past the detection delay, no failure state, or a late relock fail")
    assert not bench.check_stall(stalled(grace=bench.STALL_GRACE + 1), False)[0]
    result = stalled()
    end = result["write_at"] - 1
    result["statuses"][end] = word(state=4, cal_fail=1)
    assert not bench.check_stall(result, False)[0]
    assert not bench.check_stall(stalled(relock=bench.LOCK_LIMIT + 1), False)[0]
    result = stalled()
    result["statuses"][0:300] = [word(lock=0)] * 300
    assert not bench.check_stall(result, False)[0]
    assert not bench.check_stall({"statuses": [], "stall_at": None}, False)[0]


def writes_result(n_read=26, control=0x40 | 0x14, m_after=11, relock=300):
    statuses = locking(100, 200)
    refused = []
    for value in (27, 30):
        refused.append({"value": value, "at": len(statuses), "n_read": n_read,
                        "control_read": control})
        statuses += [word(lock=1)] * 100
    legal = []
    for value, m in ((22, m_after), (28, 14)):
        legal.append({"value": value, "at": len(statuses)})
        statuses += [word(state=1, m=m)] * relock + [word(lock=1, m=m)] * (1000 - relock)
    return {"statuses": statuses, "refused": refused, "legal": legal}


def test_refused_and_legal_writes_known_answer():
    print("refused writes read back 26 with the flag set; legal ones relock in 300 cycles")
    result = writes_result()
    passed, detail = bench.check_refused(result, 100)
    assert passed, detail
    passed, detail = bench.check_legal(result)
    assert passed and detail.count("in 300 cycles") == 2, detail


def test_writes_fail_on_a_changed_n_clear_flag_moved_m_or_late_relock():
    print("N read back changed, the flag clear, M moved, lock lost or a late relock fail")
    assert not bench.check_refused(writes_result(n_read=27), 100)[0]
    assert not bench.check_refused(writes_result(control=0x14), 100)[0]
    result = writes_result()
    result["statuses"][250] = word(lock=1, m=12)
    assert not bench.check_refused(result, 100)[0]
    result = writes_result()
    result["statuses"][260] = word(lock=0)
    assert not bench.check_refused(result, 100)[0]
    assert not bench.check_legal(writes_result(m_after=13))[0]
    assert not bench.check_legal(writes_result(relock=bench.LOCK_LIMIT + 1))[0]
    assert not bench.check_refused({"statuses": [], "refused": []}, 100)[0]
    assert not bench.check_legal({"statuses": [], "legal": []})[0]


def reset_result(held_word=None, relock=400, m=13):
    statuses = locking(100, 300, m=11)
    reset_at = len(statuses)
    statuses.append(word(lock=1, m=11))
    statuses += [held_word or word(state=0)] * 3
    statuses += [word(state=1, m=m)] * (relock - 1) + [word(lock=1, m=m)] * 500
    return {"statuses": statuses, "reset_at": reset_at, "release_at": reset_at + 3}


def test_reset_known_answer():
    print("three quiet cycles in reset and lock 400 cycles after release pass")
    passed, detail = bench.check_reset(reset_result())
    assert passed and "in 400 cycles" in detail, detail


def test_reset_fails_when_not_quiet_late_or_at_the_old_n():
    print("lock or a state in reset, a late relock or M left at 11 fail")
    assert not bench.check_reset(reset_result(held_word=word(lock=1, state=0)))[0]
    assert not bench.check_reset(reset_result(held_word=word(state=4)))[0]
    assert not bench.check_reset(reset_result(relock=bench.LOCK_LIMIT + 1))[0]
    assert not bench.check_reset(reset_result(m=11))[0]
    assert not bench.check_reset({"statuses": [], "reset_at": None})[0]


# Drift ramp

def ramp_result(**changes):
    result = {"lock_cycles": 500, "drops": 0, "lock_low": 0, "cal_fail": 0, "hops": 6,
              "hop_error_ui": 0.06, "band_start": 20, "band_hot": 17, "band_cold": 20}
    result.update(changes)
    return result


def test_ramp_direction_both_ways():
    print("the band must fall when the DCO slows hot and rise when it speeds up")
    assert bench.check_ramp(ramp_result(), True, 2)[0]
    assert not bench.check_ramp(ramp_result(), False, 2)[0]
    assert bench.check_ramp(ramp_result(band_hot=23), False, 2)[0]
    assert not bench.check_ramp(ramp_result(band_hot=23), True, 2)[0]
    assert not bench.check_ramp(ramp_result(band_hot=20), True, 2)[0]


def test_ramp_fails_on_drops_few_hops_or_large_hops():
    print("a drop, a cycle without lock, too few hops, cal_fail or a 0.26 UI hop fail")
    for changes in ({"drops": 1}, {"lock_low": 3}, {"hops": 1}, {"cal_fail": 1},
                    {"hop_error_ui": 0.26}, {"lock_cycles": 751}, {"lock_cycles": None}):
        assert not bench.check_ramp(ramp_result(**changes), True, 2)[0], changes
    assert bench.check_ramp(ramp_result(hops=1), True, 1)[0]
    passed, detail = bench.check_ramp(ramp_result(), True, 2)
    assert "6 hops, band 20 cold and 17 hot" in detail and "0.060 UI" in detail


def test_colder_band_higher_known_answer():
    print("a curve 2% slower at 105 C than at 0 C reads slower hot, and the swap reads faster")
    cold, hot = BandCurve(34.0, [80e-12, 3.0e-12]), BandCurve(34.0, [81.6e-12, 3.06e-12])
    tdc, divider = [(0.0, TDC), (105.0, TDC)], [(0.0, DIVIDER), (105.0, DIVIDER)]
    assert bench.colder_band_higher(Blocks([(0.0, cold), (105.0, hot)], tdc, divider),
                                    20, 48, 0.0, 105.0)
    assert not bench.colder_band_higher(Blocks([(0.0, hot), (105.0, cold)], tdc, divider),
                                        20, 48, 0.0, 105.0)


# Target sweep

def linear_blocks(ratio=34.0):
    return Blocks([(25.0, BandCurve(ratio, [80e-12, 3.0e-12]))], [(25.0, TDC)],
                  [(25.0, DIVIDER)])


def test_band_step_known_answer_both_ways():
    print("a curve of 34 fine LSB a band reads a 34 LSB step up and down; 17 reads 17")
    blocks = linear_blocks()
    assert bench.band_step_lsb(blocks, 21, 20, 30.0, 25.0) == pytest.approx(34.0, abs=1e-6)
    assert bench.band_step_lsb(blocks, 20, 21, 60.0, 25.0) == pytest.approx(34.0, abs=1e-6)
    assert bench.band_step_lsb(linear_blocks(17.0), 21, 20, 30.0, 25.0) == \
        pytest.approx(17.0, abs=1e-6)
    with pytest.raises(bench.BenchError, match="holds no code"):
        bench.band_step_lsb(blocks, 30, 20, 48.0, 25.0)


def sweep_result(stored=34.4, read=34, rail_at=None, before=20, after=21, rise=520, track_fine=20):
    """ACQUIRE at band `before` ending at cycle 400, OFFSET to band `after`, then TRACK with
    lock from index rise, 1000 cycles in all."""
    statuses = []
    for k in range(1000):
        if k <= 400:
            statuses.append(word(state=2, band=before, fine=54))
        elif k < 470:
            statuses.append(word(state=3, band=after, fine=track_fine))
        else:
            statuses.append(word(state=4, band=after, fine=track_fine, lock=int(k >= rise)))
    if rail_at is not None:
        statuses[rail_at] = word(state=4, band=after, fine=96, lock=int(rail_at >= rise))
    return {"statuses": statuses, "offset_stored": stored, "offset_read": read}


def sweep_check(result, ratio=34.0):
    return bench.check_sweep(bench.read_sweep(result, linear_blocks(ratio), 25.0))


def test_sweep_known_answer():
    print("a stored offset of 34.4 LSB against a 34 LSB band step passes, lock at cycle 521")
    passed, detail = sweep_check(sweep_result())
    assert passed, detail
    assert "lock at cycle 521" in detail and "(+0.40)" in detail and "0 cycles on a rail" in detail
    reading = bench.read_sweep(sweep_result(), linear_blocks(), 25.0)
    assert reading["bands"] == (20, 21) and reading["lock_cycles"] == 521


def test_sweep_fails_on_an_offset_off_either_way_or_half_the_step():
    print("offsets 1.6 LSB high or low, a halved band step and a wrong MEASURED fail")
    assert not sweep_check(sweep_result(stored=35.6, read=36))[0]
    assert not sweep_check(sweep_result(stored=32.4, read=32))[0]
    assert sweep_check(sweep_result(stored=32.6, read=33))[0]
    assert not sweep_check(sweep_result(), ratio=17.0)[0]
    assert not sweep_check(sweep_result(read=35))[0]


def test_sweep_fails_on_a_rail_a_late_lock_or_a_missing_reading():
    print("a rail cycle after the search, lock past 750 cycles, no OFFSET hop or no read fail")
    passed, detail = sweep_check(sweep_result(rail_at=800))
    assert not passed and "1 cycles on a rail" in detail
    assert sweep_check(sweep_result(rail_at=300))[0]
    assert not sweep_check(sweep_result(rail_at=380))[0]
    assert not sweep_check(sweep_result(rise=760))[0]
    passed, detail = sweep_check(sweep_result(after=20))
    assert not passed and "no OFFSET hop" in detail
    result = sweep_result()
    del result["offset_stored"]
    assert not sweep_check(result)[0]
    result = sweep_result()
    result["statuses"] = [word(state=1)] * 1000
    passed, detail = sweep_check(result)
    assert not passed and "no ACQUIRE" in detail


def test_sweep_fails_without_a_crash_on_a_run_that_ends_far_from_its_hop():
    print("a run that ends eleven bands away, or on a band whose curve holds no code, fails")
    passed, detail = sweep_check(sweep_result(before=63, after=52))
    assert not passed and "not next to band 63" in detail
    passed, detail = sweep_check(sweep_result(before=52, after=63))
    assert not passed and "not next to band 52" in detail
    passed, detail = sweep_check(sweep_result(track_fine=120), ratio=100.0)
    assert not passed and "holds no code" in detail


def test_sweep_targets_span_one_band_at_two_phases():
    print("sixteen targets from the mid code of one band towards the next, at phases 0 and 1/26")
    blocks = linear_blocks()
    goal = 1 / (22 * 250e6)
    band = bench.sweep_band(blocks, 22, 25.0)
    assert blocks.period(band, 48, 25.0) <= goal < blocks.period(band + 1, 48, 25.0)
    records = {"ff": {"blocks": blocks, "temperature": 25.0}}
    runs = bench.sweep_runs(records)
    assert len(runs) == 2 * bench.SWEEP_STEPS
    assert sorted({run["phase"] for run in runs}) == pytest.approx([0.0, 0.5 / 13])
    first = runs[0]["scale"] * blocks.period(band, 48, 25.0)
    assert first == pytest.approx(goal)
    last = runs[bench.SWEEP_STEPS - 1]["scale"]
    low, high = blocks.period(band, 48, 25.0), blocks.period(band + 1, 48, 25.0)
    assert last * (low + 15 / 16 * (high - low)) == pytest.approx(goal)
    assert all("scale" not in run for run in bench.sweep_runs({}))


def test_sweep_figures_take_the_worst_either_order():
    print("the worst lock time and offset error are found whichever run holds them")
    blocks = linear_blocks()
    records = {"ff": {"blocks": blocks, "temperature": 25.0}}
    runs = [{"name": "a"}, {"name": "b"}, {"name": "c"}]
    for order in ((sweep_result(rise=600, stored=35.2, read=35), sweep_result()),
                  (sweep_result(), sweep_result(rise=600, stored=35.2, read=35))):
        results = dict(zip("ab", order))
        found = bench.sweep_figures(runs, results, records)
        assert found["targets"] == 3 and found["locked"] == 2
        assert found["lock_us"] == pytest.approx(601 * 4e-3)
        assert found["offset_error_lsb"] == pytest.approx(1.2)
    found = bench.sweep_figures(runs, {"a": sweep_result(rise=900)}, records)
    assert found["locked"] == 0 and found["lock_us"] is None


# Forced offsets

def forced_result(**changes):
    result = {"lock_cycles": 517, "measured_lsb": 34.0625, "forced_lsb": 36.0625,
              "offset_read": 36, "hop_bands": [[8, 7]], "hop_cycles": [9893],
              "hop_errors_ui": [0.18], "drops": 0, "lock_low": 0, "cal_fail": 0,
              "cycles": 10893}
    result.update(changes)
    return result


def test_forced_known_answer_across_a_carry_both_ways():
    print("a hop from 8 to 7 or 7 to 8 or 16 to 15 at 0.18 UI passes; 9 to 8 crosses no carry")
    passed, detail = bench.check_forced(forced_result())
    assert passed and "first hop 8 to 7" in detail and "0.180 UI" in detail
    assert bench.check_forced(forced_result(hop_bands=[[7, 8]]))[0]
    assert bench.check_forced(forced_result(hop_bands=[[16, 15], [15, 14]],
                                            hop_errors_ui=[0.1, 0.1]))[0]
    assert not bench.check_forced(forced_result(hop_bands=[[9, 8]]))[0]
    assert not bench.check_forced(forced_result(hop_bands=[[6, 5]]))[0]


def test_forced_fails_on_a_large_hop_a_drop_or_a_stimulus_that_did_not_take():
    print("0.26 UI, a drop, a cycle without lock, no hop, no lock or a wrong MEASURED fail")
    for changes in ({"hop_errors_ui": [0.26]}, {"hop_errors_ui": [0.1, 0.26],
                                                 "hop_bands": [[8, 7], [7, 6]]},
                    {"drops": 1}, {"lock_low": 2}, {"cal_fail": 1}, {"hop_bands": [],
                                                                     "hop_errors_ui": []},
                    {"lock_cycles": None}, {"lock_cycles": 751}, {"offset_read": 34}):
        assert not bench.check_forced(forced_result(**changes))[0], changes


def test_forced_figures_take_the_worst_either_order():
    print("the worst hop and the drops add up whichever ramp holds them")
    runs = [{"name": "minus", "error_lsb": -2}, {"name": "plus", "error_lsb": 2},
            {"name": "lost", "error_lsb": 3}]
    for low, high in ((0.12, 0.31), (0.31, 0.12)):
        results = {"minus": forced_result(hop_errors_ui=[low], drops=1),
                   "plus": forced_result(hop_errors_ui=[high]), "lost": {"error": "raised"}}
        found = bench.forced_figures(runs, results)
        assert found["hop_error_ui"] == pytest.approx(0.31) and found["drops"] == 1
        assert found["by_error"] == {-2: low, 2: high}


# Reset test

def test_unknown_outputs_line():
    print("reading good, missing, doubled and garbled unknown_outputs lines")
    assert bench.unknown_outputs("tb_reset: 0 samples\nunknown_outputs = 17\n") == 17
    for text in ("", "unknown_outputs = 0\nunknown_outputs = 0\n", "unknown_outputs = x\n",
                 "unknown_outputs = -1\n", "unknown_outputs 3\n"):
        with pytest.raises(bench.BenchError):
            bench.unknown_outputs(text)


def test_reset_test_counts_planted_unknowns(tmp_path):
    print("the reset test reads 0 on the logic, 2 with an X and a Z planted")
    assert bench.reset_test(tmp_path, SOURCES, 1) == 0
    assert bench.reset_test(tmp_path, SOURCES, 0, plant=True) == 2


def test_reset_test_fails_on_a_missing_source(tmp_path):
    print("a source left out stops the reset test")
    with pytest.raises(bench.BenchError, match="did not compile"):
        bench.reset_test(tmp_path, [path for path in SOURCES if path.name != "sitad_pi.sv"], 0)


# Circuits that signoff gives

def test_netlist_circuits_give_the_record_digest(tmp_path):
    print("the cells that signoff includes give the same digest as circuits/ itself")
    cells = ["ref_buffer", "dco", "div2", "divcount", "retime_ff", "tdc", "out_buffer"]
    text = "* The cells of bench logic\n" + "".join(
        f'.include "{ROOT / "circuits" / (cell + ".sp")}"\n' for cell in cells)
    entries = bench.circuits_given(text)
    assert len(entries) == len(list((ROOT / "circuits").rglob("*.sp")))
    assert bench.cases.digest(entries, {"corner": "tt"}) == bench.cases.circuits_digest("tt")
    assert dict(bench.netlist_files(text))["dco.sp"] == (ROOT / "circuits" / "dco.sp").read_bytes()


def test_netlist_outside_circuits_missing_or_empty_fails(tmp_path):
    print("an include outside circuits/, a missing file or no include at all fails")
    outside = tmp_path / "dco.sp"
    outside.write_text("* dco\n")
    for text, message in ((f'.include "{outside}"\n', "no file of circuits"),
                          (f'.include "{ROOT / "circuits" / "pll.sp"}"\n', "does not exist"),
                          ("* The cells of bench logic\n", "no circuit")):
        with pytest.raises(bench.BenchError, match=message):
            bench.circuits_given(text)


# Model pieces of the bench

def test_ramp_profile_known_answer():
    print("0 to 105 and back over 1 ms reads 52.5 C at a quarter and 105 C at half time")
    from model.logic_cases import profile
    shape = profile([0.0, 105.0, 0.0], 1e-3)
    assert [shape(t) for t in (-1e-6, 0.25e-3, 0.5e-3, 0.75e-3, 2e-3)] == \
        pytest.approx([0.0, 52.5, 105.0, 52.5, 0.0])
    cooling = profile([105.0, 0.0], 0.5e-3)
    assert [cooling(t) for t in (0.0, 0.125e-3, 0.6e-3)] == pytest.approx([105.0, 78.75, 0.0])
    for temperatures, duration in (([25.0], 1e-3), ([0.0, 105.0], 0.0)):
        with pytest.raises(ValueError):
            profile(temperatures, duration)


def test_shifted_curve_puts_the_target_at_the_code():
    print("the scaled curves put N times 250 MHz at band 63 fine 99, past the rail")
    from model.logic_cases import scale_for, scaled
    blocks = Blocks([(25.0, BandCurve(34.0, [80e-12, 3.0e-12]))], [(25.0, TDC)],
                    [(25.0, DIVIDER)])
    scale = scale_for(blocks, 22, 63, 99, 25.0)
    shifted = scaled(blocks, scale)
    assert 1 / shifted.period(63, 99, 25.0) == pytest.approx(22 * 250e6)
    assert 1 / shifted.period(63, 96, 25.0) > 22 * 250e6
    assert shifted.period(10, 20, 25.0) == pytest.approx(scale * blocks.period(10, 20, 25.0))


def test_stalled_plant_repeats_its_last_word():
    print("a stalled divider hands the logic the same TDC word and capture every cycle")
    from model.logic_cases import StallingPlant
    blocks = Blocks([(25.0, BandCurve(34.0, [80e-12, 3.0e-12]))], [(25.0, TDC)],
                    [(25.0, DIVIDER)])
    plant = StallingPlant(blocks, 25.0)
    plant.start(0.3e-9, 32, 48, 13)
    running = [plant.cycle(32, 48, 13) for _ in range(6)]
    assert len(set(running)) > 1
    plant.stalled = True
    held = [plant.cycle(32, 48, 13) for _ in range(6)]
    assert held == [running[-1]] * 6
    plant.stalled = False
    assert len({plant.cycle(32, 48, 13) for _ in range(6)}) > 1


# Counting

def test_judge_counts_stale_records_and_runs_that_did_not_run(capsys):
    print("a stale record, a missing record, a run with no result and a run that raised "
          "each count once; a passing run does not")
    blocks = Blocks([(25.0, BandCurve(34.0, [80e-12, 3.0e-12]))], [(25.0, TDC)],
                    [(25.0, DIVIDER)])
    current = bench.cases.circuits_digest("tt")
    records = {"tt": {"corner": "tt", "digest": current, "blocks": blocks},
               "ss": {"corner": "ss", "digest": current, "blocks": blocks}}
    problems = {"ff": "blocks_ff.json is missing; run make cases"}

    def single(passed):
        return lambda result: [("", passed, "detail")]

    runs = [{"name": "good", "corner": "tt", "check": single(True)},
            {"name": "bad", "corner": "tt", "check": single(False)},
            {"name": "silent", "corner": "tt", "check": single(True)},
            {"name": "raised", "corner": "tt", "check": single(True)},
            {"name": "no record", "corner": "ff", "check": single(True)}]
    results = {"good": {}, "bad": {}, "raised": {"error": "FigureError: no edge"}}
    assert bench.judge(runs, results, records, problems) == 6
    lines = capsys.readouterr().out.splitlines()
    assert "case good: pass, detail" in lines
    assert any(line.startswith("case record ss: FAIL") and "make cases" in line for line in lines)
    assert any(line.startswith("case raised: FAIL, did not run (FigureError") for line in lines)
    assert any(line.startswith("case no record: FAIL") and "missing" in line for line in lines)

    # Hold the records to the cells that a netlist names
    text = "".join(f'.include "{ROOT / "circuits" / cell}.sp"\n' for cell in ("dco", "tdc"))
    records["ss"]["digest"] = bench.cases.circuits_digest("ss")
    assert bench.judge(runs[:1], results, records, problems, text) == 1
    assert bench.judge(runs[:1], results, records, problems, "* no cells\n") == 3


def test_split_budget_keeps_two_lsb_within():
    runs = [{"error_lsb": error} for error in (3, 0, -2, 2, -3, 1)]
    within, beyond = bench.split_budget(runs, budget=2)
    assert [run["error_lsb"] for run in within] == [0, -2, 2, 1]
    assert [run["error_lsb"] for run in beyond] == [3, -3]
    assert bench.split_budget([], budget=2) == ([], [])


# Fast starts in the half-period window

def window_result(rise=99, length=150, codes=(12, 12, 13), error=10e-12):
    return {"statuses": locking(rise, length), "first_codes": list(codes),
            "errors_s": [2e-9] * rise + [error] * (length - rise)}


def test_window_known_answer():
    print("a start reading 12 at -4 steps, lock at cycle 100 and 10 ps after it passes")
    passed, detail = bench.check_window(window_result(), -4, 11e-12)
    assert passed, detail
    assert "window gives 12 first" in detail and "lock at cycle 100," in detail
    assert "10.0 ps from the rising edge" in detail
    assert bench.check_window(window_result(codes=(4, 4)), 4, 11e-12)[0]
    assert bench.check_window(window_result(codes=(8, 8)), 0, 11e-12)[0]


def test_window_fails_on_a_false_lock_either_side():
    print("lock with the divided edge half a period off, early or late, fails")
    for error in (2e-9, -2e-9, 89e-12, -89e-12):
        passed, detail = bench.check_window(window_result(error=error), -4, 11e-12)
        assert not passed, detail
    assert bench.check_window(window_result(error=-87e-12), -4, 11e-12)[0]


def test_window_fails_on_a_start_outside_the_window_or_a_swapped_sign():
    print("a first count of 4 where 12 is due, or saturated, fails")
    for codes in ((4, 4), (16, 16), (0, 0), ()):
        assert not bench.check_window(window_result(codes=codes), -4, 11e-12)[0]


def test_window_fails_without_lock_errors_or_step():
    print("no lock, a missing divided edge after lock, no errors or no step fail")
    assert not bench.check_window(window_result(rise=2000), 0, 11e-12)[0]
    result = window_result(codes=(8,))
    result["errors_s"][120] = None
    assert not bench.check_window(result, 0, 11e-12)[0]
    result = window_result(codes=(8,))
    del result["errors_s"]
    assert not bench.check_window(result, 0, 11e-12)[0]
    assert not bench.check_window(window_result(codes=(8,)), 0, 0.0)[0]


def test_window_edge_reads_the_window_count_in_the_plant():
    print("the window's start edges read 12, 8 and 4 in the plant at 4 steps apart")
    from model.logic_cases import RecordingPlant, window_edge
    from model.plant import ones
    blocks = linear_blocks()
    centre = 0.5 * (TDC["skew_7_8"] + TDC["skew_8_9"])
    assert window_edge(blocks, 25.0, 0) == pytest.approx(2e-9 + centre)
    assert window_edge(blocks, 25.0, 4) - window_edge(blocks, 25.0, -4) == \
        pytest.approx(8 * TDC["step"])
    band, fine = bench.preset_code(blocks, 26, 25.0)
    for steps in bench.WINDOW_STEPS:
        plant = RecordingPlant(blocks, 25.0)
        plant.start(window_edge(blocks, 25.0, steps), band, fine, 13)
        plant.cycle(band, fine, 13)
        assert plant.codes == [8 - steps]
        assert plant.word == ((1 << 16) - 1) ^ ((1 << (8 + steps)) - 1)
        assert ones(plant.word) == 8 - steps


def test_window_runs_at_every_corner():
    print("three window starts at each corner, with a preset only where a record is")
    records = {"tt": {"blocks": linear_blocks(), "temperature": 25.0}}
    runs = [run for run in bench.case_runs(records) if run["kind"] == "window_start"]
    assert [(run["corner"], run["steps"]) for run in runs] == \
        [(corner, steps) for corner in ("tt", "ss", "ff") for steps in (-4, 0, 4)]
    band, fine = bench.preset_code(linear_blocks(), 26, 25.0)
    assert all(run["preset"] == [band, fine] for run in runs if run["corner"] == "tt")
    assert all(run["preset"] is None for run in runs if run["corner"] != "tt")
    assert all(run["n"] == 26 and run["limit"] == bench.LOCK_LIMIT for run in runs)
