import bisect
import math
import random

FREF_HZ = 250e6
ZONES = 52
STAGES = 13
WINDOW_CAP_PS = 2000.0
COUNT_LIMIT = 31
ODD_NODES = 0b0_1010_1010_1010
STAGE_TEMP_COEFFICIENT = 1.0e-3   # relative stage delay a degree


# OSCILLATOR CURVE

def band_weight(band, parasitic=0.033):
    """Effective band capacitance removed, in units of bit 0, with a fixed switch parasitic on every bit.

    The parasitic does not scale with the bit's weight, so a carry into bit i lands (i - 1) * parasitic short
    of a neighbour's step (about 7%, 10% and 13% into bits 3, 4 and 5).
    """
    weight = sum((2**bit + parasitic) for bit in range(6) if band >> bit & 1)
    return weight * 63.0 / (63.0 + 6 * parasitic)


def analytic_frequency(band, fine, temp_c, top_hz=10.3e9, band_ps=4.36, fine_ps=0.0297, temp_coefficient=-3.0e-4,
                       fine_temp_coefficient=0.0):
    """Ring frequency in Hz from a period that is linear in the switched capacitance.

    Band 63 at fine 255 gives top_hz at 25 C, and each band and fine code adds band_ps and fine_ps to the
    period. Near 5.5 GHz that is a band step of about 2.4%, a fine LSB of about 0.9 MHz and a fine bank
    of about 1.7 band steps, and band 0 at fine 0 reads about 2.6 GHz. fine_temp_coefficient moves the
    fine bank's capacitance with temperature on its own, so the band step in fine codes drifts.
    """
    fine_now_ps = fine_ps * (1.0 + fine_temp_coefficient * (temp_c - 25.0))
    period_ps = 1e12 / top_hz + band_ps * (63.0 - band_weight(band)) + fine_now_ps * (255.0 - fine)
    return 1e12 / period_ps * (1.0 + temp_coefficient * (temp_c - 25.0))


def scaled_frequency(band, fine, temp_c, scale=1.0, temp_coefficient=-3.0e-4, fine_temp_coefficient=0.0):
    """The analytic curve scaled by a process factor, for slow and fast rings."""
    return scale * analytic_frequency(band, fine, temp_c, temp_coefficient=temp_coefficient,
                                      fine_temp_coefficient=fine_temp_coefficient)


def uniform_zone_edges(stage_delay_ps):
    """Starts of the 52 sub-zones over half a ring period for an ideal converter."""
    return [stage_delay_ps * k / 4.0 for k in range(ZONES)]


def slow_stage_edges(stage_delay_ps, stage, factor):
    """Zone starts for a ring with one stage slower by factor, at the same half period.

    Returns the edges and the mean stage delay that goes with them.
    """
    delays = [factor if j == stage else 1.0 for j in range(STAGES)]
    scale = STAGES / sum(delays)
    edges, start = [], 0.0
    for delay in delays:
        for quarter in range(4):
            edges.append((start + delay * quarter / 4.0) * scale * stage_delay_ps)
        start += delay
    return edges, stage_delay_ps


def drifting_stage_edges(stage_delay_ps, stage, per_degree, temp_c):
    """Zone starts at temp_c, for a ring whose one stage slows by per_degree against the others from 25 C."""
    return slow_stage_edges(stage_delay_ps, stage, 1.0 + per_degree * (temp_c - 25.0))[0]


def random_zone_edges(stage_delay_ps, spread, seed):
    """Zone starts with widths drawn uniformly within +-spread of a quarter stage, scaled to 13 stages."""
    draw = random.Random(seed)
    widths = [1.0 + draw.uniform(-spread, spread) for _ in range(ZONES)]
    scale = STAGES * stage_delay_ps / sum(widths)
    edges, start = [], 0.0
    for width in widths:
        edges.append(start * scale)
        start += width
    return edges


def set_zone_edges(stage_delay_ps, widths_ps):
    """Zone starts of an even converter with some zones set to a width of their own.

    widths_ps maps a zone to its width in ps. The rest of that zone's quarter stage goes to the zone
    below it, as where a fine value that never occurs leaves its time to its neighbour.
    """
    widths = [stage_delay_ps / 4.0] * ZONES
    # From the top down, so that a run of set zones hands its time to the zone below the run.
    for zone, width in sorted(widths_ps.items(), reverse=True):
        if not 0 <= zone < ZONES or not 0.0 <= width <= stage_delay_ps / 4.0:
            raise ValueError(f"zone {zone} cannot take a width of {width} ps")
        below = (zone - 1) % ZONES
        if below in widths_ps and below > zone:
            raise ValueError(f"zone {zone} would hand its time to zone {below}, which is already set")
        widths[below] += widths[zone] - width
        widths[zone] = width
    edges, start = [], 0.0
    for width in widths:
        edges.append(start)
        start += width
    return edges


def zone_inl(zone_edges_ps, stage_delay_ps):
    """Mean-free INL of each zone centre in fine LSB (a quarter stage), positive where a zone reads late."""
    half_ps = STAGES * stage_delay_ps
    ends = list(zone_edges_ps[1:]) + [half_ps]
    lsb_ps = stage_delay_ps / 4.0
    errors = [(k + 0.5) - (start + end) / 2.0 / lsb_ps for k, (start, end) in enumerate(zip(zone_edges_ps, ends))]
    mean = sum(errors) / ZONES
    return [error - mean for error in errors]


# CONVERTER WORD

def converter_word(window_ps, stage_delay_ps, zone_edges_ps, overflow=False):
    """SIGN, OVF, CNT, PH and FL for a window in ps, positive when REF leads FB.

    zone_edges_ps are the starts of the 52 sub-zones over half a ring period (13 stage delays), and
    sub-zone k lies in stage k // 4 at fine step k % 4.
    """
    # A zone that the converter never reads has zero width, so equal edges are allowed.
    if len(zone_edges_ps) != ZONES or any(b < a for a, b in zip(zone_edges_ps, zone_edges_ps[1:])):
        raise ValueError("zone edges must be 52 values that never fall")
    if not (math.isfinite(window_ps) and stage_delay_ps > 0):
        raise ValueError("window and stage delay must be finite, the stage delay positive")
    half_ps = STAGES * stage_delay_ps
    if zone_edges_ps[0] < 0 or zone_edges_ps[-1] > half_ps * (1 + 1e-9):
        raise ValueError("zone edges must lie within half a ring period")
    sign = 1 if window_ps < 0 else 0
    width = abs(window_ps)
    periods = int(width // (2 * half_ps))
    rest = width - periods * 2 * half_ps
    second = 1 if rest >= half_ps else 0
    rest -= second * half_ps
    zone = max(0, bisect.bisect_right(zone_edges_ps, rest) - 1)
    position = STAGES * second + zone // 4
    fine = zone % 4
    ovf = 1 if overflow or periods > COUNT_LIMIT else 0
    count = min(periods, COUNT_LIMIT)

    ph = 0
    for node in range(STAGES):
        if position < STAGES:
            level = 1 if node >= position else 0
        else:
            level = 1 if node < position - STAGES else 0
        ph |= (level ^ (node & 1)) << node
    steps = fine if position & 1 else 3 - fine
    fl = (1 << steps) - 1
    return {"sign": sign, "ovf": ovf, "cnt": count, "ph": ph, "fl": fl, "zone": zone,
            "code": (-1 if sign else 1) * (4 * (26 * count + position) + fine)}


# PLANT

class Plant:
    """Oscillator, divider and converter sampled once a REF cycle.

    REF edge n is at n * Tref. The oscillator runs at frequency(band, fine, temp_c) over each REF cycle
    with the codes set at its rising edge, and its phase is kept in oscillator periods. FB edge j+1 comes
    16 + P oscillator periods after FB edge j plus the divider delay, with P as launched on the last REF
    fall before FB edge j. The converter pairs each REF edge with the nearest FB edge within 2 ns. With
    MODE high a window opens on one REF edge and closes on the next, and the word of the edge that opens
    it is still the one before. The harness calls begin_cycle, reading, fb_pin_edges, end_cycle and
    fb_pin_edges in that order once a cycle, and drives the logic's FB pin with the edges it gets.

    period_word replaces the word of every closing MODE-high window: "zero" for a window closed at once,
    "saturated" for one that never closes.
    """

    def __init__(self, frequency=analytic_frequency, n_ratio=22.2, fref_hz=FREF_HZ, stage_delay_ps=10.4,
                 zone_edges_ps=None, divider_delay_ps=40.0, temperature=None, stage_temp_coefficient=STAGE_TEMP_COEFFICIENT,
                 jitter_ps=0.0, window_noise_ps=0.0, aperture_ps=5.0, seed=1, start_phase=0.0, gain_window_error=0.0,
                 zone_edges_at=None, period_word=None):
        self.frequency = frequency
        self.n_ratio = n_ratio
        self.tref_ps = 1e12 / fref_hz
        self.fref_hz = fref_hz
        self.stage_delay_ps = stage_delay_ps
        self.zone_edges_ps = list(zone_edges_ps) if zone_edges_ps is not None else uniform_zone_edges(stage_delay_ps)
        converter_word(0.0, stage_delay_ps, self.zone_edges_ps)
        self.divider_delay_ps = divider_delay_ps
        self.temperature = temperature if temperature is not None else (lambda seconds: 25.0)
        self.stage_temp_coefficient = stage_temp_coefficient
        self.jitter_ps = jitter_ps
        self.window_noise_ps = window_noise_ps
        self.aperture_ps = aperture_ps
        if not 0.0 <= aperture_ps <= divider_delay_ps:
            # Edges within the aperture after a REF rise must be placed before that rise.
            raise ValueError(f"aperture_ps = {aperture_ps} must lie within 0 to divider_delay_ps")
        self.gain_window_error = gain_window_error
        if period_word not in (None, "zero", "saturated"):
            raise ValueError(f"period_word = {period_word!r} is none of None, 'zero' and 'saturated'")
        self.period_word = period_word
        self.period_open = False         # a MODE-high window opened on the last REF edge
        self.zone_edges_at = zone_edges_at
        self.random = random.Random(seed)

        self.cycle = 0
        self.phase = 0.0                 # oscillator periods at the current REF edge
        self.ideal = 0.0                 # ideal fractional clock at the current REF edge
        self.frequency_hz = 0.0
        self.running = False
        self.p_previous = math.floor(n_ratio) - 16
        self.p_now = self.p_previous
        self.fb_times = []               # FB edge times in ps, recent ones only
        self.fb_new = []                 # FB edge times not yet handed to the logic
        self.next_edge = math.floor(n_ratio) + start_phase
        self.wake_fb_ps = None           # first FB after the oscillator restarts, from its REF edge
        self.held_word = converter_word(0.0, stage_delay_ps, self.zone_edges_ps)
        self.temp_c = self.temperature(0.0)

    # TIME AND PHASE
    def _edge_ps(self, n):
        return n * self.tref_ps

    def _crossing_ps(self, edge_index):
        """Time at which the oscillator phase reaches edge_index within the current cycle, or None."""
        if not self.running or self.frequency_hz <= 0:
            return None
        start = self._edge_ps(self.cycle)
        offset = (edge_index - self.phase) / self.frequency_hz * 1e12
        if offset < 0:
            offset = 0.0
        if offset >= self.tref_ps:
            return None
        return start + offset

    def _next_fb_ps(self):
        crossing = self._crossing_ps(self.next_edge)
        return None if crossing is None else crossing + self.divider_delay_ps

    def _place_edges(self, until_ps):
        """Places FB edges earlier than until_ps, each loading the P that stands at its own time."""
        fall = self._edge_ps(self.cycle) + self.tref_ps / 2
        while True:
            fb_time = self._next_fb_ps()
            if fb_time is None or fb_time >= until_ps:
                return
            self.fb_times.append(fb_time)
            self.fb_new.append(fb_time)
            self.next_edge += 16 + (self.p_previous if fb_time < fall else self.p_now)

    # CYCLE STEPS
    def begin_cycle(self, band, fine, dco_en=True):
        """REF edge n: the codes set at this edge and the P launched on the last fall."""
        seconds = self._edge_ps(self.cycle) * 1e-12
        self.temp_c = self.temperature(seconds)
        starting = bool(dco_en) and not self.running
        self.running = bool(dco_en)
        self.frequency_hz = self.frequency(band, fine, self.temp_c) if self.running else 0.0
        if not (math.isfinite(self.frequency_hz) and self.frequency_hz >= 0):
            raise ValueError(f"oscillator frequency {self.frequency_hz} at band {band} fine {fine}")

        # A restarted ring and divider take an arbitrary phase against REF: the first FB edge comes
        # wake_fb_ps after this REF edge.
        if starting and self.wake_fb_ps is not None:
            if not 0.0 <= self.wake_fb_ps < self.tref_ps + self.divider_delay_ps:
                raise ValueError(f"wake_fb_ps = {self.wake_fb_ps} must lie within one REF period")
            self.next_edge = math.ceil(self.phase) + math.floor(self.n_ratio)
            self.phase = self.next_edge - max(0.0, self.wake_fb_ps - self.divider_delay_ps) * self.frequency_hz * 1e-12
        # Edges up to the aperture past the fall are placed now, while the logic's fall sample can
        # still see them on either side of it. end_cycle gives such an edge the P launched at the fall.
        fall = self._edge_ps(self.cycle) + self.tref_ps / 2
        self._place_edges(fall + self.aperture_ps)

    def stage_delay_now(self):
        return self.stage_delay_ps * (1.0 + self.stage_temp_coefficient * (self.temp_c - 25.0))

    def window_ps(self):
        """Signed REF-to-FB window of the current REF edge, or None when no FB lies within 2 ns."""
        edge = self._edge_ps(self.cycle)
        best = None
        for time in reversed(self.fb_times):
            if time < edge - WINDOW_CAP_PS:
                break
            if abs(time - edge) <= WINDOW_CAP_PS and (best is None or abs(time - edge) < abs(best - edge)):
                best = time
        return None if best is None else best - edge

    def reading(self, tdc_en=True, mode=False):
        """Converter word of the current REF edge, held when the converter is off.

        tdc_en and mode are the levels at this edge. The tdc_gain bench's period sequence (the converter
        driven with MODE rising on the REF fall after a 300 ps window and falling on the fall two REF rises
        later, signoff sim signoff/adpll.toml tdc_gain at tt and ss) registers that window's word at the first
        rise after MODE rises, the same word at the second, and the period at the third.
        """
        if not tdc_en:
            self.period_open = False
            return dict(self.held_word)
        if mode and not self.period_open:
            self.period_open = True
            return dict(self.held_word)
        if self.period_open and not mode:
            raise ValueError("MODE fell with a period window open")
        scale = self.stage_delay_now() / self.stage_delay_ps
        stage = self.stage_delay_ps * scale
        # A converter whose INL moves with temperature gives its zones at 25 C for each temperature.
        at_25 = self.zone_edges_at(self.temp_c) if self.zone_edges_at is not None else self.zone_edges_ps
        edges = [edge * scale for edge in at_25]
        if mode:
            self.period_open = False
            if self.period_word == "zero":
                word = converter_word(0.0, stage, edges)
            elif self.period_word == "saturated":
                word = converter_word(self.tref_ps, stage, edges, overflow=True)
            else:
                word = converter_word(self.tref_ps * (1.0 + self.gain_window_error), stage, edges)
        else:
            window = self.window_ps()
            if window is None:
                word = converter_word(WINDOW_CAP_PS, stage, edges, overflow=True)
            else:
                if self.window_noise_ps:
                    window += self.random.gauss(0.0, self.window_noise_ps)
                word = converter_word(window, stage, edges)
        self.held_word = word
        return dict(word)

    def fb_pin_edges(self):
        """FB edges placed since the last call, in ps, as the logic's FB count sees them.

        An edge within aperture_ps of a REF edge, rising or falling, is moved 1 ps before or after it at
        random, because the count's sampling flip-flops may resolve it either way.
        """
        half_ps = self.tref_ps / 2
        edges = []
        for time in self.fb_new:
            nearest = round(time / half_ps) * half_ps
            if abs(time - nearest) < self.aperture_ps:
                time = nearest + (-1.0 if self.random.random() < 0.5 else 1.0)
            edges.append(time)
        self.fb_new = []
        return edges

    def end_cycle(self, p):
        """The falling edge launched p. Advances the oscillator to the next REF edge."""
        fall = self._edge_ps(self.cycle) + self.tref_ps / 2
        if self.fb_times and self.fb_times[-1] >= fall:
            self.next_edge += int(p) - self.p_now
        self.p_now = int(p)
        self._place_edges(self._edge_ps(self.cycle + 1) + self.divider_delay_ps)
        self.p_previous = self.p_now
        self.phase += self.frequency_hz * self.tref_ps * 1e-12
        if self.jitter_ps and self.running:
            self.phase += self.random.gauss(0.0, self.jitter_ps) * self.frequency_hz * 1e-12
        self.ideal += self.n_ratio
        self.cycle += 1

        # Keep the FB edges of the last few cycles only.
        keep = self._edge_ps(self.cycle) - 3 * self.tref_ps
        drop = bisect.bisect_left(self.fb_times, keep)
        if drop:
            del self.fb_times[:drop]

    def phase_error_ps(self):
        """Oscillator phase against the ideal fractional clock at the current REF edge, in ps."""
        return (self.phase - self.ideal) / (self.n_ratio * self.fref_hz) * 1e12

    def retune(self, n_ratio):
        self.n_ratio = n_ratio
