"""Jitter estimate"""

import math
import re
from pathlib import Path

import numpy as np

from model import phase_noise
from model.phase_noise import BAND, REFERENCE_HZ, sequence_band_rms, welch_psd  # noqa: F401
from sitad import dco, spice
from sitad.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "sitad_logic.sv"
REGISTERS = ROOT / "rtl" / "sitad_regs.sv"

# Kicks. The ring settles within the edge after a kick (a 2 fC kick moved the next osc edge
# within 1 fs of the later ones at tt), so kicks two periods apart leave one clean edge
# between them. The signs alternate, so that the steps cannot pile up into a ramp that the
# settled period would take up. A quiet period after every QUIET_EVERY kicks gives two clean
# edges in a row, which tie the fitted drift to the period along the run. Without them the
# larger kicks at ff read 5% off the smaller ones, and a drift of one degree more or less
# moved that by several per cent.
#
# A 2 fC kick moves an edge by at most 0.35 ps at tt and 0.23 ps at ff, and kicks of 1, 2 and
# 4 fC each read within 3% of the peak of twice their charge, so 2 fC is well inside the
# linear region. The fit leaves 2 fs rms or less, a hundredth of the smallest peak shift.
#
# The time grid, not the kick, set the spread at 64 points a period (2.4 ps). Kicks of no
# charge still moved edges by up to 21 fs, and the larger kicks read 4 to 15% off, with no
# order in kick size or step. At 128 points the reading settles to 1.5 to 3% at tt and ff and
# both wire loads, and 160 points moved it by less than 1%.
KICK_WIDTH = 4e-12
KICK_CHARGE = 2e-15
CHECK_CHARGE = 4e-15
KICKS = 16
CHECK_PHASES = (0, 4, 8, 12)  # the kicks whose phases the larger kicks repeat
KICK_SPACING = 2
QUIET_BEFORE = 8  # periods from the 0 V start to the first kick
QUIET_AFTER = 4
QUIET_EVERY = 6
STARTUP_EDGES = 3
POINTS_A_PERIOD = 128
DRIFT_DEGREE = 3  # the slow drift of the settled period as inner nets leak to their levels

# The larger kicks, halved, must land on the curve of the smaller ones within this share of
# its peak, and the edges must fit the settled period within this share of the peak shift
LINEARITY = 0.1
RESIDUAL_SHARE = 0.05

# Bias points. Every ring node is held at its voltage of the instant by a stiff source behind
# a noiseless 1 ohm sense resistor, so the noise current into ring1 is the sense voltage over
# 1 ohm, without a transimpedance to divide out.
BIAS_POINTS = 12
SENSE_OHMS = 1.0
FLICKER_AT = 1e6
NOISE_PARTS = ("1overf", "corl", "id", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs")
RING_NODES = 3
GRID = 240

# Loop
N_CENTRE = 26


class JitterError(ValueError):
    pass


def finite_array(values, name, length=None):
    try:
        return phase_noise.finite_array(values, name, length)
    except phase_noise.SequenceError as error:
        raise JitterError(str(error)) from None


# Kick schedule and deck

def kick_schedule(period, charge=KICK_CHARGE, check_charge=CHECK_CHARGE):
    """Kick centres (s) and charges (C): KICKS kicks spread over one period, then the
    larger kicks at the phases of CHECK_PHASES, signs alternating, two periods apart with
    the quiet periods of quiet_periods."""
    if not period > 0:
        raise JitterError("the period must be positive")
    phases = [index / KICKS for index in range(KICKS)]
    phases += [phases[index] for index in CHECK_PHASES]
    sizes = [charge] * KICKS + [check_charge] * len(CHECK_PHASES)
    kicks = []
    for index, (phase, size) in enumerate(zip(phases, sizes)):
        start = (QUIET_BEFORE + KICK_SPACING * index + quiet_periods(index) + phase) * period
        kicks.append((start, size * (1 if index % 2 == 0 else -1)))
    stop = (QUIET_BEFORE + KICK_SPACING * len(kicks) + quiet_periods(len(kicks) - 1)
            + QUIET_AFTER) * period
    return kicks, stop


def quiet_periods(index):
    """Quiet periods before kick index: one after every QUIET_EVERY smaller kicks, and one
    before the larger kicks, whose phases start again from 0."""
    return min(index, KICKS) // QUIET_EVERY + (index >= KICKS)


def kick_source(kicks, node="xdco.ring1", width=KICK_WIDTH):
    """A bench current source into one ring node: a triangle of the kick's charge at each
    kick centre."""
    points = ["0 0"]
    last = 0.0
    for centre, charge in kicks:
        start = centre - width / 2
        if start <= last:
            raise JitterError("kicks overlap or start before the run")
        points += [f"{start:.6e} 0", f"{centre:.6e} {2 * charge / width:.6e}",
                   f"{centre + width / 2:.6e} 0"]
        last = centre + width / 2
    return dco.continued(f"Ikick 0 {node} pwl(", points) + ["+ )"]


def isf_deck(ctx, band, fine, kicks, stop, step):
    """The DCO at one code with div2 and out_buffer on osc, from 0 V, with the kicks."""
    deck = dco.code_deck(ctx.header, ctx.netlist, band, fine, stop * 1e9, raw="isf.raw",
                         max_step_ps=float(f"{step * 1e12:.3g}"))
    lines = ["* Charge kicks into ring1"] + kick_source(kicks) + [""]
    marker = ".options method=trap"
    if deck.count(marker) != 1:
        raise JitterError("the DCO deck has an unexpected form")
    deck = deck.replace(marker, "\n".join(lines) + marker, 1)
    return deck.replace("write isf.raw v(osc) i(vdco)",
                        "write isf.raw v(osc) v(xdco.ring1) v(xdco.ring2) v(xdco.ring3)", 1)


# Reading the kicks

def kick_shifts(edges, kicks, startup=STARTUP_EDGES, degree=DRIFT_DEGREE):
    """Permanent shift of the edges (s, later positive) at each kick, the phase of each
    kick in the period, and the rms residual of the fit (s).

    The edges after start-up are fitted at once with a slow polynomial of the edge count
    (the settled period and its drift), an alternation (div2 loads osc differently in its two
    states) and a step at each kick. The first edge after a kick is left out, since the ring
    may still be settling on it.
    """
    edges = finite_array(edges, "edges")
    if np.any(np.diff(edges) <= 0):
        raise JitterError("edge times must rise")
    centres = finite_array([kick[0] for kick in kicks], "kick times")
    edges = edges[startup:]
    if len(edges) < 8:
        raise JitterError(f"{len(edges)} edges after start-up, too few to read kicks")
    count = len(edges)
    first_after = np.searchsorted(edges, centres)
    if np.any(first_after < 3) or np.any(first_after > count - 4):
        raise JitterError("every kick needs three clean edges before the first and after "
                          "the last")
    if np.any(np.diff(first_after) < 2):
        raise JitterError("two kicks share a period, or leave no clean edge between them")

    # Phase of each kick from the edge before it
    before = edges[first_after - 1]
    periods = edges[first_after] - before
    local = 0.5 * (periods + (edges[first_after + 1] - edges[first_after]))
    phases = np.mod((centres - before) / local, 1.0)

    keep = np.ones(count, bool)
    keep[first_after] = False
    index = np.arange(count, dtype=float)
    scaled = (index - index.mean()) / max(index.max() - index.min(), 1.0)
    columns = [scaled ** power for power in range(degree + 1)]
    columns.append((-1.0) ** index)
    for edge in first_after:
        columns.append((index >= edge).astype(float))
    matrix = np.column_stack(columns)[keep]
    origin = edges[0]
    solution, *_ = np.linalg.lstsq(matrix, edges[keep] - origin, rcond=None)
    residual = edges[keep] - origin - matrix @ solution
    dof = max(int(keep.sum()) - matrix.shape[1], 1)
    rms = float(np.sqrt(np.sum(residual ** 2) / dof))
    return solution[degree + 2:], phases, rms


def periodic_interp(phases, values, grid):
    """Linear interpolation of samples over one period, wrapping at the ends."""
    phases = np.mod(finite_array(phases, "phases"), 1.0)
    values = finite_array(values, "values", len(phases))
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise JitterError("two samples share a phase")
    wrapped_x = np.concatenate([phases[-1:] - 1, phases, phases[:1] + 1])
    wrapped_y = np.concatenate([values[-1:], values, values[:1]])
    return np.interp(np.mod(grid, 1.0), wrapped_x, wrapped_y)


def read_isf(edges, kicks):
    """Sensitivity (s/C) at the phases of the smaller kicks, and the linearity check of the
    larger ones: the worst distance of a larger kick's sensitivity from the smaller kicks'
    curve, as a share of the curve's peak."""
    shifts, phases, rms = kick_shifts(edges, kicks)
    charges = np.array([kick[1] for kick in kicks])
    sensitivity = shifts / charges
    small = np.abs(charges) == np.abs(charges[0])
    if small.sum() < 8 or (~small).sum() < 1:
        raise JitterError("the kicks need two sizes, eight or more of the first")
    peak = float(np.max(np.abs(sensitivity[small])))
    if peak == 0:
        raise JitterError("no kick moved an edge")
    curve = periodic_interp(phases[small], sensitivity[small], phases[~small])
    deviation = float(np.max(np.abs(sensitivity[~small] - curve)) / peak)
    peak_shift = float(np.max(np.abs(shifts[small])))
    return {"phases": phases[small], "sensitivity": sensitivity[small],
            "check_phases": phases[~small], "check_sensitivity": sensitivity[~small],
            "linearity": deviation, "residual_s": rms, "residual_share": rms / peak_shift,
            "peak_shift_s": peak_shift}


def bias_instants(edges, first_kick, points=BIAS_POINTS, startup=STARTUP_EDGES):
    """Instants over the last whole period before the first kick, and their phases."""
    edges = finite_array(edges, "edges")
    quiet = edges[startup:][edges[startup:] < first_kick - KICK_WIDTH]
    if len(quiet) < 2:
        raise JitterError("no settled period before the first kick")
    start, stop = quiet[-2], quiet[-1]
    phases = np.arange(points) / points
    return start + phases * (stop - start), phases


# Device noise at the bias points

def noise_deck(ctx, band, fine, biases, frequency):
    """The DCO at one code with its ring nodes held at each bias point in turn, and a
    .noise of the current into ring1 at FLICKER_AT and at the oscillation frequency.

    The loads on osc are left out: osc sits behind the ring's own buffer, so they move no
    current into a held ring node, and div2's operating point does not converge with the
    ring held mid-swing.
    """
    levels = dco.code_lines(band, fine)
    deck = [f"* DCO noise at band {band} fine {fine}", ctx.header,
            f".param mismatch=0 wire_scale={spice.wire_scale()}", ctx.netlist,
            "* Supplies", "Vdco vdd_dco 0 {vdd}", "",
            "* Oscillator", f"Xdco vdd_dco 0 {' '.join(dco.CONTROL_LINES)} osc dco", ""]
    deck += dco.osc_loads(with_div2=False) + [""]
    deck.append("* Control line bridges")
    for line in dco.CONTROL_LINES:
        deck += [f"R_{line} {line} drive_{line} {dco.BRIDGE_OHMS:g}",
                 f"V_{line} drive_{line} 0 {{vdd*{levels[line]}}}"]
    deck += ["", "* Ring nodes held through noiseless sense resistors"]
    for node in range(1, RING_NODES + 1):
        deck += [f"Vhold{node} hold{node} 0 dc 0 ac 0",
                 f"Rsense{node} hold{node} xdco.ring{node} {SENSE_OHMS:g} noisy=0"]
    # Go straight to gmin stepping, which every operating point of the held ring needs (the
    # direct iteration fails first, and took three quarters of the run's CPU)
    deck += ["", ".options noopiter", ".control", "set filetype=binary"]
    for index, voltages in enumerate(biases):
        if len(voltages) != RING_NODES:
            raise JitterError("a bias point holds every ring node")
        deck += [f"alter vhold{node + 1} dc = {value:.6f}" for node, value in enumerate(voltages)]
        deck += [f"noise v(xdco.ring1,hold1) vhold1 lin 2 {FLICKER_AT:g} {frequency:.6g} 1",
                 "setplot noise1", f"write noise{index}.raw", "destroy all"]
    deck += ["quit", ".endc", ".end", ""]
    return "\n".join(deck)


def device_noise(data, frequency):
    """White current noise (A^2/Hz, at the oscillation frequency) and flicker coefficient
    (A^2, S = K/f) of each device, from one .noise plot of the held node."""
    if "frequency" not in data:
        raise JitterError("the noise plot holds no frequency")
    freqs = finite_array(data["frequency"], "frequency")
    if freqs.size != 2 or abs(freqs[0] - FLICKER_AT) > 1 or abs(freqs[1] / frequency - 1) > 1e-3:
        raise JitterError(f"the noise plot holds frequencies {freqs}, not "
                          f"{FLICKER_AT:g} and {frequency:g}")
    pattern = re.compile(r"^onoise_(.+?)(?:_(%s))?$" % "|".join(NOISE_PARTS))
    totals, flicker = {}, {}
    for name, values in data.items():
        match = pattern.match(name)
        if not match or match.group(1) == "spectrum" or name == "onoise_spectrum":
            continue
        values = finite_array(values, name, 2) ** 2 / SENSE_OHMS ** 2
        device, part = match.groups()
        if part is None:
            totals[device] = values
        elif part == "1overf":
            flicker[device] = values
    if not totals:
        raise JitterError("the noise plot holds no device contributions")
    devices = {}
    for device, total in totals.items():
        one_over_f = flicker.get(device, np.zeros(2))
        devices[device] = {"white": float(total[1] - one_over_f[1]),
                           "flicker": float(one_over_f[0] * FLICKER_AT)}
    return devices


def dco_noise(isf, bias_phases, bias_noise, nodes=RING_NODES):
    """White frequency noise (S_y in 1/Hz, one-sided) and flicker level (S_y = h/f) of the
    free-running DCO by the impulse sensitivity method.

    White noise weighs the square of the sensitivity with the noise of each instant. Each
    device's flicker noise is one slow process whose strength follows the bias, so it
    weighs the mean of the sensitivity times its own noise amplitude. Every ring node
    contributes alike, which the symmetric ring allows.
    """
    grid = (np.arange(GRID) + 0.5) / GRID
    sensitivity = periodic_interp(isf["phases"], isf["sensitivity"], grid)
    devices = sorted(set().union(*(point.keys() for point in bias_noise)))
    if len(bias_noise) != len(bias_phases) or not devices:
        raise JitterError("every bias point needs its device noise")
    white_total = np.zeros(len(bias_phases))
    flicker = 0.0
    shares = {}
    for device in devices:
        white = [point.get(device, {"white": 0.0})["white"] for point in bias_noise]
        level = [point.get(device, {"flicker": 0.0})["flicker"] for point in bias_noise]
        if min(white) < -1e-30 or min(level) < 0:
            raise JitterError(f"{device} has negative noise")
        white_total += np.maximum(white, 0.0)
        amplitude = periodic_interp(bias_phases, np.sqrt(level), grid)
        term = float(np.mean(sensitivity * amplitude)) ** 2
        flicker += term
        shares[device] = term
    white_grid = periodic_interp(bias_phases, white_total, grid)
    white_fm = nodes * float(np.mean(sensitivity ** 2 * white_grid))
    rms = float(np.sqrt(np.mean(sensitivity ** 2)))
    return {"white": white_fm, "flicker": nodes * flicker, "sensitivity_rms": rms,
            "sensitivity_dc": float(np.mean(sensitivity)),
            "flicker_shares": {key: nodes * value for key, value in shares.items()}}


def phase_noise_dbc(frequencies, timing_psd, carrier):
    """Single-sideband phase noise (dBc/Hz) from the one-sided timing PSD (s^2/Hz)."""
    frequencies = finite_array(frequencies, "frequencies")
    timing_psd = finite_array(timing_psd, "timing PSD", len(frequencies))
    if np.any(timing_psd <= 0):
        raise JitterError("a timing PSD must be positive to be shown in dBc/Hz")
    return 10 * np.log10((2 * math.pi * carrier) ** 2 * timing_psd / 2)


# Loop shaping

def dither_at_reset(path=REGISTERS):
    """Whether the register file turns the fine-code dither on at reset."""
    found = re.findall(r"^\s*dither\s*<=\s*1'b([01])\s*;", Path(path).read_text(), re.M)
    if len(found) != 1:
        raise JitterError(f"{path} sets dither {len(found)} times, once expected")
    return found[0] == "1"


def logic_gains(path=LOGIC):
    """Reset Kp and Ki of the logic (register counts), read from its source."""
    text = Path(path).read_text()
    found = {}
    for name in ("KP", "KI"):
        match = re.search(rf"localparam\s+logic\s*\[7:0\]\s*{name}_RESET\s*=\s*8'd(\d+)\s*;", text)
        if not match:
            raise JitterError(f"{path} defines no {name}_RESET")
        found[name.lower()] = int(match.group(1))
    return found


def loop_gain(frequencies, kp, ki, lsb_hz, carrier, tdc_step, n=N_CENTRE,
              reference=REFERENCE_HZ):
    """Open-loop gain of the sampled loop at each frequency.

    Kp counts 1/64 and Ki 1/4096 fine LSB a TDC step, both times 26/N. The code that the
    TDC word of edge k sets goes out at edge k + 1 and moves the divided edge from edge
    k + 2 on, by the reference period times the fine LSB over the carrier each cycle.
    """
    frequencies = finite_array(frequencies, "frequencies")
    for name, value in (("lsb", lsb_hz), ("carrier", carrier), ("TDC step", tdc_step),
                        ("N", n), ("reference", reference)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise JitterError(f"the {name} must be positive")
    proportional = kp / 64 * N_CENTRE / n
    integral = ki / 4096 * N_CENTRE / n
    delay = np.exp(-2j * np.pi * frequencies / reference)
    accumulate = 1 / (1 - delay)
    per_code = lsb_hz / carrier / reference  # divided edge move a cycle per fine LSB
    return (delay * (proportional + integral * accumulate) / tdc_step
            * per_code * delay * accumulate)


def transfers(loop):
    """Closed-loop transfer (reference and TDC to output) and its complement (DCO to
    output)."""
    loop = np.asarray(loop, dtype=complex)
    return loop / (1 + loop), 1 / (1 + loop)


def first_order(frequencies, corner):
    """A one-pole low-pass and its complement, the known answer of the shaping tests."""
    s = 1j * np.asarray(frequencies, dtype=float) / corner
    return 1 / (1 + s), s / (1 + s)


# Source spectra at the output (one-sided timing PSD, s^2/Hz)

def dco_timing_psd(frequencies, white, flicker):
    frequencies = finite_array(frequencies, "frequencies")
    return (white + flicker / frequencies) / (2 * math.pi * frequencies) ** 2


def tdc_timing_psd(frequencies, step, reference=REFERENCE_HZ):
    """Quantization of the TDC step, white at the reference rate."""
    frequencies = finite_array(frequencies, "frequencies")
    return np.full(frequencies.shape, 2 * step ** 2 / 12 / reference)


def fine_timing_psd(frequencies, lsb_hz, carrier, dither, reference=REFERENCE_HZ):
    """Quantization of the fine code as a frequency error held for a reference period:
    white without dither, and shaped twice by the second-order sigma-delta with it. Both of
    its stages' errors pass the second difference, so the dithered level counts two
    quantizers."""
    frequencies = finite_array(frequencies, "frequencies")
    period = 1 / reference
    held = 2 * (lsb_hz / carrier) ** 2 / 12 * period * np.sinc(frequencies * period) ** 2
    if dither:
        held = held * 2 * (2 * np.sin(np.pi * frequencies * period)) ** 4
    return held / (2 * math.pi * frequencies) ** 2


def band_rms(frequencies, psd, band=BAND):
    """rms (s) of a one-sided PSD over a band, trapezoidal in log frequency. The frequency
    grid must cover the band."""
    frequencies = finite_array(frequencies, "frequencies")
    psd = finite_array(psd, "PSD", len(frequencies))
    if np.any(np.diff(frequencies) <= 0) or np.any(psd < 0):
        raise JitterError("frequencies must rise and the PSD must not be negative")
    low, high = band
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise JitterError(f"the grid {frequencies[0]:g} to {frequencies[-1]:g} Hz does not "
                          f"cover {low:g} to {high:g} Hz")
    inside = (frequencies >= low * (1 - 1e-9)) & (frequencies <= high * (1 + 1e-9))
    f, s = frequencies[inside], psd[inside]
    if f.size < 2:
        raise JitterError("fewer than two points in the band")
    return float(math.sqrt(np.trapezoid(s * f, np.log(f))))


def band_grid(points=2000, band=BAND):
    return np.geomspace(band[0], band[1], points)


def estimate(dco_figures, loop, lsb_hz, carrier, tdc_step, frequencies):
    """Output timing PSD of each source and its rms over the band (s)."""
    closed, complement = transfers(loop)
    through_dco = np.abs(complement) ** 2
    spectra = {
        "dco": dco_timing_psd(frequencies, dco_figures["white"], dco_figures["flicker"])
        * through_dco,
        "tdc": tdc_timing_psd(frequencies, tdc_step) * np.abs(closed) ** 2,
        "fine": fine_timing_psd(frequencies, lsb_hz, carrier, True) * through_dco,
        "fine_no_dither": fine_timing_psd(frequencies, lsb_hz, carrier, False) * through_dco,
    }
    shares = {name: band_rms(frequencies, psd) for name, psd in spectra.items()}
    shares["total"] = math.sqrt(shares["dco"] ** 2 + shares["tdc"] ** 2 + shares["fine"] ** 2)
    shares["total_no_dither"] = math.sqrt(shares["dco"] ** 2 + shares["tdc"] ** 2
                                          + shares["fine_no_dither"] ** 2)
    return spectra, shares


# Runs

def run_isf(ctx, band, fine, period, folder):
    """The kicked transient and its reading; also the ring voltages at the bias instants."""
    folder = Path(folder)
    kicks, stop = kick_schedule(period)
    step = period / POINTS_A_PERIOD
    raw = folder / "isf.raw"
    raw.unlink(missing_ok=True)
    _, cpu = spice.run(isf_deck(ctx, band, fine, kicks, stop, step), folder, "isf")
    wave = spice.read_raw(raw)
    names = ["time", "v(osc)"] + [f"v(xdco.ring{node})" for node in range(1, RING_NODES + 1)]
    if any(name not in wave for name in names):
        raise MeasurementError(f"{raw} lacks one of {names}")
    edges = dco.cubic_crossings(wave["time"], wave["v(osc)"], ctx.vdd / 2)
    isf = read_isf(edges, kicks)
    instants, phases = bias_instants(edges, kicks[0][0] - KICK_WIDTH)
    settled = (instants[1] - instants[0]) * len(instants)
    biases = [[float(np.interp(instant, wave["time"], wave[f"v(xdco.ring{node})"]))
               for node in range(1, RING_NODES + 1)] for instant in instants]
    isf.update(bias_phases=phases, biases=biases, cpu_s=cpu, step_s=step, kicks=len(kicks),
               frequency=float(1 / settled))
    return isf


def run_noise(ctx, band, fine, biases, frequency, folder):
    folder = Path(folder)
    for path in folder.glob("noise*.raw"):
        path.unlink()
    _, cpu = spice.run(noise_deck(ctx, band, fine, biases, frequency), folder, "noise")
    points = []
    for index in range(len(biases)):
        path = folder / f"noise{index}.raw"
        if not path.exists():
            raise MeasurementError(f"the noise run wrote no {path.name}")
        points.append(device_noise(spice.read_raw(path), frequency))
    return points, cpu
