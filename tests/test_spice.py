"""Corner and crossing headers"""

import pytest

from sitad import spice


@pytest.mark.parametrize("name, corner, temp, vdd, cscale, rscale", [
    ("ss_cold", "ss", 0, 0.665, 1.1, 1.15),
    ("ff_hot_low", "ff", 105, 0.665, 0.9, 0.85),
    ("ss_small_c", "ss", 105, 0.665, 0.9, 0.85),
    ("ff_large_c", "ff", 0, 0.735, 1.1, 1.15),
    ("tt", "tt", 25, 0.7, 1.0, 1.0),
])
def test_condition_sets_temperature_supply_and_passives(tmp_path, name, corner, temp, vdd,
                                                        cscale, rscale):
    print(f"checking the header of {name}")
    ctx = spice.condition_context(name, tmp_path, cells=[])
    lines = ctx.header.splitlines()
    assert ctx.corner == corner and ctx.condition == name
    assert f".temp {temp}" in lines and f".param vdd={vdd}" in lines
    assert f".param cscale={cscale}" in lines and f".param rscale={rscale}" in lines
    assert sum(line.startswith(".param cscale") for line in lines) == 1
    assert sum(line.startswith(".param rscale") for line in lines) == 1
    assert (ctx.temp, ctx.vdd) == (temp, vdd)
    assert ctx.params["cscale"] == cscale and ctx.params["rscale"] == rscale
    assert ctx.netlist == ""


def test_header_without_the_parameter_raises():
    with pytest.raises(ValueError):
        spice.with_params("* corner\n.param vdd=0.7\n", {"rscale": 0.85})
    with pytest.raises(ValueError):
        spice.with_params(".param rscale=1\n.param rscale=1\n", {"rscale": 0.85})
    assert spice.with_params(".param rscalex=1\n.param rscale=1\n", {"rscale": 0.85}) == \
        ".param rscalex=1\n.param rscale=0.85\n"
