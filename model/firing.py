"""The read firing equation of TULSE, with mismatch, ripple and the start-up calibration."""

import json
import pathlib

import numpy as np
from scipy.integrate import cumulative_trapezoid

CODES = 8
ROWS = 16
COLUMNS = 16
PERIOD_S = 20e-9
RIPPLE_PERIOD_S = 1 / 7.3e6
RIPPLE_EDGE_S = 200e-12

# a bitline below this level is taken as settled, because the read current and 1/I diverge at 0 V
FLOOR_V = 0.02

# supply quantisation of the discharge tables
LEVEL_STEP_V = 1e-3


class ModelError(Exception):
    pass


def load(path):
    try:
        data = json.loads(pathlib.Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"can't read the parameters in {path}: {error}") from error
    return Parameters(data)


def _array(data, key, shape=None):
    try:
        value = np.asarray(data[key], dtype=float)
    except KeyError as error:
        raise ModelError(f"parameter {key} is missing") from error
    except (TypeError, ValueError) as error:
        raise ModelError(f"parameter {key} is not a number or a table of numbers") from error
    if shape is not None and value.shape != shape:
        raise ModelError(f"parameter {key} has shape {value.shape}, expected {shape}")
    if not np.all(np.isfinite(value)):
        raise ModelError(f"parameter {key} holds a value that is not finite")
    return value


class Parameters:
    """Block-run figures at one corner, as params.json holds them (SI units)."""

    def __init__(self, data):
        self.data = data
        self.supplies = _array(data, "supplies_v")
        count = len(self.supplies)
        if count < 2 or np.any(np.diff(self.supplies) <= 0):
            raise ModelError("supplies_v must rise through at least two values")
        self.bitline = _array(data, "bitline_v")
        if np.any(np.diff(self.bitline) <= 0) or self.bitline[0] > FLOOR_V:
            raise ModelError("bitline_v must rise from at most the floor level")
        grid = (count, len(self.bitline))
        self.current = {kind: _array(data, f"{kind}_current_a", grid) for kind in ("cell", "ccell", "rcell")}
        for kind, table in self.current.items():
            if np.any(table[:, self.bitline >= FLOOR_V] <= 0):
                raise ModelError(f"{kind}_current_a is not positive above the floor level")
        self.trip = _array(data, "trip_v", (count,))
        self.sigma = {kind: float(_array(data, f"{kind}_sigma_rel")) for kind in ("cell", "ccell", "rcell")}
        self.trip_sigma = float(_array(data, "trip_sigma_v"))
        self.c_bl = float(_array(data, "c_bl_f"))
        self.t_wl_on = {"cell": _array(data, "t_wl_on_s", (count,)),
                        "ccell": _array(data, "t_wl_on_ccell_s", (count,))}
        self.t_gate = _array(data, "t_gate_s", (count,))
        self.c_rbl = _array(data, "c_rbl_f", (count, CODES))
        self.t_detect = _array(data, "t_detect_s", (count, CODES))
        self.t_clk_wl = _array(data, "t_clk_wl_s", (count,))
        self.t_lead = _array(data, "t_lead_s", (count,))
        self.t_sae_q = _array(data, "t_sae_q_s", (count,))
        self.t_sense = {kind: _array(data, f"t_sense_{kind}_s", (count,)) for kind in ("cell", "ccell")}
        self.capture_sigma = {kind: float(_array(data, f"capture_sigma_{kind}_s", ())) for kind in ("cell", "ccell")}
        self.n0 = int(_array(data, "replica_n0"))
        self.groups = [int(size) for size in _array(data, "replica_groups")]
        self.ripple = float(_array(data, "ripple_v"))
        self.vdd = float(_array(data, "vdd"))
        if self.c_bl <= 0 or np.any(self.c_rbl <= 0):
            raise ModelError("a bitline capacitance is not positive")
        if self.trip_sigma < 0 or min(self.sigma.values()) < 0 or min(self.capture_sigma.values()) < 0:
            raise ModelError("a mismatch sigma is negative")

    def cells(self, code):
        """Replica cells switched in at a code: N0 plus the groups of its set bits."""
        return self.n0 + sum(size for bit, size in enumerate(self.groups) if (code >> bit) & 1)

    def check_supply(self, supply):
        supply = np.asarray(supply, dtype=float)
        if np.any(supply < self.supplies[0] - 1e-9) or np.any(supply > self.supplies[-1] + 1e-9):
            raise ModelError(f"supply outside the block runs' {self.supplies[0]:.3f}-{self.supplies[-1]:.3f} V")
        return supply

    def at(self, table, supply):
        """A supply-indexed table interpolated at the given supplies (arrays broadcast)."""
        supply = self.check_supply(supply)
        table = np.asarray(table)
        index = np.clip(np.searchsorted(self.supplies, supply) - 1, 0, len(self.supplies) - 2)
        weight = (supply - self.supplies[index]) / (self.supplies[index + 1] - self.supplies[index])
        weight = weight.reshape(weight.shape + (1,) * (table.ndim - 1))
        return (1 - weight) * table[index] + weight * table[index + 1]


class Discharge:
    """Time for a bitline precharged to the supply to fall to a level, for one kind of cell.

    The integral G(V) = int_V^Vpre dV / I(V) is tabulated at supplies quantised to LEVEL_STEP_V,
    so a bitline of capacitance C read by a cell of strength a takes C G(V) / a to reach V.
    """

    def __init__(self, parameters, kind):
        self.parameters = parameters
        self.kind = kind
        self.levels = np.arange(parameters.supplies[0], parameters.supplies[-1] + LEVEL_STEP_V / 2, LEVEL_STEP_V)
        keep = parameters.bitline >= FLOOR_V
        self.bitline = parameters.bitline[keep]
        current = parameters.at(parameters.current[kind][:, keep], self.levels)
        self.integral = []
        for level, row in zip(self.levels, current):
            # integrate from the precharge level down; above it the table is not used
            inside = self.bitline < level - 1e-6
            volts = np.append(self.bitline[inside], level)
            amps = np.append(row[inside], np.interp(level, self.bitline, row))
            rising = cumulative_trapezoid(1 / amps, volts, initial=0)
            self.integral.append((volts, rising[-1] - rising))

    def level_index(self, supply):
        supply = self.parameters.check_supply(supply)
        return np.clip(np.rint((supply - self.levels[0]) / LEVEL_STEP_V).astype(int), 0, len(self.levels) - 1)

    def integral_to(self, supply, level):
        """G from the precharge level (the supply) down to level, elementwise."""
        shape = np.broadcast(supply, level).shape
        index = np.broadcast_to(self.level_index(supply), shape)
        level = np.broadcast_to(np.asarray(level, dtype=float), shape)
        out = np.empty(index.shape)
        for value in np.unique(index):
            chosen = index == value
            volts, integral = self.integral[value]
            out[chosen] = np.interp(level[chosen], volts, integral)
        return out

    def level_after(self, supply, integral):
        """Bitline level once C t / a has reached the given integral, elementwise."""
        shape = np.broadcast(supply, integral).shape
        index = np.broadcast_to(self.level_index(supply), shape)
        integral = np.broadcast_to(np.asarray(integral, dtype=float), shape)
        out = np.empty(index.shape)
        for value in np.unique(index):
            chosen = index == value
            volts, table = self.integral[value]
            # the table falls with the level, so interpolate on it reversed
            out[chosen] = np.interp(integral[chosen], table[::-1], volts[::-1])
        return out


def phase_of(first_read_s, t_clk_wl_s, rising_edge_s):
    """The model's ripple phase for a calibration whose read at code 0 has its clock edge at
    first_read_s, with a ripple rising edge starting at rising_edge_s (both on a bench's time axis)."""
    return float(np.mod(first_read_s + t_clk_wl_s - rising_edge_s, RIPPLE_PERIOD_S))


def square_ripple(time, phase, vdd, ripple):
    """The bench's ripple: a square wave of the given peak-to-peak value with 200 ps edges, its
    rising edge starting where (time + phase) is a whole number of periods."""
    position = np.mod(np.asarray(time) + phase, RIPPLE_PERIOD_S)
    half = RIPPLE_PERIOD_S / 2
    share = np.where(position < RIPPLE_EDGE_S, position / RIPPLE_EDGE_S,
                     np.where(position < half, 1.0,
                              np.where(position < half + RIPPLE_EDGE_S, 1 - (position - half) / RIPPLE_EDGE_S, 0.0)))
    return vdd - ripple / 2 + ripple * share


class Model:
    def __init__(self, parameters, ripple=None):
        self.p = parameters
        self.ripple = parameters.ripple if ripple is None else ripple
        if not 0 <= self.ripple <= parameters.ripple + 1e-12:
            raise ModelError(f"ripple {self.ripple} V is outside 0 to the block runs' {parameters.ripple} V")
        self.cell = Discharge(parameters, "cell")
        self.ccell = Discharge(parameters, "ccell")
        self.rcell = Discharge(parameters, "rcell")

    def supply(self, time, phase):
        return square_ripple(time, phase, self.p.vdd, self.ripple)

    def sense_time(self, code, replica_strength, detector_offset, phase, start=0.0):
        """WL-to-SAE time and the supplies (V1 at the replica bitline's crossing, V2 at SAE).

        code, replica_strength (sum of the switched-in cells' current factors) and detector_offset
        broadcast together; start is the read's WL time on the ripple's time axis.
        """
        p = self.p
        code = np.asarray(code)
        shape = np.broadcast(code, replica_strength, detector_offset, phase, start).shape
        code = np.broadcast_to(code, shape)
        v1 = v2 = np.broadcast_to(self.supply(np.asarray(start) - p.at(p.t_lead, p.vdd), phase), shape)
        # two supply values, found by fixed-point steps: three are enough for a 200 ps edge
        for _ in range(3):
            lead = p.at(p.t_lead, v1)
            detect_level = p.at(p.trip, v1) + detector_offset
            rbl = self.rcell.integral_to(v1, detect_level)
            c_rbl = np.take_along_axis(p.at(p.c_rbl, v1), code[..., None], axis=-1)[..., 0]
            cross = p.at(p.t_gate, v1) + c_rbl * rbl / replica_strength - lead
            t_detect = np.take_along_axis(p.at(p.t_detect, v2), code[..., None], axis=-1)[..., 0]
            sense = cross + t_detect
            v1 = self.supply(start + cross, phase)
            v2 = self.supply(start + sense, phase)
        return sense, v1, v2

    def bitline_at(self, discharge, time, strength, v1):
        """A '0' bitline's level at a time after WL, for cells of the given current factor."""
        p = self.p
        integral = np.maximum(time - p.at(p.t_wl_on[discharge.kind], v1), 0) * strength / p.c_bl
        return discharge.level_after(v1, integral)

    def read(self, discharge, sense, v1, v2, strength, trip_offset, capture=0.0):
        """A read of 0: its margin below the sense trip at SAE (V) and its timing slack (s).

        A column captures the 0 when its bitline crossed its own trip at least t_sense before SAE,
        so a read can fail (slack below 0) with the bitline already below the trip at SAE.
        """
        p = self.p
        margin = p.at(p.trip, v2) + trip_offset - self.bitline_at(discharge, sense, strength, v1)
        return margin, self.slack(discharge, sense, v1, strength, trip_offset, capture)

    def slack(self, discharge, sense, v1, strength, trip_offset, capture=0.0):
        """How much earlier SAE could fire and the column still capture the 0 (s):

            slack = t_SAE - t_BL(V_trip + offset) - t_sense - capture

        where capture is the column's own sense path's extra capture time.
        """
        p = self.p
        trip = p.at(p.trip, v1) + trip_offset
        crossing = p.at(p.t_wl_on[discharge.kind], v1) + p.c_bl * discharge.integral_to(v1, trip) / strength
        return sense - crossing - p.at(p.t_sense[discharge.kind], v1) - capture

    def access(self, code, supply):
        """Clock-to-Q read access of nominal devices at a steady supply (s)."""
        p = self.p
        sense, _, _ = _steady(self, supply).sense_time(code, p.cells(code), 0.0, 0.0)
        return float(p.at(p.t_clk_wl, supply) + sense + p.at(p.t_sae_q, supply))

    def die_access(self, dies, chosen, supply):
        """Clock-to-Q read access of each die at its chosen code, at a steady supply (s): its own
        replica cells and detector offset set WL to SAE."""
        p = self.p
        strength = np.take_along_axis(dies.strength(p), np.asarray(chosen)[:, None], 1)[:, 0]
        sense, _, _ = _steady(self, supply).sense_time(chosen, strength, dies.detector, 0.0)
        return p.at(p.t_clk_wl, supply) + sense + p.at(p.t_sae_q, supply)

    def calibrate(self, dies, phase):
        """The calibration's rule on each die's calibration row: first failing code and chosen code.

        One read a cycle at codes 0..7; phase places each die's reads on the ripple. A read fails
        when any column misses its 0. FAULT is code 0 failing, CLAMP a first failure at code 1 or
        none (first failing code CODES).
        """
        codes = np.arange(CODES)
        sense, v1, v2 = self.sense_time(codes[None, :], dies.strength(self.p), dies.detector[:, None],
                                        np.asarray(phase, dtype=float)[:, None], codes[None, :] * PERIOD_S)
        _, slack = self.read(self.ccell, sense[..., None], v1[..., None], v2[..., None],
                             dies.calibration[:, None, :], dies.trips[:, None, :],
                             dies.capture_time(self.p, "ccell")[:, None, :])
        fails = (slack < 0).any(axis=2)
        first_fail = np.where(fails.any(axis=1), fails.argmax(axis=1), CODES)
        chosen = np.where(first_fail >= CODES, CODES - 1, np.maximum(first_fail - 2, 0))
        return first_fail, chosen

    def read_rows(self, dies, chosen, edge, falling):
        """Every user cell read as 0 at each die's code, one ripple edge (start time from WL, falling
        or rising) for each row. Returns the margins (V) and slacks (s), die x row x column, and
        each row's WL to SAE (s), die x row."""
        read_phase = np.where(falling, RIPPLE_PERIOD_S / 2 - edge, -edge)
        strength = np.take_along_axis(dies.strength(self.p), chosen[:, None], 1)
        sense, v1, v2 = self.sense_time(chosen[:, None], strength, dies.detector[:, None], read_phase)
        margin, slack = self.read(self.cell, sense[..., None], v1[..., None], v2[..., None], dies.user,
                                  dies.trips[:, None, :], dies.capture_time(self.p, "cell")[:, None, :])
        return margin, slack, sense

    def run(self, draws, seed, phase=None):
        """Monte Carlo over dies: calibration on the calibration row, then every user cell read.

        Each die calibrates at its own ripple phase, or every die at the given one (s), as the
        whole-core dies of one bench do. The draws are the same either way."""
        if draws < 1:
            raise ModelError("the draw count must be at least 1")
        rng = np.random.default_rng(seed)
        dies = Dies.draw(self.p, draws, rng)
        phases = rng.uniform(0, RIPPLE_PERIOD_S, draws)
        if phase is not None:
            phases = np.full(draws, float(phase))
        first_fail, chosen = self.calibrate(dies, phases)

        # the edge is drawn across the read, so that every read sees one (a stress, not a rate)
        window = self._edge_window(int(np.bincount(chosen, minlength=CODES).argmax()))
        edge = rng.uniform(*window, (draws, ROWS))
        falling = rng.random((draws, ROWS)) < 0.5
        margins, slack, sense = self.read_rows(dies, chosen, edge, falling)
        result = Result(first_fail, chosen, margins.min(axis=(1, 2)), (slack < 0).sum(axis=(1, 2)),
                        *least_slack(slack, sense))
        # access in the ripple's low phase, as the whole-core read has it
        result.access = self.die_access(dies, chosen, self.p.vdd - self.ripple / 2)
        return result

    def _edge_window(self, code):
        """Edge start times (from WL) that put the edge anywhere from RWL's rise to just past SAE."""
        p = self.p
        sense, _, _ = _steady(self, p.vdd).sense_time(code, p.cells(code), 0.0, 0.0)
        return (-float(p.at(p.t_lead, p.vdd)) - RIPPLE_EDGE_S, float(sense) + RIPPLE_EDGE_S)


def least_slack(slack, sense):
    """Each die's least slack over its cells (die x row x column), and WL to SAE (die x row) of the
    row whose read holds it."""
    row_slack = slack.min(axis=2)
    worst_row = row_slack.argmin(axis=1)[:, None]
    return np.take_along_axis(row_slack, worst_row, 1)[:, 0], np.take_along_axis(sense, worst_row, 1)[:, 0]


def _steady(model, supply):
    """A copy of the model whose supply stays at one level."""
    steady = Model.__new__(Model)
    steady.__dict__.update(model.__dict__)
    steady.supply = lambda time, phase: np.broadcast_to(float(supply), np.broadcast(time, phase).shape)
    return steady


class Dies:
    """Each die's own devices: current factors of its user, calibration and replica cells, trip
    offsets (V) of its detector and its 16 columns, and each column's sense path's capture offset
    in sigmas. One offset serves both kinds of read, because a register that captures late holding
    a 0 also does holding a 1 (correlation 0.97-0.99 over the capture run's samples)."""

    def __init__(self, user, calibration, replica, detector, trips, capture=None):
        self.user = np.asarray(user, dtype=float)
        self.calibration = np.asarray(calibration, dtype=float)
        self.replica = np.asarray(replica, dtype=float)
        self.detector = np.asarray(detector, dtype=float)
        self.trips = np.asarray(trips, dtype=float)
        self.capture = np.zeros(self.trips.shape) if capture is None else np.asarray(capture, dtype=float)
        if self.capture.shape != self.trips.shape:
            raise ModelError(f"capture offsets have shape {self.capture.shape}, expected {self.trips.shape}")

    @classmethod
    def draw(cls, p, count, rng):
        return cls(1 + p.sigma["cell"] * rng.standard_normal((count, ROWS, COLUMNS)),
                   1 + p.sigma["ccell"] * rng.standard_normal((count, COLUMNS)),
                   1 + p.sigma["rcell"] * rng.standard_normal((count, p.cells(CODES - 1))),
                   p.trip_sigma * rng.standard_normal(count),
                   p.trip_sigma * rng.standard_normal((count, COLUMNS)),
                   rng.standard_normal((count, COLUMNS)))

    @classmethod
    def nominal(cls, p, count=1):
        return cls(np.ones((count, ROWS, COLUMNS)), np.ones((count, COLUMNS)),
                   np.ones((count, p.cells(CODES - 1))), np.zeros(count), np.zeros((count, COLUMNS)))

    def capture_time(self, p, kind):
        """Each column's extra capture time for a read of the given kind of cell (s), die x column."""
        return self.capture * p.capture_sigma[kind]

    def strength(self, p):
        """Summed current factor of the replica cells switched in, die x code."""
        return np.stack([self.replica[:, : p.cells(code)].sum(axis=1) for code in range(CODES)], axis=1)


class Result:
    """Each die's calibration, least bitline margin (V), bit errors, least timing slack (s) and
    WL to SAE (s) of the read that holds that slack."""

    def __init__(self, first_fail, chosen, least_margin, errors, least_slack, least_slack_sense):
        self.first_fail = first_fail
        self.chosen = chosen
        self.fault = first_fail == 0
        self.clamp = (first_fail == 1) | (first_fail >= CODES)
        self.least_margin = least_margin
        self.errors = errors
        self.least_slack = _per_die(least_slack, len(chosen), "least slack")
        self.least_slack_sense = _per_die(least_slack_sense, len(chosen), "WL to SAE")
        if np.any(self.least_slack_sense <= 0):
            raise ModelError("WL to SAE is not positive")
        self.access = None

    @property
    def draws(self):
        return len(self.chosen)

    @property
    def ber(self):
        return float(self.errors.sum()) / (self.draws * ROWS * COLUMNS)

    def mode_code(self):
        return int(np.bincount(self.chosen, minlength=CODES).argmax())

    def access_summary(self):
        """Least, median and greatest access of the dies at their chosen codes (ns), if it was run."""
        if self.access is None:
            return {}
        access = _per_die(self.access, self.draws, "access") * 1e9
        return {"access_over_dies_ns": {"min": float(access.min()), "median": float(np.median(access)),
                                        "max": float(access.max())}}

    def timing_margin(self):
        """The least slack over the dies (s), and as a share of WL to SAE of the read that holds it (%)."""
        die = int(self.least_slack.argmin())
        slack = float(self.least_slack[die])
        return slack, 100 * slack / float(self.least_slack_sense[die])

    def summary(self):
        margin_mv = self.least_margin * 1e3
        slack, share = self.timing_margin()
        return {
            "draws": self.draws,
            "ber": self.ber,
            "bit_errors": int(self.errors.sum()),
            "dies_with_errors": int((self.errors > 0).sum()),
            "chosen_code_histogram": np.bincount(self.chosen, minlength=CODES).tolist(),
            "first_failing_code_histogram": np.bincount(self.first_fail, minlength=CODES + 1).tolist(),
            "first_failing_code_note": "index 8 counts dies on which no code failed",
            "fault_dies": int(self.fault.sum()),
            "clamp_dies": int(self.clamp.sum()),
            "chosen_code_mode": self.mode_code(),
            "least_margin_mv": {
                "min": float(margin_mv.min()),
                "p1": float(np.percentile(margin_mv, 1)),
                "median": float(np.median(margin_mv)),
                "mean": float(margin_mv.mean()),
                "sigma": float(margin_mv.std()),
                "max": float(margin_mv.max()),
            },
            **self.access_summary(),
            "timing_margin_ps": slack * 1e12,
            "timing_margin_pct": share,
            "timing_margin_note": "least over the dies' normal cells (rows 0-15) of t_SAE - t_BL(trip) - t_sense "
                                  "at the die's chosen code; the % is of WL to SAE of the read that holds it",
        }


def _per_die(values, draws, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} is not a number for each die") from error
    if values.shape != (draws,):
        raise ModelError(f"{name} has shape {values.shape}, expected one value for each of {draws} dies")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds a value that is not finite")
    return values
