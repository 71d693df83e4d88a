"""Edge-by-edge plant tests"""

import math

import pytest

from model import blocks, plant
from model.blocks import BandCurve
from sitad import divider

REFERENCE = 4e-9
TDC = {"step": 10e-12, "skew_7_8": -4e-12, "skew_8_9": 6e-12, "valid": 120e-12}
DIVIDER = {"delay": 50e-12, "ck2_delay": 30e-12, "s_lock": 13}


def flat_blocks(period_at_code):
    """A DCO whose period is period_at_code plus 1 ps a band and 0.025 ps a fine code."""
    curve = BandCurve(40.0, [period_at_code - 20e-12 - 0.025e-12 * 48, 1e-12])
    return blocks.Blocks([(25.0, curve)], [(25.0, TDC)], [(25.0, DIVIDER)])


@pytest.mark.parametrize("skew_ps, code", [
    (1.0, 8), (-3.9, 8), (6.0, 8),                # code 8 runs from -4 to +6 ps
    (6.1, 9), (16.0, 9), (16.1, 10), (70.0, 15),  # one code each 10 ps later
    (-4.1, 7), (-13.9, 7), (-14.1, 6), (-70.0, 1),
    (90.0, 16), (500.0, 16), (-80.0, 0), (-500.0, 0),
])
def test_tdc_code_known_answers(skew_ps, code):
    print(f"divided edge {skew_ps:+.1f} ps from the reference reads code {code}")
    assert plant.tdc_code(skew_ps * 1e-12, TDC["step"], TDC["skew_7_8"], TDC["skew_8_9"]) == code


def test_tdc_code_in_the_middle_of_every_bin():
    print("sweeping the middle of each code's bin across the line")
    for code in range(17):
        if code > 8:
            skew = TDC["skew_8_9"] + (code - 8.5) * TDC["step"]
        elif code < 8:
            skew = TDC["skew_7_8"] - (7.5 - code) * TDC["step"]
        else:
            skew = 0.5 * (TDC["skew_7_8"] + TDC["skew_8_9"])
        assert plant.tdc_code(skew, TDC["step"], TDC["skew_7_8"], TDC["skew_8_9"]) == code


def test_on_frequency_holds_state_and_toggles():
    print("DCO at exactly 2M times the reference: one reload a period, error steady")
    model = plant.Plant(flat_blocks(REFERENCE / 26), 25.0)
    model.start(25e-12, 20, 48, 13)
    out = [model.cycle(20, 48, 13) for _ in range(10)]
    assert {state for _, state, _ in out} == {out[0][1]}
    assert [tg for _, _, tg in out[1:]] == [1 - tg for _, _, tg in out[:-1]]
    assert all(code == 10 for code, _, _ in out)
    assert model.errors == pytest.approx([25e-12] * 10, abs=1e-16)


@pytest.mark.parametrize("offset", [+0.2e-12, -0.2e-12])
def test_error_drifts_by_the_period_error(offset):
    print(f"DCO period off by {offset * 1e12:+.1f} ps: 26 periods a cycle of drift")
    model = plant.Plant(flat_blocks(REFERENCE / 26 + offset), 25.0)
    model.start(0.0, 20, 48, 13)
    for _ in range(6):
        model.cycle(20, 48, 13)
    drift = [b - a for a, b in zip(model.errors, model.errors[1:])]
    assert drift == pytest.approx([26 * offset] * 5, rel=1e-6)


@pytest.mark.parametrize("sign", [+1, -1])
def test_counter_excess_has_the_dco_sign(sign):
    print(f"a DCO {'fast' if sign > 0 else 'slow'} by one part in 26 reads excess {sign:+d}")
    model = plant.Plant(flat_blocks(REFERENCE / (26 + 2 * sign)), 25.0)
    model.start(0.0, 20, 48, 13)
    out = [model.cycle(20, 48, 13) for _ in range(8)]
    excess = divider.count_excess([s for _, s, _ in out], [t for _, _, t in out], 13)
    assert excess == [sign] * 7


def test_divided_edge_on_the_reference_captures_m():
    print("the capture with the divided edge on the reference edge")
    assert plant.lock_capture(flat_blocks(REFERENCE / 26), 25.0, 20, 48, 13) == 13
    assert plant.lock_capture(flat_blocks(REFERENCE / 22), 25.0, 20, 48, 11) == 11


@pytest.mark.parametrize("late,code", [(30e-12, 11), (-30e-12, 5), (2e-12, 8), (200e-12, 16)])
def test_tdc_word_follows_the_divided_edge(late, code):
    print(f"divided edge {late * 1e12:+.0f} ps: code {code}")
    model = plant.Plant(flat_blocks(REFERENCE / 26), 25.0)
    model.start(late, 20, 48, 13)
    assert model.cycle(20, 48, 13)[0] == code


def test_a_new_code_moves_the_phase_from_its_edge():
    print("one band more from edge 2 delays the divided edges by 26 ps a cycle")
    model = plant.Plant(flat_blocks(REFERENCE / 26), 25.0)
    model.start(10e-12, 20, 48, 13)
    for band in (20, 20, 21, 21, 21):
        model.cycle(band, 48, 13)
    assert model.errors[2] == pytest.approx(10e-12, abs=1e-15)
    assert model.errors[3] - model.errors[2] == pytest.approx(26e-12, rel=1e-3)


def test_noise_is_seeded_and_zero_by_default():
    print("noise sequences repeat with their seed")
    def run(noise):
        model = plant.Plant(flat_blocks(REFERENCE / 26), 25.0, noise=noise)
        model.start(0.0, 20, 48, 13)
        for _ in range(20):
            model.cycle(20, 48, 13)
        return model.errors
    quiet = run(None)
    assert quiet == pytest.approx([0.0] * 20, abs=1e-16)
    first = run(plant.Noise(7, dco_rms=1e-12, tdc_rms=1e-12))
    assert first == run(plant.Noise(7, dco_rms=1e-12, tdc_rms=1e-12))
    assert first != run(plant.Noise(8, dco_rms=1e-12, tdc_rms=1e-12))
    with pytest.raises(ValueError):
        plant.Noise(1, dco_rms=-1e-12)


def test_start_refuses_impossible_codes():
    print("a start outside the banks is refused")
    model = plant.Plant(flat_blocks(REFERENCE / 26), 25.0)
    with pytest.raises(blocks.BlockError):
        model.start(0.0, 64, 0, 13)
    with pytest.raises(blocks.BlockError):
        model.start(0.0, 20, 48, 0)
    assert math.isfinite(model.period(20, 48))


@pytest.mark.parametrize("late", [-3, -2, -1, 0, 1, 2, 3])
def test_captures_give_the_logic_its_integer_phase(late):
    print(f"divided edge {late:+d} ck2 periods late reads integer phase {late:+d}")
    period = REFERENCE / 26
    model = plant.Plant(flat_blocks(period), 25.0)
    model.start(late * 2 * period + 5e-12, 20, 48, 13)
    _, state, _ = model.cycle(20, 48, 13)
    assert divider.integer_phase(state, DIVIDER["s_lock"], 13) == late


# Half-period window: TDC with code 8 from -4 to +6 ps and 10 ps steps, so a falling edge
# reaches the whole line from -74 to +76 ps
@pytest.mark.parametrize("after_fall_ps, word", [
    (1.0, 0xFF00),      # centre: half the taps have seen the fall
    (-30.0, 0xFFE0),    # before the fall: 5 low, 11 high, reads late
    (30.0, 0xF800),     # after the fall: 11 low, 5 high, reads early
    (-73.9, 0xFFFE),    # just inside the window's early end
    (-74.1, 0xFFFF),    # just outside it: late saturated
    (75.9, 0x8000),     # just inside the window's late end
    (76.1, 0x0000),     # just outside it: early saturated
])
def test_tdc_word_near_the_falling_edge(after_fall_ps, word):
    print(f"divided edge {after_fall_ps:+.1f} ps from the falling edge reads {word:#06x}")
    skew = after_fall_ps * 1e-12
    tdc = (TDC["step"], TDC["skew_7_8"], TDC["skew_8_9"])

    # Read against the rising edge before the fall and against the one after it
    before = plant.tdc_word(skew + REFERENCE, skew + REFERENCE / 2, skew, *tdc)
    after = plant.tdc_word(skew, skew - REFERENCE / 2, skew - REFERENCE, *tdc)
    assert before == word
    assert after == word
    assert plant.ones(word) == bin(word).count("1")


@pytest.mark.parametrize("after_rise_ps, word", [
    (30.0, 0x07FF),     # thermometer, as tdc_code gives
    (-30.0, 0x001F),
    (200.0, 0xFFFF),    # late saturation, far from either falling edge
    (-200.0, 0x0000),   # early saturation
    (1000.0, 0xFFFF),   # a quarter period late
    (-1000.0, 0x0000),  # a quarter period early
])
def test_tdc_word_away_from_the_falling_edges(after_rise_ps, word):
    print(f"divided edge {after_rise_ps:+.1f} ps from the rising edge reads {word:#06x}")
    skew = after_rise_ps * 1e-12
    found = plant.tdc_word(skew + REFERENCE / 2, skew, skew - REFERENCE / 2, TDC["step"],
                           TDC["skew_7_8"], TDC["skew_8_9"])
    assert found == word
    assert plant.ones(found) == plant.tdc_code(skew, TDC["step"], TDC["skew_7_8"],
                                               TDC["skew_8_9"])


@pytest.mark.parametrize("after_fall_ps, code", [
    (1.0, 8), (-30.0, 11), (30.0, 5), (-73.9, 15), (-74.1, 16), (75.9, 1), (76.1, 0),
])
def test_plant_reads_the_half_period_window(after_fall_ps, code):
    print(f"plant: divided edge {after_fall_ps:+.1f} ps from the falling edge counts {code}")
    model = plant.Plant(flat_blocks(REFERENCE / 26), 25.0)
    model.start(REFERENCE / 2 + after_fall_ps * 1e-12, 20, 48, 13)
    assert model.cycle(20, 48, 13)[0] == code
    assert plant.ones(model.word) == code


def test_plant_places_the_falling_edge_by_the_duty_cycle():
    print("a 40% duty cycle moves the window 400 ps earlier")
    model = plant.Plant(flat_blocks(REFERENCE / 26), 25.0, duty=0.4)
    model.start(0.4 * REFERENCE + 1e-12, 20, 48, 13)
    assert model.cycle(20, 48, 13)[0] == 8
    model = plant.Plant(flat_blocks(REFERENCE / 26), 25.0, duty=0.4)
    model.start(0.5 * REFERENCE + 1e-12, 20, 48, 13)
    assert model.cycle(20, 48, 13)[0] == 0
    for duty in (0.0, 1.0, -0.5):
        with pytest.raises(ValueError):
            plant.Plant(flat_blocks(REFERENCE / 26), 25.0, duty=duty)


def test_plant_window_holds_its_word_until_the_next_edge():
    print("the window's word holds while the divided edge stays on the falling edge")
    model = plant.Plant(flat_blocks(REFERENCE / 26), 25.0)
    model.start(REFERENCE / 2 + 1e-12, 20, 48, 13)
    codes = [model.cycle(20, 48, 13)[0] for _ in range(5)]
    assert codes == [8] * 5
    assert model.word == 0xFF00
