"""Model bench helper tests"""

import pytest

from model.blocks import BandCurve
from sitad import model_bench, spice
from sitad.model_bench import BenchError


def test_temperature_moves_only_the_temp_line():
    print("the corner at 105 C keeps its process, supply and parameters")
    ctx = spice.Context("tt", workdir="runs/test_model_bench")
    hot = model_bench.at_temperature(ctx, 105.0)
    assert ".temp 105\n" in hot.header
    assert hot.header.replace(".temp 105", ".temp 25") == ctx.header
    assert hot.temp == 105.0 and ctx.temp == 25.0
    ctx.header = ctx.header.replace(".temp 25\n", "")
    with pytest.raises(BenchError):
        model_bench.at_temperature(ctx, 0.0)
    ctx.header += ".temp 1\n.temp 2\n"
    with pytest.raises(BenchError):
        model_bench.at_temperature(ctx, 0.0)


def test_chains_only_switch_cells_on():
    print("the bench's DCO chains only switch cells on; a carry step switches some off")
    for chain in (model_bench.HIGH_CHAIN, model_bench.LOW_CHAIN, model_bench.TEMPERATURE_CHAIN):
        model_bench.check_chain(chain)
    with pytest.raises(BenchError):
        model_bench.check_chain([(7, 48), (8, 48)])
    with pytest.raises(BenchError):
        model_bench.check_chain([(8, 48), (8, 47)])


def test_nearest_code_for_a_known_curve():
    print("6.5 GHz on a linear curve lies at band 18, fine 63 or its equal near mid code")
    curve = BandCurve(38.0, [85e-12, 3.5e-12])
    band, fine = model_bench.nearest_code(curve.period, 6.5e9)
    assert abs(1 / curve.period(band, fine) - 6.5e9) < 2.5e6
    assert band in (18, 19) and abs(fine - 48) <= 25
    with pytest.raises(BenchError):
        model_bench.nearest_code(curve.period, 20e9)


def test_windows_hold_three_edges_of_the_slowest_code():
    print("measure windows from the slowest period")
    assert model_bench.windows_for(300e-12) == pytest.approx(0.99)
    assert model_bench.windows_for(100e-12) == model_bench.LEAST_WINDOW_NS


def test_divider_deck_takes_the_loop_step_and_a_settled_div2():
    print("the divider deck runs at 3 ps with div2 started settled")
    deck = "* chain\n.options method=trap\n.tran 1p 2.000000e-09 0 1e-12 uic\n.end\n"
    adapted = model_bench._adapted(deck, 0.7)
    assert ".tran 1p 2.000000e-09 0 3p uic" in adapted
    assert ".ic v(xdiv2.y)=0.7 v(ck2b)=0.7\n.options method=trap" in adapted
    with pytest.raises(BenchError):
        model_bench._adapted(deck.replace(" uic", ""), 0.7)


def test_register_map_is_read_from_the_logic(tmp_path):
    print("register addresses come from the logic's source, in decimal or hex")
    from model import logic
    found = logic.register_map()
    assert found["N"] == 0 and found["KP"] == 4 and found["KI"] == 5
    other = tmp_path / "regs.sv"
    other.write_text("localparam logic [3:0] ADDR_N = 4'h0;\nlocalparam logic [3:0] ADDR_KP = 4'hA;\n"
                     "localparam logic [3:0] ADDR_KI = 4'd5;\n")
    assert logic.register_map(other) == {"N": 0, "KP": 10, "KI": 5}
    other.write_text("localparam logic [3:0] ADDR_N = 4'd0;\n")
    with pytest.raises(ValueError):
        logic.register_map(other)
