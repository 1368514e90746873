"""Block runs that give the model its parameters: decks, their figures and the fits."""

import fcntl
import hashlib
import os
import pathlib
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.integrate import trapezoid

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
sys.path.insert(0, str(ROOT / "benches"))

from readcheck import CheckError, read_raw, trip_voltage  # noqa: E402

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PERIPHERY = ["netlist/tulse_gates.spice", "netlist/tulse_ctrl.spice", "netlist/tulse_rowdec.spice",
             "netlist/tulse_col.spice"]
KIT_USED = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__dfxtp_1")
ARRAY = "netlist/tulse_array.spice"
ARRAY_CELL = "tulse_array"
DRAWN_CELLS = ("tulse_cell", "tulse_ccell", "tulse_rcell")
BITLINE_NET = "BL0"
WORDLINE_NET = "WL0"
CODES = 8
BLOCK_JOBS = 2
IDLE_BLOCK_JOBS = 6
BLOCK_RUN_BYTES = 1.2e9
# finished block runs by the hash of their deck and every file it includes (see run)
STORE = ROOT / "build" / "blocks"
REPLICA_N0 = 6
REPLICA_GROUPS = [1, 2, 4]
SAMPLES = 40
BITLINE_STEP_V = 0.01
# bitline levels of the two-point C_BL measure, as shares of the supply
UPPER_SHARE = 0.9
LOWER_SHARE = 0.4
# SAE delays after the wordline's input that the sense run searches (benches/model/sense.sp)
SENSE_SEARCH_S = 2.4e-9
# leads of SAE over the sense inverter's switch that the capture run searches (benches/model/capture.sp)
CAPTURE_BEFORE_S = 0.15e-9
CAPTURE_AFTER_S = 0.45e-9

_SERIES = re.compile(r"\s+nr[ds]\s*=\s*('[^']*'|\S+)", re.I)
_MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:\s|$)", re.I)
_FAILED = re.compile(r"^\s*(?:error:\s*measure\s+(\S+)|(\S+)\s*=\s*failed|.*meas\S*\s+\S+\s+(\S+).*failed)", re.I)
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"unable to open|could not find include|undefined parameter|too (few|many) parameters", re.I)


class BlockError(Exception):
    pass


# decks

def render(template, header, netlist, values, includes=(), samples=0, mismatch=False, inline=(),
           calibration_cell="tulse_ccell"):
    """Deck text: the template's title, the corner's header and cells, our includes, the given
    .param values, any inlined circuit files and the template's body, its sample section repeated
    `samples` times. @CALCELL@ stands for the cell that the calibration row is built of."""
    lines = pathlib.Path(template).read_text().splitlines()
    if not lines:
        raise BlockError(f"{template} is empty")
    title, body = lines[0], lines[1:]
    for path in inline:
        body = pathlib.Path(path).read_text().splitlines() + body
    body = [line.replace("@CALCELL@", calibration_cell) for line in body]
    while "* for each sample" in body:
        start = body.index("* for each sample")
        if "* end of sample" not in body[start:]:
            raise BlockError(f"{template} opens a sample section that it does not close")
        end = body.index("* end of sample", start)
        section = body[start + 1:end]
        if samples < 1:
            raise BlockError(f"{template} repeats a sample section but no sample count was given")
        repeated = [line.replace("@N@", str(index)) for index in range(samples) for line in section]
        body = body[:start] + repeated + body[end + 1:]
    deck = [title, f".include {header}"]
    if mismatch:
        # The corner header turns mismatch off; this deck draws it on purpose, with the header's seed.
        deck.append(".param MC_MM_SWITCH=1")
    deck.append(f".include {netlist}")
    deck += [f".include {path}" for path in includes]
    if values:
        deck.append(".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items()))
    deck += body
    deck.append(".end")
    return "\n".join(deck) + "\n"


def run(directory, name, text, store=STORE):
    """Run one deck in ngspice; returns its output, or raises BlockError on any error.

    A deck whose text and included files equal those of a run already finished under `store` is
    not run again: its output and the files that it writes are copied from there. The model and
    draws benches run the same block decks at a corner, so the second of them takes the first's
    runs. A lock on the deck's hash makes the second wait while the first runs it. store=None
    always runs the deck."""
    directory = pathlib.Path(directory)
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    if store is None:
        return _checked(directory, name, *_simulate(directory, deck))
    key = deck_key(directory, text)
    store = pathlib.Path(store)
    store.mkdir(parents=True, exist_ok=True)
    written = _written(text)
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        kept = store / key
        if not kept.is_dir():
            output, code = _simulate(directory, deck)
            _checked(directory, name, output, code)
            partial = store / f"{key}.partial"
            shutil.rmtree(partial, ignore_errors=True)
            partial.mkdir()
            (partial / "output.txt").write_text(output)
            for file in written:
                shutil.copyfile(directory / file, partial / file)
            os.replace(partial, kept)
            return output
    output = (kept / "output.txt").read_text()
    for file in written:
        shutil.copyfile(kept / file, directory / file)
    taken.append(name)
    return _checked(directory, name, output, 0)


def _simulate(directory, deck):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    return done.stdout + done.stderr, done.returncode


def _checked(directory, name, output, code):
    (pathlib.Path(directory) / f"{name}.log").write_text(output)
    problems = errors(output)
    if code != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit code {code}"
        raise BlockError(f"ngspice failed on {name}: {detail} (see {name}.log)")
    return output


_INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", re.I | re.M)
_WRITE = re.compile(r"^\s*write\s+(\S+)", re.I | re.M)
_hashes = {}
# names of the decks taken from the store by this process
taken = []


def _written(text):
    """Files that a deck's control section writes, as named there."""
    files = _WRITE.findall(text)
    for file in files:
        if "/" in file or file.startswith("."):
            raise BlockError(f"the deck writes {file}, outside its own folder")
    return files


def file_key(path):
    """Hash of an included file's text without its whole-line comments, which ngspice skips, and
    with each include replaced by that file's own hash, so that two copies of a netlist in two
    folders hash alike (signoff heads each bench's copy with a comment that names the bench) and a
    changed include changes the hash."""
    path = pathlib.Path(path).resolve()
    try:
        stat = path.stat()
    except OSError as error:
        raise BlockError(f"can't read the included {path}: {error}") from error
    memo = (path, stat.st_mtime_ns, stat.st_size)
    if memo not in _hashes:
        text = "".join(line for line in path.read_text(errors="replace").splitlines(keepends=True)
                       if not line.lstrip().startswith("*"))
        _hashes[memo] = hashlib.sha256(_resolved(path.parent, text).encode()).hexdigest()
    return _hashes[memo]


def _resolved(directory, text):
    return _INCLUDE.sub(lambda match: ".include " + file_key(pathlib.Path(directory) / match.group(1)), text)


def deck_key(directory, text):
    """Hash of a deck as run in `directory`: its text, every file that it includes (deeply), and the
    ngspice that runs it."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BlockError("ngspice is not on PATH")
    binary = pathlib.Path(ngspice).resolve().stat()
    identity = f"{ngspice} {binary.st_size} {binary.st_mtime_ns}\n"
    return hashlib.sha256((identity + _resolved(directory, text)).encode()).hexdigest()


def errors(output):
    return [line.strip() for line in output.splitlines() if _ERROR.search(line) and not _FAILED.match(line)]


def measures(output, names):
    """The named .meas results printed in an ngspice log. A failed or missing one raises."""
    found = {}
    for line in output.splitlines():
        failed = _FAILED.match(line)
        if failed:
            name = next(group for group in failed.groups() if group).lower()
            if name in names:
                raise BlockError(f"measure {name} failed")
            continue
        match = _MEASURE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"no value printed for {', '.join(missing)}")
    return found


def raw(directory, name):
    try:
        return read_raw(pathlib.Path(directory) / name)
    except (CheckError, OSError) as error:
        raise BlockError(str(error)) from error


def vector(vectors, name):
    try:
        return vectors[name]
    except KeyError as error:
        raise BlockError(f"vector {name} missing from the raw file") from error


# figures from the runs

def current_table(vectors, kind, grid, start=1e-9):
    """Read current (A) of one cell at the grid's bitline levels, from a slow bitline ramp."""
    time = vector(vectors, "time")
    level = vector(vectors, f"v(bl_{kind})")
    current = -vector(vectors, f"i(vbl_{kind})")
    ramp = time >= start
    level, current = level[ramp][::-1], current[ramp][::-1]
    if len(level) < 2 or np.any(np.diff(level) < 0):
        raise BlockError(f"the {kind} bitline does not fall steadily")
    if grid[-1] > level[-1] + 1e-9 or grid[0] < level[0] - 1e-9:
        raise BlockError(f"the {kind} ramp does not cover {grid[0]:.2f}-{grid[-1]:.2f} V")
    return np.interp(grid, level, current)


def integral(grid, current, top, bottom):
    """int_bottom^top dV / I(V) on the tabulated current, in V/A."""
    keep = (grid > bottom) & (grid < top)
    volts = np.concatenate([[bottom], grid[keep], [top]])
    amps = np.interp(volts, grid, current)
    if np.any(amps <= 0):
        raise BlockError("read current is not positive over the bitline's swing")
    return float(trapezoid(1 / amps, volts))


def fit_replica(rwl_to_rbl, cells, rbl_integral):
    """t(c) = t_gate + C_RBL G / N(c) over the codes: t_gate, the mean C_RBL and each code's C_RBL.

    Each code's own C_RBL reproduces its measured time exactly with the common t_gate.
    """
    times = np.asarray(rwl_to_rbl, dtype=float)
    inverse = rbl_integral / np.asarray(cells, dtype=float)
    slope, gate = np.polyfit(inverse, times, 1)
    if slope <= 0:
        raise BlockError("the replica bitline does not fall faster with more cells")
    per_code = (times - gate) / inverse
    return float(gate), float(slope), per_code


def bitline_capacitance(upper_time, lower_time, upper_integral, lower_integral):
    """C_BL from the times (after WL) at which the bitline passes two levels, and the delay from
    WL to the start of the discharge."""
    if lower_integral <= upper_integral:
        raise BlockError("the lower bitline level must lie below the upper one")
    capacitance = (lower_time - upper_time) / (lower_integral - upper_integral)
    if capacitance <= 0:
        raise BlockError("the bitline did not fall between the two levels")
    return capacitance, upper_time - capacitance * upper_integral


def kit_subset(library, path, cells=KIT_USED):
    """Copy the kit cells that the decks use out of the kit's library, which is slow to parse."""
    try:
        lines = pathlib.Path(library).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"can't read the kit's standard cells: {error}") from error
    kept, inside, found = [], False, set()
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in cells:
            inside = True
            found.add(words[1])
        if inside:
            kept.append(line)
            if words and words[0].lower() == ".ends":
                inside = False
    missing = sorted(set(cells) - found)
    if missing:
        raise BlockError(f"{', '.join(missing)} not in {library}")
    pathlib.Path(path).write_text("\n".join([f"* from {library}"] + kept) + "\n")
    return pathlib.Path(path)


def calibration_cell(array_text, row=16):
    """The cell that the array netlist builds the calibration row of."""
    names = {line.split()[-1] for line in array_text.splitlines() if re.match(rf"x?r{row}c\d+\s", line.strip(), re.I)}
    if len(names) != 1:
        raise BlockError(f"the array netlist builds row {row} of {len(names)} kinds of cell, expected one")
    return names.pop()


def spice_number(text):
    """A SPICE value such as 1.5e-15, 2f or 3fF. Letters after the scale factor are a unit and are ignored."""
    match = _NUMBER.fullmatch(text)
    if not match:
        raise BlockError(f"'{text}' is not a SPICE number")
    scale = match.group(2)
    return float(match.group(1)) * (_SCALE[scale.lower()] if scale else 1.0)


def spice_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = re.sub(r"(\s\$|;).*", "", line).strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def drawn_wiring(netlist_text, nets, cell=ARRAY_CELL):
    """Wire load (F) on each named port of the drawn cell: every capacitor of its extracted subcircuit
    that touches the net, coupling ones counted in full as if to ground. Keys are the names as given."""
    wanted = {net.lower(): net for net in nets}
    totals = dict.fromkeys(wanted, 0.0)
    touched = set()
    ports, definitions, scope = None, 0, []
    for line in spice_lines(netlist_text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            scope.append(words[1].lower())
            if scope == [cell.lower()]:
                definitions += 1
                if definitions == 1:
                    ports = {word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"}
            continue
        if keyword == ".ends":
            if scope:
                scope.pop()
            continue

        # Count the first definition only, because that is the one ngspice keeps.
        if scope != [cell.lower()] or definitions != 1 or not keyword.startswith("c"):
            continue
        if len(words) < 4:
            raise BlockError(f"capacitor line '{line}' of {cell} has no value")
        ends = {words[1].lower(), words[2].lower()} & set(wanted)
        if not ends:
            continue
        try:
            value = spice_number(words[3])
        except BlockError as error:
            raise BlockError(f"{error} in '{line}' of {cell}") from error
        for net in ends:
            totals[net] += value
            touched.add(net)

    if ports is None:
        raise BlockError(f"the netlist has no {cell} subcircuit")
    for net, name in wanted.items():
        if net not in ports:
            raise BlockError(f"{name} is not a port of {cell}")
        if net not in touched:
            raise BlockError(f"no capacitor of {cell} touches {name}: the netlist holds no extracted wiring for it")
        if totals[net] <= 0:
            raise BlockError(f"the capacitors of {cell} on {name} add up to {totals[net]:g} F")
    return {name: totals[net] for net, name in wanted.items()}


def as_drawn(netlist_text, cells=DRAWN_CELLS):
    """The netlist with the bit cells' devices as the drawn array's extraction gives them, without
    the schematic's nrd and nrs: ext2spice writes no series diffusion squares, and with them a
    cell's read at ss came 30 ps late against the core's."""
    lines, inside = [], None
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() if len(words) > 1 else None
        elif words and words[0].lower() == ".ends":
            inside = None
        elif inside in cells:
            line = _SERIES.sub("", line)
        lines.append(line)
    found = {words[1].lower() for words in (line.split() for line in lines)
             if len(words) > 1 and words[0].lower() == ".subckt"}
    if not set(cells) <= found:
        raise BlockError(f"the netlist from signoff has no {', '.join(sorted(set(cells) - found))}")
    return "\n".join(lines) + "\n"


def header_seed(text):
    """The mismatch seed that a signoff header sets (.option seed=N)."""
    found = re.findall(r"^\s*\.options?\s+.*\bseed\s*=\s*(\d+)", text, re.I | re.M)
    if len(found) != 1:
        raise BlockError(f"the header sets {len(found)} seeds, expected one")
    return int(found[0])


# the runs at one corner

class Corner:
    def __init__(self, directory, header, netlist, vdd, ripple):
        self.directory = pathlib.Path(directory)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.ripple = ripple
        self.supplies = [vdd - ripple / 2, vdd, vdd + ripple / 2]
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise BlockError("PDK_ROOT is not set, so the kit's standard cells can't be found")
        self.kit_cells = kit_subset(pathlib.Path(pdk) / KIT_CELLS, self.directory / "kit_cells.spice")
        self.periphery = [ROOT / path for path in PERIPHERY]
        self.seed = header_seed(pathlib.Path(header).read_text())
        self.calibration_cell = calibration_cell((ROOT / ARRAY).read_text())
        try:
            text = pathlib.Path(netlist).read_text()
        except OSError as error:
            raise BlockError(f"can't read the netlist from signoff: {error}") from error
        wiring = drawn_wiring(text, [BITLINE_NET, WORDLINE_NET])
        self.wires = {"c_bl_wire": wiring[BITLINE_NET], "c_wl_wire": wiring[WORDLINE_NET]}
        self.netlist = self.directory / "cells_drawn.spice"
        self.netlist.write_text(as_drawn(text))
        self.core_netlist = netlist
        self.pool = None

    def deck(self, template, name, values, **options):
        return self.decks([(template, name, values, options)])[0]

    def decks(self, jobs):
        """Outputs of (template, name, values, options) decks, in order; at once where a pool is set."""
        texts = [(name, render(DECKS / template, self.header, self.netlist, values,
                               calibration_cell=self.calibration_cell, **options))
                 for template, name, values, options in jobs]
        if self.pool is None:
            return [run(self.directory, name, text) for name, text in texts]
        futures = [self.pool.submit(run, self.directory, name, text) for name, text in texts]
        return [future.result() for future in futures]

    def cells(self):
        top = self.supplies[-1] + 0.05
        grid = np.arange(0, top + BITLINE_STEP_V / 2, BITLINE_STEP_V)
        tables = {kind: [] for kind in ("cell", "ccell", "rcell")}
        trips = []
        for index, supply in enumerate(self.supplies):
            name = f"cells_s{index}"
            self.deck("cells.sp", name, {"vs": supply, "vtop": top + 0.01})
            vectors = raw(self.directory, "cells.raw")
            os.replace(self.directory / "cells.raw", self.directory / f"{name}.raw")
            for kind in tables:
                tables[kind].append(current_table(vectors, kind, grid))
            try:
                trips.append(trip_voltage(vector(vectors, "time"), vector(vectors, "v(trip_in)"),
                                          vector(vectors, "v(trip_out)")))
            except CheckError as error:
                raise BlockError(f"sense trip at {supply:.3f} V: {error}") from error
        return grid, {kind: np.array(rows) for kind, rows in tables.items()}, np.array(trips)

    def mismatch(self):
        self.deck("mismatch.sp", "mismatch", {"vs": self.vdd}, samples=SAMPLES, mismatch=True)
        vectors = raw(self.directory, "mismatch.raw")
        time = vector(vectors, "time")
        at = np.searchsorted(time, 5e-9)
        figures = {}
        for kind in ("cell", "ccell", "rcell"):
            currents = np.array([-vector(vectors, f"i(vbl_{kind}{index})")[at] for index in range(SAMPLES)])
            if np.ptp(currents) <= 0:
                raise BlockError(f"every {kind} drew the same current, so mismatch was not applied")
            figures[f"{kind}_mean_a"] = float(currents.mean())
            figures[f"{kind}_sigma_rel"] = float(currents.std(ddof=1) / currents.mean())
        trips = []
        for index in range(SAMPLES):
            try:
                trips.append(trip_voltage(time, vector(vectors, "v(trip_in)"), vector(vectors, f"v(trip_out{index})")))
            except CheckError as error:
                raise BlockError(f"sense trip of sample {index}: {error}") from error
        figures["trip_sigma_v"] = float(np.std(trips, ddof=1))
        return figures

    def replica(self, trips):
        """RWL to the replica bitline's crossing of the trip and to SAE (s), by supply and code."""
        to_rbl, to_sae = [], []
        names = [f"rwl_to_{end}_{code}" for end in ("rbl", "sae") for code in range(CODES)]
        outputs = self.decks([("replica.sp", f"replica_s{index}", {"vs": supply, "vdet": trip},
                               {"includes": [self.kit_cells]})
                              for index, (supply, trip) in enumerate(zip(self.supplies, trips))])
        for supply, output in zip(self.supplies, outputs):
            found = measures(output, names)
            for name, value in found.items():
                if not 0 < value < 5e-9:
                    raise BlockError(f"{name} = {value:g} at {supply:.3f} V: the measure failed")
            to_rbl.append([found[f"rwl_to_rbl_{code}"] for code in range(CODES)])
            to_sae.append([found[f"rwl_to_sae_{code}"] for code in range(CODES)])
        return np.array(to_rbl), np.array(to_sae)

    def column(self):
        """Reads of row 0 and of the calibration row: bitline times at the two levels after WL, by
        supply, and SAE to Q (s) from row 0's."""
        names = {0: ["bl_upper", "bl_lower", "sae_to_q"], 1: ["bl_upper", "bl_lower"]}
        jobs = [("column.sp", f"column{'_cal' if row else ''}_s{index}",
                 {"vs": supply, "vupper": UPPER_SHARE * supply, "vlower": LOWER_SHARE * supply,
                  "row_cal": row, "sae_delay": 2.5e-9, **self.wires}, self.column_options())
                for row in (0, 1) for index, supply in enumerate(self.supplies)]
        outputs = self.decks(jobs)
        count = len(self.supplies)
        found = [measures(output, names[0]) for output in outputs[:count]]
        for row, output in zip(found, outputs[count:]):
            calibration = measures(output, names[1])
            row["bl_upper_cal"], row["bl_lower_cal"] = calibration["bl_upper"], calibration["bl_lower"]
        return found

    def sense(self, trips):
        """Least time from the bitline's crossing of the trip to SAE that still captures a 0 (s),
        for a cell of row 0 and of the calibration row, by supply."""
        results = {"cell": [], "ccell": []}
        jobs = [("sense.sp", f"sense_s{index}", {"vs": supply, "vtrip": trip, "row_cal": 0, "sae_delay": 0.6e-9,
                                                 **self.wires}, self.column_options())
                for index, (supply, trip) in enumerate(zip(self.supplies, trips))]
        for supply, output in zip(self.supplies, self.decks(jobs)):
            for row, kind in ((0, "cell"), (1, "ccell")):
                names = [f"{name}_{row}" for name in ("sense_setup", "q_passing", "sae_delay_passing",
                                                       "sae_delay_failing")]
                found = measures(output, names)
                if found[names[1]] > supply / 2 or not 0 < found[names[2]] < SENSE_SEARCH_S:
                    raise BlockError(f"the SAE search for the {kind} at {supply:.3f} V found no capture in "
                                     f"0-{SENSE_SEARCH_S * 1e9:.1f} ns")
                if found[names[3]] <= 0:
                    raise BlockError(f"the column captured the {kind} with SAE at its wordline at {supply:.3f} V")
                results[kind].append(found[names[0]])
        return results

    def capture(self, trip, column):
        """The sense path's capture time over SAMPLES mismatch draws, with the register holding the 0
        (calibration reads, on the calibration cell's bitline slope) and holding a 1 (normal reads,
        on row 0's), at the nominal supply. Both runs see the same draws."""
        jobs = []
        for held, kind in ((0, "ccell"), (1, "cell")):
            suffix = "_cal" if kind == "ccell" else ""
            fall = column[f"bl_lower{suffix}"] - column[f"bl_upper{suffix}"]
            if fall <= 0:
                raise BlockError(f"the column run's {kind} bitline did not fall from {UPPER_SHARE:.0%} to "
                                 f"{LOWER_SHARE:.0%} of the supply")
            slope = (UPPER_SHARE - LOWER_SHARE) * self.vdd / fall
            # the bitline crosses the trip at least 1 ns in, so the first run finds every switch
            t_cross = max(1e-9, 0.2e-9 + (self.vdd - trip) / slope)
            t_end = t_cross + CAPTURE_AFTER_S + 1e-9
            values = {"vs": self.vdd, "vtrip": trip, "bl_slope": slope, "t_cross": t_cross, "t_end": t_end,
                      "span_before": CAPTURE_BEFORE_S, "span_after": CAPTURE_AFTER_S, "held": held,
                      **{f"t_sae{index}": t_end - 0.4e-9 for index in range(SAMPLES)}}
            jobs.append(("capture.sp", f"capture_held{held}", values,
                         {"includes": [self.kit_cells], "samples": SAMPLES, "mismatch": True}))
        held_zero, held_one = self.decks(jobs)
        return capture_spread({"ccell": held_zero, "cell": held_one}, SAMPLES)

    def column_options(self):
        return {"includes": [self.kit_cells] + self.periphery, "inline": [DECKS / "column_circuit.spice"]}

    def access(self):
        names = ["clk_to_wl", "clk_to_rwl", "clk_to_sae"]
        jobs = [("access.sp", f"access_s{index}", {"vs": supply, "code": 3, "c_wl_wire": self.wires["c_wl_wire"]},
                 {"includes": [self.kit_cells] + self.periphery})
                for index, supply in enumerate(self.supplies)]
        return [measures(output, names) for output in self.decks(jobs)]


def capture_leads(output, samples):
    """Each sample's least capturing lead of SAE over SO (s) from one capture run's log. A search
    that never saw a capture or never saw a failure inside its span raises."""
    kinds = ("passing", "failing", "searched_to", "searched_from")
    found = measures(output, [f"lead_{kind}_{index}" for kind in kinds for index in range(samples)])
    leads = {kind: np.array([found[f"lead_{kind}_{index}"] for index in range(samples)]) for kind in kinds}
    if np.any(leads["passing"] <= leads["failing"]):
        raise BlockError("a capture search ended with its passing lead at or below its failing one")
    if np.any(leads["passing"] >= leads["searched_to"]) or np.any(leads["failing"] <= leads["searched_from"]):
        raise BlockError("a capture search did not find both a capture and a failure inside its span")
    return leads["passing"]


def capture_spread(outputs, samples):
    """Spread of the capture lead over the mismatch samples for each kind of read (s), and the two
    kinds' correlation. The model draws one offset a column and scales it by each kind's sigma."""
    leads = {kind: capture_leads(output, samples) for kind, output in outputs.items()}
    figures = {}
    for kind, values in leads.items():
        figures[f"capture_sigma_{kind}_s"] = float(np.std(values, ddof=1))
        figures[f"capture_lead_mean_{kind}_s"] = float(np.mean(values))
        figures[f"capture_leads_{kind}_s"] = values.tolist()
    if min(figures[f"capture_sigma_{kind}_s"] for kind in leads) <= 0:
        raise BlockError("every capture lead came out the same, so mismatch was not applied")
    figures["capture_correlation"] = float(np.corrcoef(leads["cell"], leads["ccell"])[0, 1])
    return figures


def _processes(proc=pathlib.Path("/proc")):
    """(pid, parent pid, command line) of every process that can be read."""
    found = []
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace").strip()
            parent = int((entry / "stat").read_text().rsplit(")", 1)[1].split()[1])
        except (OSError, IndexError, ValueError):
            continue
        found.append((int(entry.name), parent, command))
    return found


def _available_bytes(meminfo=pathlib.Path("/proc/meminfo")):
    for line in meminfo.read_text().splitlines():
        if line.startswith("MemAvailable:"):
            return int(line.split()[1]) * 1024
    raise BlockError(f"no MemAvailable line in {meminfo}")


def block_jobs(processes=None, cores=None, available=None, me=None):
    """ngspice runs at a time for the block runs. Beside any other simulation that is not a model
    run's block run (a whole-core run grows to 3.8 GB after it starts, so free memory at this
    moment says little), two. Beside other model runs alone, this run's share of the cores and
    memory, and at least two. On an otherwise idle machine, as many as the cores and memory take,
    up to six."""
    me = os.getpid() if me is None else me
    processes = _processes() if processes is None else processes

    # this run, the shell and signoff above it, and the decks below it are not others
    parents = {pid: parent for pid, parent, _ in processes}
    commands = {pid: command for pid, _, command in processes}
    own = {me}
    step = parents.get(me)
    while step and step not in own:
        own.add(step)
        step = parents.get(step)

    def model_run(command):
        return "errormodel.py" in command

    def under_model_run(pid):
        seen = set()
        step = parents.get(pid)
        while step and step not in seen:
            if model_run(commands.get(step, "")):
                return True
            seen.add(step)
            step = parents.get(step)
        return False

    others = [(pid, command) for pid, parent, command in processes if pid not in own and parent != me]
    models = [pid for pid, command in others if model_run(command)]
    simulations = [pid for pid, command in others
                   if command.split(" ", 1)[0].endswith("ngspice") and not under_model_run(pid)]
    if simulations:
        return BLOCK_JOBS
    cores = len(os.sched_getaffinity(0)) if cores is None else cores
    available = _available_bytes() if available is None else available
    runs = len(models) + 1
    jobs = min(IDLE_BLOCK_JOBS, cores // runs, int(available // BLOCK_RUN_BYTES) // runs)
    return max(BLOCK_JOBS if models else 1, jobs)


def parameters(corner, name, process, temp):
    """Every block run at the corner, reduced to the model's parameters (SI units)."""
    jobs = block_jobs()
    print(f"block runs: {jobs} at a time")
    with ThreadPoolExecutor(max_workers=jobs) as decks, ThreadPoolExecutor(max_workers=6) as waiting:
        corner.pool = decks
        cell_runs = waiting.submit(corner.cells)
        column_runs = waiting.submit(corner.column)
        access_runs = waiting.submit(corner.access)
        spread_run = waiting.submit(corner.mismatch)
        grid, currents, trips = cell_runs.result()
        replica_runs = waiting.submit(corner.replica, trips)
        sense_runs = waiting.submit(corner.sense, trips)
        column = column_runs.result()
        capture_runs = waiting.submit(corner.capture, trips[1], column[1])
        to_rbl, to_sae = replica_runs.result()
        sense, access, spread, capture = (sense_runs.result(), access_runs.result(), spread_run.result(),
                                          capture_runs.result())
    corner.pool = None
    if taken:
        print(f"block runs taken from an earlier run of the same deck and includes ({STORE}): "
              f"{len(taken)}, {', '.join(sorted(taken))}")

    cells = [REPLICA_N0 + sum(size for bit, size in enumerate(REPLICA_GROUPS) if (code >> bit) & 1)
             for code in range(CODES)]
    gates, c_rbl, c_rbl_mean = [], [], []
    for index, supply in enumerate(corner.supplies):
        rbl = integral(grid, currents["rcell"][index], supply, trips[index])
        gate, mean, per_code = fit_replica(to_rbl[index], cells, rbl)
        gates.append(gate)
        c_rbl.append(per_code.tolist())
        c_rbl_mean.append(mean)

    c_bl, wl_on, wl_on_cal = [], [], []
    for index, supply in enumerate(corner.supplies):
        upper = integral(grid, currents["cell"][index], supply, UPPER_SHARE * supply)
        lower = integral(grid, currents["cell"][index], supply, LOWER_SHARE * supply)
        capacitance, delay = bitline_capacitance(column[index]["bl_upper"], column[index]["bl_lower"], upper, lower)
        c_bl.append(capacitance)
        wl_on.append(delay)
        # The calibration cell answers the wordline's ramp later than a normal cell, so its
        # discharge gets its own start, from its lower level on the same C_BL.
        lower_cal = integral(grid, currents["ccell"][index], supply, LOWER_SHARE * supply)
        wl_on_cal.append(column[index]["bl_lower_cal"] - capacitance * lower_cal)

    slope = np.polyfit(corner.supplies, trips, 1)[0]
    return {
        "source": "block runs of the model bench (schematic cells, extracted replica path, drawn array's wire loads)",
        "calibration_cell": corner.calibration_cell,
        "corner": name, "process": process, "vdd": corner.vdd, "temp": temp, "ripple_v": corner.ripple,
        "supplies_v": corner.supplies,
        "bitline_v": grid.tolist(),
        "cell_current_a": currents["cell"].tolist(),
        "ccell_current_a": currents["ccell"].tolist(),
        "rcell_current_a": currents["rcell"].tolist(),
        "trip_v": trips.tolist(),
        "trip_slope": float(slope),
        "mismatch_samples": SAMPLES,
        "mismatch_seed": corner.seed,
        **spread,
        "c_bl_f": float(np.mean(c_bl)),
        "c_bl_by_supply_f": c_bl,
        "c_bl_wire_f": corner.wires["c_bl_wire"],
        "c_wl_wire_f": corner.wires["c_wl_wire"],
        "t_wl_on_s": wl_on,
        "t_wl_on_ccell_s": wl_on_cal,
        "replica_n0": REPLICA_N0,
        "replica_groups": REPLICA_GROUPS,
        "t_gate_s": gates,
        "c_rbl_f": c_rbl,
        "c_rbl_mean_f": c_rbl_mean,
        "rwl_to_rbl_s": to_rbl.tolist(),
        "rwl_to_sae_s": to_sae.tolist(),
        "t_detect_s": (to_sae - to_rbl).tolist(),
        "t_clk_wl_s": [row["clk_to_wl"] for row in access],
        "t_lead_s": [row["clk_to_wl"] - row["clk_to_rwl"] for row in access],
        "t_clk_sae_block_s": [row["clk_to_sae"] for row in access],
        "t_sae_q_s": [row["sae_to_q"] for row in column],
        "t_sense_cell_s": sense["cell"],
        "t_sense_ccell_s": sense["ccell"],
        **capture,
    }
