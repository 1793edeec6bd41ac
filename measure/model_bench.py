"""Real-number model testbench: block simulations, calibration, static sweeps and SFDR."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from linearity import MeasurementError, crossing, dnl, inl  # noqa: E402
from linearity_bench import compose, cost, environment, fallbacks, kit_cells, ngspice, read_table, start_up  # noqa: E402
from settle import MeasureError, glitch_area  # noqa: E402
from sfdr import sfdr  # noqa: E402
from waves import run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DC_DECK = ROOT / "benches/model_dc.sp"
STEP_DECK = ROOT / "benches/model_step.sp"
MODEL = ROOT / "model/ebecal_model.sv"
TESTBENCH = ROOT / "model/ebecal_model_tb.sv"
RTL = [ROOT / f"rtl/{name}.sv" for name in ("ebecal_pkg", "ebecal_ctrl", "ebecal_datapath", "ebecal_logic")]

UNITS = 15
LEGS = 6
CAL_BITS = 7
SEQ = [7, 8, 6, 9, 5, 10, 4, 11, 3, 12, 2, 13, 1, 14, 0]
LSB_UA = 4000 / 1023
UNIT_UA = 64 * LSB_UA
LOAD_OHM = 50.0

# search of the first unit in the switching order, both orientations
SEARCH_UNIT = SEQ[0]
SEARCH_CODES = range(44, 85)
SEARCH_MID = 64

# output levels below vdda of the single-cell points
DROP_HIGH = 0.02
DROP_LOW = 0.2
DROP_OTHER = 0.1
# calibration: 14 units on outn
DROP_CAL_OUTN = 14 * UNIT_UA * 1e-6 * LOAD_OHM

# comparator threshold transients, in uA of bus_u - bus_r (one code is 2 * LSB/4 between the buses)
CODE_UA = LSB_UA / 2
TRIM_SPAN_UA = 2.5
TRIM_STEP_UA = 0.25
THRESHOLD_WINDOW_UA = 2.5
THRESHOLD_TRIALS = 8
PREVIOUS_UA = -CODE_UA

# a unit or the reference share further than this from its design value means a wrong operating point
SANE_FRACTION = 0.15

# model runs
SWEEP_CODES = 1024
TONE_SAMPLES = 4096
TONE_CYCLES = 163
CLOCK_NS = 4.0

GATES = ([f"tp{u}" for u in range(UNITS)] + [f"tn{u}" for u in range(UNITS)] + [f"tc{u}" for u in range(UNITS)]
         + [f"lp{j}" for j in range(LEGS)] + [f"ln{j}" for j in range(LEGS)] + ["dp", "dn", "lc"]
         + [f"cp{b}" for b in range(CAL_BITS)] + [f"cn{b}" for b in range(CAL_BITS)] + ["route", "routeb"])


def say(text):
    print(f"model: {text}", flush=True)


# schedule of the DC points

def calibration_point(code):
    """Unit SEARCH_UNIT on bus_u and the reference on bus_r, calibration DAC code on the buses."""
    high = {f"tn{u}" for u in range(UNITS) if u != SEARCH_UNIT} | {f"tc{SEARCH_UNIT}", "lc", "route"}
    high |= {f"cp{b}" if code >> b & 1 else f"cn{b}" for b in range(CAL_BITS)}
    return {"name": f"search {code}", "high": high, "outp": ("drop", 0.0), "outn": ("drop", DROP_CAL_OUTN)}


def normal_gates(units_p=(), legs_p=(), code=0, dump_p=False):
    """Gates of normal operation: the listed units and legs on outp, the rest and the dump leg on outn."""
    high = {f"tp{u}" if u in units_p else f"tn{u}" for u in range(UNITS)}
    high |= {f"lp{j}" if j in legs_p else f"ln{j}" for j in range(LEGS)}
    high |= {"dp" if dump_p else "dn", "routeb"}
    high |= {f"cp{b}" if code >> b & 1 else f"cn{b}" for b in range(CAL_BITS)}
    return high


def cell_points():
    """Single cells on outp, each against a point with nothing on outp at the same levels."""
    points = []
    for level, drop in (("high", DROP_HIGH), ("low", DROP_LOW)):
        held = {"outp": ("drop", drop), "outn": ("drop", DROP_OTHER)}
        points.append({"name": f"base {level}", "high": normal_gates(), **held})
        points += [{"name": f"unit {u} {level}", "high": normal_gates(units_p=[u]), **held} for u in range(UNITS)]
        points += [{"name": f"leg {j} {level}", "high": normal_gates(legs_p=[j]), **held} for j in range(LEGS)]
        points += [{"name": f"cal {b} {level}", "high": normal_gates(code=1 << b), **held} for b in range(CAL_BITS)]
        points.append({"name": f"share {level}", "high": normal_gates(legs_p=range(LEGS), dump_p=True), **held})
    held = {"outp": ("bus_u", 0.0), "outn": ("bus_r", 0.0)}
    points.append({"name": "base bus", "high": normal_gates(), **held})
    points += [{"name": f"unit {u} bus", "high": normal_gates(units_p=[u]), **held} for u in range(UNITS)]
    points += [{"name": f"cal {b} bus", "high": normal_gates(code=1 << b), **held} for b in range(CAL_BITS)]
    held = {"outp": ("bus_r", 0.0), "outn": ("drop", DROP_OTHER)}
    points.append({"name": "base share bus", "high": normal_gates(), **held})
    points.append({"name": "share bus", "high": normal_gates(legs_p=range(LEGS), dump_p=True), **held})
    return points


def schedule():
    """Every DC point in step order: the searches from step 0, the single cells after them."""
    searches = [calibration_point(code) for code in SEARCH_CODES]
    return searches, cell_points()


def pwl(pairs):
    """pwl arguments of step and value, without the inner points of a constant run."""
    kept = [pair for index, pair in enumerate(pairs)
            if index in (0, len(pairs) - 1) or not pairs[index - 1][1] == pair[1] == pairs[index + 1][1]]
    return ", ".join(f"{step}, {value:.6g}" for step, value in kept)


def schedule_lines(points):
    """B-sources of every gate and the output levels, as functions of the sweep step.

    Each point sits at an even step. At the odd step between two points every switch that is on at
    either of them is on, so that no cell is cut off while Newton moves between the points."""
    def steps(values):
        pairs = []
        for index, value in enumerate(values):
            if index:
                pairs.append((2 * index - 1, max(values[index - 1], value)))
            pairs.append((2 * index, value))
        return pairs

    def level(values):
        pairs = []
        for index, value in enumerate(values):
            if index:
                pairs.append((2 * index - 1, (values[index - 1] + value) / 2))
            pairs.append((2 * index, value))
        return pairs

    lines = ["* schedule of the DC points"]
    for gate in GATES:
        lines.append(f"B{gate} {gate} 0 v = {{vdd}} * pwl(v(step), {pwl(steps([int(gate in p['high']) for p in points]))})")
    for name, side, kind in (("on_bus_u", "outp", "bus_u"), ("on_bus_r", "outp", "bus_r"), ("on_bus_r_n", "outn", "bus_r")):
        lines.append(f".func {name}(x) {{pwl(x, {pwl(level([float(p[side][0] == kind) for p in points]))})}}")
    for name, side in (("drop_p", "outp"), ("drop_n", "outn")):
        lines.append(f".func {name}(x) {{pwl(x, {pwl(level([p[side][1] for p in points]))})}}")
    return lines


# DC block simulations

def read_points(path, first_step, count):
    """The six columns of a DC table at its even steps, from first_step on, one row a point."""
    return read_table(path, count, first_step).T


def search_crossing(table, name):
    """Fractional calibration code at which prea - preb changes sign."""
    codes = np.array(list(SEARCH_CODES), dtype=float)
    try:
        return crossing(codes, table[:, 2] - table[:, 3])
    except MeasurementError as error:
        raise MeasurementError(f"{name} search of unit {SEARCH_UNIT}, codes {codes[0]:.0f} to {codes[-1]:.0f}: "
                               f"{error}") from None


def search_polarity(direct, swapped):
    """+1 when a rising code raises prea - preb in the direct search and lowers it in the swapped one, -1 for
    the reverse; any other pair fails."""
    codes = np.array(list(SEARCH_CODES), dtype=float)
    slopes = [np.polyfit(codes, table[:, 2] - table[:, 3], 1)[0] for table in (direct, swapped)]
    if slopes[0] * slopes[1] >= 0:
        raise MeasurementError(f"prea - preb moves by {slopes[0] * 1e3:+.2f} and {slopes[1] * 1e3:+.2f} mV a code "
                               "in the direct and swapped searches, so the swap does not reverse the comparison")
    return 1 if slopes[0] > 0 else -1


def thresholds(text):
    """DC and transient thresholds of the comparator in each orientation from the DC log, in uA.

    The deck bisects the transient decision within THRESHOLD_WINDOW_UA of its own DC crossing, so a
    threshold within one bisection step of the window's edge lies outside it."""
    found = {}
    for orientation in (0, 1):
        static = re.findall(rf"(?m)^threshold_dc {orientation} (\S+) (\S+)\s*$", text)
        dynamic = re.findall(rf"(?m)^threshold_transient {orientation} (\S+)\s*$", text)
        if len(static) != 1 or len(dynamic) != 1:
            raise MeasurementError(f"the DC log holds {len(static)} DC and {len(dynamic)} transient thresholds of "
                                   f"orientation {orientation}, expected one of each")
        try:
            values = [float(static[0][1]), float(dynamic[0])]
        except ValueError:
            raise MeasurementError(f"orientation {orientation}: the thresholds {static[0][1]} and {dynamic[0]} "
                                   "are not numbers") from None
        if not all(np.isfinite(values)):
            raise MeasurementError(f"orientation {orientation}: a threshold is not finite")
        step = 2 * THRESHOLD_WINDOW_UA / 2 ** THRESHOLD_TRIALS
        if abs(values[1] - values[0]) > THRESHOLD_WINDOW_UA - step:
            raise MeasurementError(f"orientation {orientation}: the transient threshold {values[1]:+.3f} uA lies at "
                                   f"the edge of the window around the DC crossing {values[0]:+.3f} uA")
        found[orientation] = values
    return found


def transient_cost(text):
    """Newton iterations, timepoints and seconds of the threshold transients, summed over both orientations.

    Each orientation's figures count from the reset before its search, and only the thresholds run
    transients."""
    figures = {}
    for name, label in (("iterations", "Transient iterations"), ("timepoints", "Transient timepoints"),
                        ("seconds", "Transient analysis time")):
        found = re.findall(rf"(?m)^{label}\s*=\s*(\S+)\s*$", text)
        if len(found) < 2:
            raise MeasurementError(f"the DC log holds {len(found)} lines of {label.lower()}, expected one an orientation")
        try:
            figures[name] = sum(float(value) for value in found)
        except ValueError:
            raise MeasurementError(f"the DC log's {label.lower()} are not numbers: {found}") from None
    return figures


def differential_at(code, cells):
    """P(k) - N(k) of the calibration DAC in uA at a fractional code, interpolated between whole codes."""
    def at(whole):
        return sum(cell if whole >> b & 1 else -cell for b, cell in enumerate(cells))
    low = int(np.floor(code))
    return at(low) + (code - low) * (at(low + 1) - at(low))


def cell_currents(points, table):
    """Named currents in uA from the single-cell points: outp and outn less their base point."""
    by_name = {point["name"]: row for point, row in zip(points, table)}
    outp = {name: row[0] * 1e6 for name, row in by_name.items()}
    outn = {name: row[1] * 1e6 for name, row in by_name.items()}
    figures = {}
    for level in ("high", "low"):
        base = f"base {level}"
        figures[f"unit {level}"] = [outp[f"unit {u} {level}"] - outp[base] for u in range(UNITS)]
        figures[f"leg {level}"] = [outp[f"leg {j} {level}"] - outp[base] for j in range(LEGS)]
        figures[f"cal p {level}"] = [outp[f"cal {b} {level}"] - outp[base] for b in range(CAL_BITS)]
        figures[f"cal n {level}"] = [outn[base] - outn[f"cal {b} {level}"] for b in range(CAL_BITS)]
        figures[f"share {level}"] = outp[f"share {level}"] - outp[base]
    figures["unit bus"] = [outp[f"unit {u} bus"] - outp["base bus"] for u in range(UNITS)]
    figures["cal p bus"] = [outp[f"cal {b} bus"] - outp["base bus"] for b in range(CAL_BITS)]
    figures["cal n bus"] = [outn["base bus"] - outn[f"cal {b} bus"] for b in range(CAL_BITS)]
    figures["share bus"] = outp["share bus"] - outp["base share bus"]
    return figures


def array_source(includes):
    """'extracted' when the netlist among the includes holds the drawn array's extraction, else 'schematic'."""
    for path in includes:
        text = Path(path).read_text(errors="replace")
        body = re.search(r"(?msi)^\.subckt\s+ebecal_array\b.*?^\.ends", text)
        if body:
            # the schematic writes 95 instances, the extraction one device a finger
            return "schematic" if len(re.findall(r"(?mi)^\s*[xm]\S*\s", body[0])) < 150 else "extracted"
    raise MeasurementError(f"none of {', '.join(map(str, includes))} defines ebecal_array")


def check_sane(figures):
    """Fail on currents that no working operating point gives."""
    checks = [(f"unit {u} on bus_u", figures["unit bus"][u], UNIT_UA) for u in range(UNITS)]
    checks += [("reference share on bus_r", figures["share bus"], UNIT_UA)]
    checks += [(f"leg {j}", figures["leg high"][j], 2 ** j * LSB_UA) for j in range(LEGS)]
    checks += [(f"calibration DAC cell {b}", figures["cal p bus"][b], 2 ** b * LSB_UA / 4) for b in range(CAL_BITS)]
    for name, value, design in checks:
        if not abs(value / design - 1) < SANE_FRACTION:
            raise MeasurementError(f"{name} carries {value:.3f} uA against its design value of {design:.3f} uA")


def dc_parameters(folder, includes, init):
    """Run the DC block simulations of one sample in folder and write its parameter file there.

    includes are the header and netlist files of the sample, and init the start-up folder of ngspice,
    the same as the sample's calibration deck uses so that both draw the same mismatch. Returns the
    parameter file's path and the DC run's cost."""
    folder = Path(folder)
    searches, cells = schedule()
    points = searches + cells
    first_cell = 2 * len(searches)
    (folder / "model_schedule.inc").write_text("\n".join(schedule_lines(points)) + "\n")
    params = [f".include {folder / 'model_schedule.inc'}",
              f".csparam direct_last={2 * (len(searches) - 1)}",
              f".csparam mid_step={2 * SEARCH_CODES.index(SEARCH_MID)}",
              f".csparam cells_first={first_cell}",
              f".csparam cells_last={first_cell + 2 * (len(cells) - 1)}",
              f".csparam trim_span_ua={TRIM_SPAN_UA} trim_step_ua={TRIM_STEP_UA}",
              f".csparam window_ua={THRESHOLD_WINDOW_UA} trials={THRESHOLD_TRIALS} previous_ua={PREVIOUS_UA:.4f}"]
    say(f"DC run: {len(searches)} search points in each orientation and {len(cells)} single-cell points, "
        f"and {THRESHOLD_TRIALS} threshold transients in each orientation")
    text, cpu = ngspice(compose(DC_DECK, folder, includes + [kit_cells(folder)], params), init)
    analyses = re.split(r"(?m)^.*ns_start_done.*$", text)
    if len(analyses) != 2:
        raise MeasurementError("the DC log does not mark the end of its start point")
    say(f"start point solved with {fallbacks(analyses[0])} fallbacks to gmin, source or transient stepping")
    # count the threshold transients' start points apart
    # At ss_cold the start point of a swapped transient can need gmin stepping. It holds no current that
    # the model reads, and a wrong start would show as a decision at the window's edge.
    transients = re.findall(r"(?ms)^threshold_dc \d.*?^threshold_transient \d.*?$", analyses[1])
    transient_steppings = sum(fallbacks(block) for block in transients)
    if transient_steppings:
        say(f"threshold transients started with {transient_steppings} fallbacks to gmin stepping")
    steppings = fallbacks(analyses[1]) - transient_steppings
    if steppings:
        raise MeasurementError(f"the DC analyses fell back to gmin, source or transient stepping {steppings} times")
    counts = [int(count) for count in re.findall(r"Total iterations\s*=\s*(\d+)", text)]
    if len(counts) != 4:
        raise MeasurementError(f"the DC log holds {len(counts)} iteration counts, expected 4; did every analysis run?")

    # comparator offset from the two crossings
    direct = read_points(folder / "model_direct.txt", 0, len(searches))
    swapped = read_points(folder / "model_swapped.txt", 0, len(searches))
    figures = cell_currents(cells, read_points(folder / "model_cells.txt", first_cell, len(cells)))
    check_sane(figures)
    crossings = (search_crossing(direct, "direct"), search_crossing(swapped, "swapped"))

    # polarity of the calibration DAC on the buses
    # The cells are measured on the outputs, so the direction in which a rising code moves the compared
    # difference is read from the searches: P(k) must raise bus_u in the direct orientation. A cell that
    # reaches the other bus enters the model as a negative current.
    polarity = search_polarity(direct, swapped)
    caldac_cal = [polarity * (p + n) / 2 for p, n in zip(figures["cal p bus"], figures["cal n bus"])]
    offset = (differential_at(crossings[1], caldac_cal) - differential_at(crossings[0], caldac_cal)) / 2
    balance = -(differential_at(crossings[0], caldac_cal) + differential_at(crossings[1], caldac_cal)) / 2
    predicted = figures["unit bus"][SEARCH_UNIT] - figures["share bus"]
    if polarity < 0:
        say("a rising calibration code lowers bus_u against bus_r, so the cells enter with a negative sign")
    say(f"unit {SEARCH_UNIT} crosses at codes {crossings[0]:.3f} (direct) and {crossings[1]:.3f} (swapped)")
    say(f"unit {SEARCH_UNIT} less the reference share: {balance:+.4f} uA from the crossings, "
        f"{predicted:+.4f} uA from the currents")

    # dynamic part of the comparator threshold
    # The transients decide at the falling edge 25 ns after the bus step, and their threshold differs from
    # the DC crossing of prea - preb by the latch's own offset, kickback and the residue of the step. The
    # part is measured in the sample's own cells, because another draw of the latch pair moves it by
    # about a code.
    found = thresholds(text)
    dynamic = [found[orientation][1] - found[orientation][0] for orientation in (0, 1)]
    for orientation, name in enumerate(("direct", "swapped")):
        say(f"{name}: the decision turns at {found[orientation][1]:+.3f} uA of bus_u - bus_r, the DC crossing "
            f"lies at {found[orientation][0]:+.3f} uA, dynamic part {dynamic[orientation]:+.3f} uA "
            f"({dynamic[orientation] / CODE_UA:+.3f} code)")
    threshold_cost = transient_cost(text)

    source = array_source(includes)
    values = {
        "unit_cal_ua": figures["unit bus"],
        "ref_cal_ua": [figures["share bus"]],
        "caldac_cal_ua": caldac_cal,
        "cmp_offset_ua": [offset],
        "cmp_dynamic_ua": dynamic,
        "unit_conv_ua": figures["unit high"],
        "unit_conv_low_ua": figures["unit low"],
        "leg_conv_ua": figures["leg high"],
        "leg_conv_low_ua": figures["leg low"],
        "ref_conv_ua": [figures["share high"]],
        "caldac_conv_ua": figures["cal p high"],
        "caldac_conv_low_ua": figures["cal p low"],
        "conv_drop_v": [DROP_HIGH, DROP_LOW],
        "array_extracted": [int(source == "extracted")],
    }
    lines = [f"# Ebecal model parameters, corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
             f"seed {os.environ.get('SIGNOFF_SEED', '?')}",
             f"# units and reference from the {source} array, legs, calibration DAC and comparator from schematics",
             f"# crossings of unit {SEARCH_UNIT}: {crossings[0]:.4f} direct, {crossings[1]:.4f} swapped"]
    lines += [f"{key} " + " ".join(f"{value:.6f}" if isinstance(value, float) else str(value) for value in row)
              for key, row in values.items()]
    path = folder / "model_params.txt"
    path.write_text("\n".join(lines) + "\n")
    say(f"wrote {path}")
    return path, {"dc_iterations": sum(counts), "dc_cpu_s": cpu, "threshold_iterations": threshold_cost["iterations"],
                  "threshold_timepoints": threshold_cost["timepoints"], "threshold_cpu_s": threshold_cost["seconds"]}


# step transient

STEP_CODES = (0, 1023, 0, 511, 512, 511)
FIRST_EDGE_NS = 3.0
DATA_LEAD_NS = 1.7
EDGE_NS = 0.1
FINAL_NS = 1.0


def data_sources():
    """PWL sources of the driver inputs, each code set 0.3 ns after the rising edge before its falling edge."""
    lines = ["* driver inputs of the step codes"]
    bits = {f"therm{u}": [int(code >> 6 > SEQ.index(u)) for code in STEP_CODES] for u in range(UNITS)}
    bits |= {f"lsb{j}": [code >> j & 1 for code in STEP_CODES] for j in range(LEGS)}
    for name, levels in bits.items():
        points = [(0.0, levels[0])]
        for index in range(1, len(levels)):
            start = FIRST_EDGE_NS + CLOCK_NS * index - DATA_LEAD_NS
            points += [(start, levels[index - 1]), (start + EDGE_NS, levels[index])]
        pairs = " ".join(f"{time:.2f}n {{{level} * vddd}}" for time, level in points)
        lines.append(f"V{name} {name}_source 0 pwl({pairs})")
        lines.append(f"R{name} {name}_source {name} 50")
    return lines


def step_areas(path):
    """Area between each step's ideal edge and the output over the following period, in uA * ns."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: not readable as a table of numbers ({error})") from None
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 100 or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: shape {table.shape}, expected 3 columns of finite values")
    time, clock, current = table[:, 0] * 1e9, table[:, 1], table[:, 2] * 1e6
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, clock, current = time[keep], clock[keep], current[keep]
    threshold = (clock.min() + clock.max()) / 2
    falling = np.nonzero((clock[:-1] >= threshold) & (clock[1:] < threshold))[0]
    edges = time[falling] + (clock[falling] - threshold) / (clock[falling] - clock[falling + 1]) * (time[falling + 1] - time[falling])
    if edges.size < len(STEP_CODES):
        raise MeasurementError(f"{path}: {edges.size} falling clock edges, expected {len(STEP_CODES)}")
    edges = edges[:len(STEP_CODES)]
    if time[-1] < edges[-1] + CLOCK_NS - 0.05:
        raise MeasurementError(f"{path}: ends at {time[-1]:.2f} ns, before the last step's period is over")

    def mean(start, stop):
        grid = np.linspace(start, stop, 501)
        return float(np.mean(np.interp(grid, time, current)))

    levels, areas, residues = [], [], []
    for edge in edges:
        stop = edge + CLOCK_NS
        final = mean(stop - FINAL_NS, stop)
        grid = np.linspace(edge, stop, 4001)
        areas.append(float(np.trapezoid(final - np.interp(grid, time, current), grid)))
        levels.append(final)
        residues.append(abs(float(np.interp(stop, time, current)) - final))
    return edges, levels, areas, residues


def settling_times(areas):
    """On and off times of the units and of the binary cells from the four steps' areas.

    In LSB of outp - outn a step moves 2 LSB a cell LSB, and the areas are taken in uA * ns."""
    rise, fall, _, mid_up, mid_down = areas[1:]
    lsb = 2 * LSB_UA
    system = np.array([[960, 63, 0, 0], [0, 0, -960, -63], [64, 0, 0, -63], [0, 63, -64, 0]], dtype=float) * lsb
    unit_on, binary_on, unit_off, binary_off = np.linalg.solve(system, [rise, fall, mid_up, mid_down])
    return {"unit_on_ns": unit_on, "unit_off_ns": unit_off, "binary_on_ns": binary_on, "binary_off_ns": binary_off}


def step_parameters(folder, includes, init):
    """Run the step transient of one sample in folder and return the model's settling keys and its cost."""
    folder = Path(folder)
    say(f"step run: codes {', '.join(map(str, STEP_CODES))} at the falling edges from {FIRST_EDGE_NS:g} ns")
    text, cpu = ngspice(compose(STEP_DECK, folder, includes + [kit_cells(folder)], data_sources()), init)
    counts = cost(text, transient=True)
    spent = {"step_iterations": counts["iterations"], "step_timepoints": counts["timepoints"], "step_cpu_s": cpu}
    edges, levels, areas, residues = step_areas(folder / "model_step.txt")
    for edge, code, level, area, residue in zip(edges, STEP_CODES, levels, areas, residues):
        say(f"edge {edge:.3f} ns, code {code}: {level:.2f} uA, area {area:+.3f} uA*ns, "
            f"{residue:.3f} uA from the final level at the period's end")
    full_scale = levels[1] - levels[0]
    if not full_scale > 0.8 * 2 * 1023 * LSB_UA:
        raise MeasurementError(f"the full-scale step moves outp - outn by {full_scale:.1f} uA only")
    times = settling_times(areas)

    # midcode glitch on the 50 ohm load, against a step at its last midpoint crossing
    table = np.loadtxt(folder / "model_step.txt", skiprows=1, ndmin=2)[:, [0, 2]]
    try:
        glitch, _ = glitch_area(table[:, 0], table[:, 1] * LOAD_OHM, edges[4] * 1e-9, (edges[4] + CLOCK_NS) * 1e-9,
                                levels[3] * 1e-6 * LOAD_OHM, levels[4] * 1e-6 * LOAD_OHM)
    except MeasureError as error:
        raise MeasurementError(str(error)) from None
    times["glitch_pvs"] = glitch * 1e12
    return times, spent



# model in Icarus

def compile_model(folder):
    """Compile the model, the logic and the testbench into folder."""
    image = Path(folder) / "ebecal_model_tb.vvp"
    sources = [str(path) for path in RTL + [MODEL, TESTBENCH]]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, capture_output=True, text=True)
    errors = [line for line in done.stderr.splitlines() if "sorry: procedural continuous" not in line
              and "RHS of this assignment" not in line]
    if done.returncode != 0 or not image.is_file():
        raise MeasurementError(f"iverilog failed (exit {done.returncode}): {' '.join(errors)[:500]}")
    return image


def run_model(params, folder, tone=True):
    """Calibrate the model on a parameter file and sweep it; returns the log and the CPU seconds."""
    folder = Path(folder)
    image = compile_model(folder)
    say(f"running the model on {params}")
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    arguments = ["vvp", "-n", str(image), f"+params={params}", f"+out={folder}"]
    if not tone:
        arguments.append("+samples=0")
    done = subprocess.run(arguments, capture_output=True, text=True)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise MeasurementError(f"the model run failed (exit {done.returncode}); see {folder / 'model.log'}")
    return done.stdout, end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime


def model_report(text):
    """Unit errors by slot, the stored table and the specification's table from the model's log."""
    errors = {int(slot): (int(unit), int(error))
              for slot, unit, error in re.findall(r"(?m)^ebecal_unit_error (\d+) (\d+) (-?\d+)\s*$", text)}
    tables = {}
    for name in ("table", "spec_table"):
        tables[name] = {int(m): int(k) for m, k in re.findall(rf"(?m)^ebecal_{name} (\d+) (\d+)\s*$", text)}
    if sorted(errors) != list(range(UNITS)) or any(sorted(table) != list(range(16)) for table in tables.values()):
        raise MeasurementError(f"the model reported {len(errors)} unit errors and tables of "
                               f"{[len(table) for table in tables.values()]} entries, expected {UNITS} and 16")
    if any(errors[slot][0] != SEQ[slot] for slot in range(UNITS)):
        raise MeasurementError("the model's switching order differs from the testbench's")
    return ([errors[slot][1] for slot in range(UNITS)], [tables["table"][m] for m in range(16)],
            [tables["spec_table"][m] for m in range(16)])


def read_sweep(path):
    """outp - outn in uA at codes 0 to 1023 from a sweep file of the model testbench."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: not readable as a table of numbers ({error})") from None
    if table.shape != (SWEEP_CODES, 2) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: shape {table.shape}, expected ({SWEEP_CODES}, 2) finite values")
    if not np.array_equal(table[:, 0], np.arange(SWEEP_CODES)):
        raise MeasurementError(f"{path}: the codes do not run from 0 to {SWEEP_CODES - 1}")
    return table[:, 1]


def static_figures(params, folder):
    """Calibrate the model on a parameter file and sweep it at DC with the stored table and without one.

    Returns inl_after, dnl_after, inl_before (peak endpoint figures in LSB), the unit errors by slot in
    LSB/4 and the stored table."""
    text, _ = run_model(params, folder, tone=False)
    errors, table, _ = model_report(text)
    after = read_sweep(Path(folder) / "after.txt")
    before = read_sweep(Path(folder) / "before.txt")
    return {"inl_after": float(np.max(np.abs(inl(after)))), "dnl_after": float(np.max(np.abs(dnl(after)))),
            "inl_before": float(np.max(np.abs(inl(before)))), "unit_errors": errors, "table": table}


def main():
    folder = environment()
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    init = start_up(folder)

    # simulate the blocks, each deck in its own folder
    for name in ("dc", "step"):
        (folder / name).mkdir(exist_ok=True)
    params, dc_cost = dc_parameters(folder / "dc", includes, init)
    times, step_cost = step_parameters(folder / "step", includes, init)
    lines = [f"{key} {value:.6f}" for key, value in times.items()]
    lines.append(f"step_extracted {int(array_source(includes) == 'extracted')}")
    with open(params, "a") as handle:
        handle.write("# settling from the step transient\n" + "\n".join(lines) + "\n")
    for key, value in times.items():
        print(f"{key} = {value:.4f}")

    # calibrate the model and sweep it
    text, model_cpu = run_model(params, folder)
    for line in text.splitlines():
        if line.startswith("ebecal_model:"):
            print(line)
    errors, table, spec_table = model_report(text)
    flag = re.findall(r"(?m)^cal_error = ([01])\s*$", text)
    if not flag:
        raise MeasurementError("the model's log has no cal_error line; did calibration end?")
    print(f"cal_error = {flag[-1]}")
    print("unit errors by slot (LSB/4): " + " ".join(f"{error:+d}" for error in errors))
    print("table K0 to K15: " + " ".join(map(str, table)))
    print("specification's table K0 to K15: " + " ".join(map(str, spec_table)))
    print(f"mean_unit_error_lsb = {np.mean(errors) / 4:.4f}")
    print(f"table_distance_codes = {max(abs(entry - 63.5) for entry in table):.1f}")
    sweeps = {name: read_sweep(folder / f"{name}.txt") for name in ("before", "after", "spec_table")}
    print(f"fullscale_ma = {(sweeps['after'][-1] - sweeps['after'][0]) / 2e3:.4f}")
    print(f"inl_before_lsb = {np.max(np.abs(inl(sweeps['before']))):.4f}")
    print(f"inl_after_lsb = {np.max(np.abs(inl(sweeps['after']))):.4f}")
    print(f"dnl_after_lsb = {np.max(np.abs(dnl(sweeps['after']))):.4f}")
    print(f"inl_after_spec_table_lsb = {np.max(np.abs(inl(sweeps['spec_table']))):.4f}")
    print(f"dnl_after_spec_table_lsb = {np.max(np.abs(dnl(sweeps['spec_table']))):.4f}")

    # measure the tone
    try:
        samples = np.loadtxt(folder / "tone.txt", ndmin=1)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{folder / 'tone.txt'}: not readable ({error})") from None
    if samples.size != TONE_SAMPLES:
        raise MeasurementError(f"{folder / 'tone.txt'}: {samples.size} samples, expected {TONE_SAMPLES}")
    result = sfdr(samples, TONE_CYCLES)
    rate_mhz = 1e3 / CLOCK_NS
    print(f"sfdr_dbc = {result.sfdr_dbc:.2f}")
    print(f"spur_bin = {result.spur_bin}")
    print(f"spur_mhz = {result.spur_bin * rate_mhz / TONE_SAMPLES:.3f}")
    print(f"tone_mhz = {TONE_CYCLES * rate_mhz / TONE_SAMPLES:.3f}")

    # report the cost
    print(f"dc_iterations = {dc_cost['dc_iterations']}")
    print(f"dc_cpu_s = {dc_cost['dc_cpu_s']:.1f}")
    for key in ("threshold_iterations", "threshold_timepoints"):
        print(f"{key} = {dc_cost[key]:.0f}")
    print(f"threshold_cpu_s = {dc_cost['threshold_cpu_s']:.1f}")
    for key in ("step_iterations", "step_timepoints"):
        print(f"{key} = {step_cost[key]:.0f}")
    print(f"step_cpu_s = {step_cost['step_cpu_s']:.1f}")
    print(f"model_cpu_s = {model_cpu:.1f}")


if __name__ == "__main__":
    run(main)
