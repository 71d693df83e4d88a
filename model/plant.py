"""DCO, divider and TDC from one reference edge to the next."""

import math
import random

from model.blocks import BANDS, FINE_CODES, BlockError

REFERENCE_HZ = 250e6
BITS = 16
THERMOMETER = [(1 << code) - 1 for code in range(BITS + 1)]
FULL_WORD = (1 << BITS) - 1
CENTRE_CODE = 8

# The loop benches drive the reference pad high for half of each period
REFERENCE_DUTY = 0.5


class Noise:
    """Seeded per-cycle sequences for the DCO phase and the TDC input, zero by default.

    dco_rms is the rms timing error that the DCO adds in one reference period (white
    frequency noise, so the phase walks); flicker is the level h of the DCO's flicker
    frequency noise (S_y = h / f), drawn for `cycles` reference periods, past which a run
    must not go; tdc_rms is added to every skew the TDC reads.
    """

    def __init__(self, seed=1, dco_rms=0.0, tdc_rms=0.0, flicker=0.0, cycles=0):
        if dco_rms < 0 or tdc_rms < 0 or flicker < 0:
            raise ValueError("noise must not be negative")
        self.dco_rms = float(dco_rms)
        self.tdc_rms = float(tdc_rms)
        self.dco = random.Random(seed)
        self.tdc = random.Random(seed + 1)
        self.drift = None
        self.drawn = 0
        if flicker:
            if cycles < 2:
                raise ValueError("flicker noise needs the run's length in cycles")
            from model.phase_noise import flicker_sequence

            period = 1.0 / REFERENCE_HZ
            self.drift = (flicker_sequence(cycles, flicker, seed + 2) * period).tolist()

    def step(self):
        """Timing error the DCO adds in the next reference period."""
        error = self.dco.gauss(0.0, self.dco_rms) if self.dco_rms else 0.0
        if self.drift is not None:
            if self.drawn >= len(self.drift):
                raise ValueError(f"the run outlasts its {len(self.drift)} cycles of flicker noise")
            error += self.drift[self.drawn]
            self.drawn += 1
        return error


def tdc_code(skew, step, skew_7_8, skew_8_9):
    """TDC code for divided minus reference edge time: code 8 between the two measured
    boundaries, one step a code outside them, clipped to 0..16."""
    if skew <= skew_7_8:
        return max(0, 7 - int(math.floor((skew_7_8 - skew) / step)))
    if skew <= skew_8_9:
        return 8
    return min(BITS, 8 + int(math.ceil((skew - skew_8_9) / step)))


def tdc_word(skew_fall_before, skew_rise, skew_fall_after, step, skew_7_8, skew_8_9):
    """TDC word for a divided edge against the reference's falling edge before the nearest
    rising edge, that rising edge and the falling edge after it (divided minus reference
    edge time each).

    Every tap carries the reference's own waveform, delayed by its place on the line, and
    bit k is high when tap k was high at the sampling instant. The taps that have seen an
    edge are the first tdc_code(skew) of the line, whichever way the edge goes, so an edge
    within the line's reach of a falling edge leaves the first taps low and the rest high.
    """
    word = FULL_WORD
    for skew, high in ((skew_fall_before, False), (skew_rise, True), (skew_fall_after, False)):
        seen = THERMOMETER[tdc_code(skew, step, skew_7_8, skew_8_9)]
        word = (word | seen) if high else (word & ~seen)
    return word


def ones(word):
    """The count of high bits, which is all that the logic takes from the word."""
    return word.bit_count()


class Plant:
    """The analog side of the loop, advanced one reference cycle per call.

    The DCO phase (in osc cycles) runs at the period of the codes in force from each
    reference edge; ck2 rises at even phases and falls at odd ones. The counter state is
    the count of ck2 rising edges left to the next reload, which lands on an even phase
    and toggles tg; the divided edge follows the reload edge by the divider delay. ckr is
    clk_ref retimed by the first ck2 falling edge whose sampling instant (the osc edge plus
    the ck2 delay) comes after the reference edge, and it captures the state and tg left
    by the ck2 rising edge before it. The TDC word that the logic takes at the next rising
    edge of clk_ref comes from the last divided edge that settled before it, read against the
    nearest reference rising edge and the falling edges on either side of it (tdc_word);
    the code returned is the count of its high bits, and the word itself is kept in `word`.
    """

    def __init__(self, blocks, temperature=25.0, reference_hz=REFERENCE_HZ, noise=None,
                 reference_offsets=None, duty=REFERENCE_DUTY):
        if not 0.0 < duty < 1.0:
            raise ValueError(f"a reference duty cycle of {duty!r} is not between 0 and 1")
        self.blocks = blocks
        self.period_ref = 1.0 / reference_hz
        self.high_time = duty * self.period_ref
        self.tables = blocks.tables()
        self.temperature = temperature if callable(temperature) else (lambda _t, v=temperature: v)
        self.noise = noise or Noise()
        self.offsets = reference_offsets
        self.errors = []
        self.cycle_index = 0
        self._temp = None
        self._update(self.temperature(0.0))

    # Temperature-dependent figures
    def _update(self, temp):
        lower, upper, weight = self.blocks.bracket(self.blocks.curves, temp)
        self._low = self.tables[lower][1]
        self._high = self.tables[upper][1]
        self._weight = weight
        tdc = self.blocks.tdc_at(temp)
        self._step, self._s78, self._s89 = tdc["step"], tdc["skew_7_8"], tdc["skew_8_9"]
        self._valid = tdc["valid"]
        divider = self.blocks.divider_at(temp)
        self._div_delay, self._ck2_delay = divider["delay"], divider["ck2_delay"]
        self._temp = temp

    def period(self, band, fine):
        index = band * FINE_CODES + fine
        low = self._low[index]
        return low + self._weight * (self._high[index] - low)

    def reference_time(self, k):
        offset = self.offsets(k) if self.offsets is not None else 0.0
        return k * self.period_ref + offset

    def start(self, divided_edge, band, fine, m, toggle=0):
        """Start at reference edge 0 with a divided edge at divided_edge seconds from it.

        The DCO has run at (band, fine) before edge 0, as it does while the logic is held.
        """
        if not (0 <= band < BANDS and 0 <= fine < FINE_CODES and 1 <= m <= 15):
            raise BlockError(f"start code ({band}, {fine}) or M = {m} is outside the banks")
        self.cycle_index = 0
        self.errors = []
        self._update(self.temperature(0.0))
        frequency = 1.0 / self.period(band, fine)
        self.time = self.reference_time(0)
        reload_time = self.time + divided_edge - self._div_delay
        self.tg = toggle
        self.edges = []
        if reload_time > self.time:
            # Start before the reload edge
            span = frequency * (reload_time - self.time)
            self.reload = 2.0 * math.ceil(span / 2.0)
            self.phase = self.reload - span
            if self.reload / 2 > 15:
                raise BlockError(f"a divided edge {divided_edge:g} s away needs a state above 15")
        else:
            # Start after the reload, whose divided edge may still be due
            self.phase = frequency * (self.time - reload_time)
            self.reload = 2.0 * m
            self.tg ^= 1
            self.edges.append(reload_time + self._div_delay)
            if self.phase >= self.reload:
                raise BlockError(f"a divided edge {divided_edge:g} s early lies a whole "
                                 "divided period back")
        self.frequency = frequency
        self.code = CENTRE_CODE
        self.word = THERMOMETER[CENTRE_CODE]
        self.previous_ref = self.time - self.period_ref
        self.read_last = self.time - self._valid
        self.capture = (int(self.reload / 2 - math.floor(self.phase / 2)) & 15, self.tg)

    def cycle(self, band, fine, m):
        """Advance from reference edge k to k + 1 at the codes and M in force from edge k.

        Returns the TDC code, captured state and captured tg that the logic takes at
        edge k + 1.
        """
        k = self.cycle_index
        now = self.time
        following = self.reference_time(k + 1)
        temp = self.temperature(now)
        if abs(temp - self._temp) > 0.01:
            self._update(temp)
        index = band * FINE_CODES + fine
        low = self._low[index]
        frequency = 1.0 / (low + self._weight * (self._high[index] - low))
        phase = self.phase
        end = phase + frequency * (following - now)
        if self.noise.dco_rms or self.noise.drift is not None:
            end += frequency * self.noise.step()

        # Find the ck2 falling edge that clocks ckr, and the rising edge before it
        sampled_from = phase - self.frequency * self._ck2_delay
        falling = 2.0 * math.floor((sampled_from - 1.0) / 2.0) + 1.0
        if falling <= sampled_from:
            falling += 2.0
        rising = falling - 1.0

        # Reload on each even phase that the count reaches, with M from the lines in force
        reload = self.reload
        tg = self.tg
        capture = (int((reload - rising) / 2.0) & 15, tg) if rising < reload else None
        edges = self.edges
        div_delay = self._div_delay
        while reload <= end:
            edges.append(now + (reload - phase) / frequency + div_delay)
            tg ^= 1
            reload += 2.0 * m
            if capture is None and rising < reload:
                capture = (int((reload - rising) / 2.0) & 15, tg)
        if capture is None:
            # ckr comes after this period only when the DCO has all but stopped
            capture = self.capture
        self.reload, self.tg = reload, tg

        # Read the TDC word that has settled by the next rising edge
        half = 0.5 * self.period_ref
        high = self.high_time
        read_at = now + self.period_ref - self._valid
        word = self.word
        for edge in edges:
            if self.read_last < edge <= read_at:
                # Read against the nearest rising edge and the falling edges beside it
                if edge >= now + half:
                    rises = (now, following)
                elif edge >= now - half:
                    rises = (self.previous_ref, now)
                else:
                    rises = (self.reference_time(k - 2), self.previous_ref)
                if self.noise.tdc_rms:
                    edge += self.noise.tdc.gauss(0.0, self.noise.tdc_rms)
                word = tdc_word(edge - rises[0] - high, edge - rises[1],
                                edge - rises[1] - high, self._step, self._s78, self._s89)
        code = ones(word)
        self.word, self.code = word, code
        self.read_last = read_at

        # Keep the divided edge nearest this reference edge
        nearest = math.nan
        for edge in edges:
            distance = edge - now
            if abs(distance) < half and (nearest != nearest or abs(distance) < abs(nearest)):
                nearest = distance
        self.errors.append(nearest)
        if len(edges) > 4:
            del edges[:-4]

        self.capture = capture
        self.phase = end
        self.frequency = frequency
        self.previous_ref = now
        self.time = following
        self.cycle_index = k + 1
        return code, capture[0], capture[1]




def lock_capture(blocks, temperature, band, fine, m):
    """State and tg that the model captures with the divided edge on the reference edge."""
    plant = Plant(blocks, temperature)
    plant.start(0.0, band, fine, m)
    _, state, _ = plant.cycle(band, fine, m)
    return state
