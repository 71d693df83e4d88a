"""Loop logic in ngspice through d_cosim."""

from pathlib import Path

from sitad import cosim_map, dco, spice

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "sitad_cosim.so"

REFERENCE_PERIOD_NS = 4.0
BAND_LINES = [f"mt{k}" for k in range(1, 8)] + [f"lb{k}" for k in range(3)]
FINE_LINES = [f"f{k}" for k in range(1, 97)]
STATUS_LINES = ["lock", "state0", "state1", "state2"]
RATIO_LINES = ["m0", "m1", "m2", "m3"]


def require_library(library=LIBRARY):
    library = Path(library)
    if not library.is_file():
        raise FileNotFoundError(f"{library} is missing, run `make cosim` to build it")
    return library


def bank_nodes():
    """Map the bank outputs onto the DCO's port names."""
    nodes = {f"mt[{k}]": f"mt{k + 1}" for k in range(7)}
    nodes.update({f"lb[{k}]": f"lb{k}" for k in range(3)})
    nodes.update({f"fine[{k}]": f"f{k + 1}" for k in range(96)})
    return nodes


def expected_lines(band, fine):
    """Return the logic level of each bank line for a band and fine code."""
    return dco.code_lines(band, fine)


def preset_nodes(band, fine):
    """Node map of the inputs and bank outputs common to every deck that runs the logic.

    The logic starts from a preset band and fine code, with the register port idle.
    """
    nodes = bank_nodes()
    nodes.update({
        "clk_ref": "clk_ref",
        "rst_n": "rst_n",
        "cnt_tg": "ctg",
        "reg_we": 0,
        "reg_addr": 0,
        "reg_wdata": 0,
        "cfg_fast_start": 1,
        "cfg_preset_band": band,
        "cfg_preset_fine": fine,
    })
    return nodes


def smoke_deck(library, band=20, fine=50, cycles=40, vdd=0.7, reset_ns=9.0):
    """Deck that starts the logic from the tie-offs and writes the bank lines."""
    if not 0 <= band <= 63 or not 0 <= fine <= 96:
        raise ValueError(f"band {band} or fine {fine} is outside the banks")
    stop_ns = cycles * REFERENCE_PERIOD_NS
    nodes = preset_nodes(band, fine)
    nodes.update({
        "tdc_q": ["vhigh"] * 8 + ["vlow"] * 8,
        "cnt_q": ["vhigh", "vlow", "vhigh", "vhigh"],
        "lock": "lock",
        "state": ["state0", "state1", "state2"],
        "div_m": RATIO_LINES,
    })
    probes = " ".join(f"v({name})" for name in ["clk_ref"] + BAND_LINES + FINE_LINES + STATUS_LINES
                      + RATIO_LINES)
    return f"""* logic co-simulation smoke check
.param vdd={vdd}
vsupply vhigh 0 {{vdd}}
vground vlow 0 0

* reference and reset through a driver's resistance
vreference reference 0 PULSE(0 {{vdd}} 1n 20p 20p 1.98n {REFERENCE_PERIOD_NS:g}n)
rreference reference clk_ref 2400
vreset reset 0 PWL(0 0 {reset_ns:g}n 0 {reset_ns + 0.02:g}n {{vdd}})
rreset reset rst_n 2400

* toggle bit moving once a period, away from the rising edge where the logic takes it
vtoggle toggle 0 PULSE(0 {{vdd}} 1.5n 20p 20p 3.98n {2 * REFERENCE_PERIOD_NS:g}n)
rtoggle toggle ctg 2400

{cosim_map.instance(nodes, library)}
.options method=trap
.control
set filetype=binary
tran 2p {stop_ns:g}n 0 10p
write smoke.raw {probes}
.endc
.end
"""


def run_smoke(workdir, library=LIBRARY, band=20, fine=50, cycles=40, reset_ns=9.0):
    """Run the smoke deck; return its waveforms, the expected line levels and CPU time."""
    library = require_library(library)
    workdir = Path(workdir)
    deck = smoke_deck(library, band=band, fine=fine, cycles=cycles, reset_ns=reset_ns)
    print(f"running the d_cosim smoke deck for {cycles} cycles in {workdir}")
    _, cpu = spice.run(deck, workdir, "smoke")
    waves = spice.read_raw(workdir / "smoke.raw")
    print(f"smoke deck done in {cpu:.2f} s of CPU")
    return waves, expected_lines(band, fine), cpu
