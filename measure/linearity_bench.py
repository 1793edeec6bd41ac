"""Linearity testbench of one mismatch sample."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from linearity import (MeasurementError, check_table_shift, crossing, dnl, inl,  # noqa: E402
                       table_shift, table_shift_tolerance, trim_distance)
from waves import check_cosim, log_figures, run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CALIBRATION = ROOT / "benches/calibration.sp"
SWEEPS = ROOT / "benches/sweeps.sp"
UNITS = 15
SEQ = [7, 8, 6, 9, 5, 10, 4, 11, 3, 12, 2, 13, 1, 14, 0]
SAME_DRAW_PPM = 300
WINDOW = 6
# levels in reset that the calibration run reads and the DC sweeps start from (nodeset parameters)
START = ("vgate", "vcas", "vsplit", "sense", "vbn", "out1", "tail", "mir", "pbias", "cas_src", "split_src", "src",
         "nref", "iref", "outn", "bus_u", "bus_r", "prea", "preb")

# DC analyses of the sweep deck: two starts, the code sweeps and two searches
ANALYSES = 5
# The first search point, solved at the end of its start analysis and again from the levels read there,
# must be the same solution: prea - preb within 0.1 mV (0.005 code; CI read under 1.3 uV) and outn
# within 20 ppm (CI read under 1.1 ppm).
START_AGREEMENT_V = 1e-4
START_AGREEMENT_PPM = 20
# INL before calibration is the draw's fingerprint in the model's DC deck: another draw moves it by
# about an LSB, so the model's must lie within 0.05 LSB of the sweep's.
SAME_DRAW_INL_LSB = 0.05

FALLBACKS = r"(?mi)^.*(starting (dynamic |true )?gmin stepping|starting source stepping|transient op started)"


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not set: {', '.join(missing)}; run this under signoff")
    return Path(os.environ["SIGNOFF_DIR"])


def kit_cells(folder):
    """The kit's standard cells that the core uses and the listed cells' netlist does not define."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower()
    wanted = set(re.findall(r"sky130_fd_sc_hd__\w+", (ROOT / "circuits/ebecal_core.spice").read_text().lower()))
    wanted -= set(re.findall(r"(?m)^\.subckt\s+(sky130_fd_sc_hd__\w+)", netlist))
    kit = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    found = {match[1].lower(): match[0] for match in re.finditer(r"(?ms)^\.subckt\s+(\S+).*?^\.ends", kit)}
    if missing := sorted(wanted - found.keys()):
        raise MeasurementError(f"the kit has no {missing}")
    path = folder / "kit_cells.spice"
    path.write_text("* kit cells of the core\n" + "\n".join(found[name] for name in sorted(wanted)) + "\n")
    return path


def start_up(folder):
    """ngspice's start-up file for both runs: signoff's own, less its HSPICE compatibility.

    In HSPICE compatibility ngspice solves every point of a DC sweep from scratch, which falls back to gmin
    stepping at most codes. The compatibility also changes the order in which mismatch is drawn, so both
    runs of a sample use the same file and draw the same mismatch."""
    given = Path(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")
    lines = given.read_text().splitlines() if os.environ.get("SPICE_USERINIT_DIR") and given.is_file() else []
    lines = [line for line in lines if not re.match(r"\s*set\s+ngbehavior\b", line)]
    if not any(re.match(r"\s*set\s+num_threads\b", line) for line in lines):
        lines.insert(0, "set num_threads=1")
    path = folder / "spice"
    path.mkdir(exist_ok=True)
    (path / ".spiceinit").write_text("\n".join(lines) + "\n")
    return path


def compose(deck, folder, includes, params=None):
    """The bench's deck with the sample's includes after its title and its own parameters before .end."""
    lines = deck.read_text().splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not lines or not ends:
        raise MeasurementError(f"{deck}: no title line or no .end")
    body = lines[1:ends[-1]]
    if params:
        (folder / "sample.inc").write_text("* values of this sample\n" + "".join(f"{line}\n" for line in params))
        body.append(f".include {folder / 'sample.inc'}")
    path = folder / deck.name
    path.write_text("\n".join([lines[0]] + [f".include {name}" for name in includes] + body + [".end"]) + "\n")
    return path


def ngspice(deck, init):
    """Run one deck in its folder with the given start-up folder; the log text and the run's CPU seconds."""
    print(f"running ngspice on {deck.name}", flush=True)
    log = deck.with_suffix(".log")
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=output, stderr=subprocess.STDOUT,
                              env=dict(os.environ, ROOT=str(ROOT), SPICE_USERINIT_DIR=str(init), OMP_NUM_THREADS="1"))
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    bad = re.findall(r"(?m)^.*(?:\bError\b|\bERROR\b|Fatal|Timestep too small|aborted|failed!).*$", text)
    if done.returncode != 0 or bad:
        raise MeasurementError(f"ngspice failed on {deck.name} (exit {done.returncode}): {bad[:3]}; see {log}")
    return text, end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime


def value(text, name):
    found = re.findall(rf"(?m)(?:^|\s){name}\s*=\s*(\S+)", text)
    if not found:
        raise MeasurementError(f"the log has no value of {name}")
    return float(found[-1])


def fallbacks(text):
    """Number of gmin, source and transient stepping starts in a log."""
    return len(re.findall(FALLBACKS, text))


def cost(text, transient):
    """Newton iterations, timepoints and analysis seconds from ngspice's rusage report."""
    names = {"iterations": r"Total iterations\s*=\s*(\d+)", "analysis_s": r"Total analysis time \(seconds\)\s*=\s*(\S+)"}
    if transient:
        names["timepoints"] = r"Transient timepoints\s*=\s*(\d+)"
    return log_figures(text, names)


def sweep_iterations(text):
    """Newton iterations of the five DC analyses, each counted from its own start after a reset."""
    counts = [int(count) for count in re.findall(r"Total iterations\s*=\s*(\d+)", text)]
    if len(counts) != ANALYSES:
        raise MeasurementError(f"the sweep log holds {len(counts)} iteration counts, expected one for each of "
                               f"its {ANALYSES} analyses; did all run?")
    return sum(counts)


def calibration_report(text):
    """Unit errors (LSB/4, by slot) and table entries that the co-simulation prints when calibration ends."""
    errors = {int(slot): (int(unit), int(error))
              for slot, unit, error in re.findall(r"(?m)ebecal_unit_error (\d+) (\d+) (-?\d+)\s*$", text)}
    table = {int(m): int(k) for m, k in re.findall(r"(?m)ebecal_table (\d+) (\d+)\s*$", text)}
    if sorted(errors) != list(range(UNITS)) or sorted(table) != list(range(16)):
        raise MeasurementError(f"the co-simulation reported {len(errors)} unit errors and {len(table)} table entries, "
                               f"expected {UNITS} and 16; did calibration finish?")
    if any(errors[slot][0] != SEQ[slot] for slot in range(UNITS)):
        raise MeasurementError("the co-simulation's switching order differs from the testbench's")
    return {slot: errors[slot][1] for slot in range(UNITS)}, [table[m] for m in range(16)]


def windows(errors):
    """First code of each slot's search, 2 * WINDOW + 1 codes around the unit's centred balance."""
    width = 2 * WINDOW + 1
    return width, [min(max(int(round((127 - errors[slot]) / 2)) - WINDOW, 0), 128 - width) for slot in range(UNITS)]


def read_table(path, points, first=0):
    """The six columns at a sweep's points, which are its even steps, the first at step first.

    Each odd step is the make-before-break point between two points, and is dropped."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: not readable as a table of numbers ({error})") from None
    rows = 2 * points - 1
    if table.shape != (rows, 7) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: shape {table.shape}, expected ({rows}, 7) finite values")
    if not np.array_equal(table[:, 0], first + np.arange(rows)):
        raise MeasurementError(f"{path}: the step column does not count from {first} to {first + rows - 1}")
    return table[::2].T[1:]


def searches_of(trim, difference, width, lows):
    """Codes and prea - preb of each slot's search window, in rising code order."""
    searches = []
    for slot in range(UNITS):
        rows = slice(slot * width, (slot + 1) * width)
        codes, first = np.unique(np.round(trim[rows]), return_index=True)
        inside = (codes >= lows[slot]) & (codes < lows[slot] + width)
        if not np.array_equal(codes[inside], np.arange(lows[slot], lows[slot] + width)):
            raise MeasurementError(f"the search of slot {slot} does not hold codes {lows[slot]} to {lows[slot] + width - 1}")
        searches.append((codes[inside], difference[rows][first[inside]]))
    return searches


def read_sweeps(folder, width, lows):
    """outn in reset, trim searches by orientation and code sweeps from the five DC analyses' tables.

    direct_start.txt holds the reset state and the first direct search point, direct.txt the direct
    searches from that point, codes.txt the two code sweeps, and swapped_start.txt and swapped.txt the
    same as the first two with swap set; each point has the make-before-break step after it. The two
    reset points are returned, direct first."""
    searches_end = UNITS * width
    resets, searches = [], []
    for name in ("direct", "swapped"):
        start = read_table(folder / f"{name}_start.txt", 2)
        _, trim, _, outn, prea, preb = read_table(folder / f"{name}.txt", searches_end, 2)
        if round(start[1][1]) != round(trim[0]):
            raise MeasurementError(f"{folder / name}_start.txt ends at trim code {start[1][1]:.0f}, and "
                                   f"{name}.txt starts at {trim[0]:.0f}")
        moved_v = abs((start[4][1] - start[5][1]) - (prea[0] - preb[0]))
        moved_ppm = abs(start[3][1] / outn[0] - 1) * 1e6
        if moved_v > START_AGREEMENT_V or moved_ppm > START_AGREEMENT_PPM:
            raise MeasurementError(f"{name}: the first search point differs between its two solutions by "
                                   f"{moved_v * 1e3:.3f} mV of prea - preb and {moved_ppm:.1f} ppm of outn")
        resets.append(start[3][0])
        searches.append(searches_of(trim, prea - preb, width, lows))
    code, _, outp_codes, outn_codes, _, _ = read_table(folder / "codes.txt", 2048, 2 * (searches_end + 2))
    sweeps = {}
    for name, start in (("before", 0), ("after", 1024)):
        rows = slice(start, start + 1024)
        order = np.argsort(code[rows])
        if not np.array_equal(np.round(code[rows][order]), np.arange(1024)):
            raise MeasurementError(f"{folder / 'codes.txt'}: the {name} sweep does not hold every code once")
        sweeps[name] = (outp_codes - outn_codes)[rows][order]
    return resets, searches, sweeps


def header_at(folder, temperature):
    """The sample's header with another temperature, so that a second sweep keeps the draw."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if len(re.findall(r"(?m)^\.temp\s+\S+\s*$", header)) != 1:
        raise MeasurementError(f"{os.environ['SIGNOFF_HEADER']}: expected exactly one .temp line")
    path = folder / "header.spice"
    path.write_text(re.sub(r"(?m)^\.temp\s+\S+\s*$", f".temp {temperature:g}", header))
    return path


def levels_at(log, temperature):
    """Reset levels of the same draw at the sweep temperature, from another calibration run's log.

    The run's header must hold the same seed as this run's and the sweep temperature, so that the
    levels belong to this sample."""
    log = Path(log)
    other = log.parent / "header.spice"
    if not log.is_file() or not other.is_file():
        raise MeasurementError(f"{log}: no calibration log with its header.spice beside it")
    seed = re.findall(r"(?m)^\.option\s+seed=(\d+)", Path(os.environ["SIGNOFF_HEADER"]).read_text())
    if not seed or re.findall(r"(?m)^\.option\s+seed=(\d+)", other.read_text()) != seed:
        raise MeasurementError(f"{other}: another seed than this run's {seed}, so another draw")
    temperatures = re.findall(r"(?m)^\.temp\s+(\S+)\s*$", other.read_text())
    try:
        same = len(temperatures) == 1 and float(temperatures[0]) == temperature
    except ValueError:
        same = False
    if not same:
        raise MeasurementError(f"{other}: not at {temperature:g} C")
    text = log.read_text(errors="replace")
    return {name: value(text, f"ns_{name}") for name in START}


def drift_sweep(folder, temperature, params, table, width, lows, init):
    """INL and DNL with the table of this calibration, swept at another temperature."""
    drift = folder / "drift"
    drift.mkdir(exist_ok=True)
    print(f"sweeping again at {temperature:g} C with the table calibrated at {os.environ.get('SIGNOFF_TEMP', '?')} C",
          flush=True)
    includes = [header_at(drift, temperature), os.environ["SIGNOFF_NETLIST"]]
    text, cpu = ngspice(compose(SWEEPS, drift, includes, params), init)
    steppings = fallbacks(text)
    print(f"drift_sweep_fallbacks = {steppings}")
    if steppings:
        raise MeasurementError(f"the sweep at {temperature:g} C fell back to gmin, source or transient stepping "
                               f"{steppings} times")
    _, _, sweeps = read_sweeps(drift, width, lows)
    shift, expected = table_shift(sweeps["before"], sweeps["after"], table[0])
    check_table_shift(shift, expected)
    steps_after = dnl(sweeps["after"])
    print(f"drift_sweep_temp = {temperature:g}")
    print(f"inl_before_drift_lsb = {np.max(np.abs(inl(sweeps['before']))):.4f}")
    print(f"inl_after_drift_lsb = {np.max(np.abs(inl(sweeps['after']))):.4f}")
    print(f"dnl_after_drift_lsb = {np.max(np.abs(steps_after)):.4f}")
    print(f"worst_carry_drift_lsb = {max(abs(steps_after[64 * m - 1]) for m in range(1, 16)):.4f}")
    print(f"drift_sweep_iterations = {sweep_iterations(text)}")
    print(f"drift_sweep_cpu_s = {cpu:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep-temp", type=float,
                        help="sweep once more at this temperature, with the table calibrated at the corner's")
    parser.add_argument("--sweep-levels",
                        help="calibration log of the same sample at the sweep temperature, whose reset levels "
                             "start that sweep; {sample} stands for this run's sample number")
    arguments = parser.parse_args()
    folder = environment()
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    init = start_up(folder)

    # calibrate the whole core
    text, calibration_cpu = ngspice(compose(CALIBRATION, folder, includes + [kit_cells(folder)]), init)
    check_cosim(text)
    calibration = cost(text, transient=True)
    errors, table = calibration_report(text)
    reset_calibration = value(text, "reset_outn")
    for name in ("t_rel", "t_done", "cal_cycles", "cal_error"):
        print(f"{name} = {value(text, name):.6g}")

    # sweep the current cells of the same draw at DC
    width, lows = windows(errors)
    start = {name: value(text, f"ns_{name}") for name in START}
    params = [".param " + " ".join(f"k{m}={entry}" for m, entry in enumerate(table)), f".param width={width}",
              ".param " + " ".join(f"low{slot}={low}" for slot, low in enumerate(lows)),
              ".param " + " ".join(f"ns_{name}={level:.6g}" for name, level in start.items())]
    text, sweep_cpu = ngspice(compose(SWEEPS, folder, includes, params), init)
    iterations = sweep_iterations(text)
    steppings = fallbacks(text)
    print(f"sweep_fallbacks = {steppings}")
    if steppings:
        raise MeasurementError(f"the DC sweep fell back to gmin, source or transient stepping {steppings} times")
    resets, searches, sweeps = read_sweeps(folder, width, lows)
    drift_ppm = abs(resets[0] / reset_calibration - 1) * 1e6
    repeat_ppm = max(abs(reset / resets[0] - 1) for reset in resets[1:]) * 1e6
    print(f"same_draw_ppm = {drift_ppm:.1f}")
    print(f"reset_repeat_ppm = {repeat_ppm:.1f}")
    if drift_ppm > SAME_DRAW_PPM:
        raise MeasurementError(f"the sweep deck drew another mismatch: outn in reset differs by {drift_ppm:.0f} ppm")
    if repeat_ppm > SAME_DRAW_PPM:
        raise MeasurementError(f"outn in reset moved by {repeat_ppm:.0f} ppm between the sweeps, so the swapped "
                               "searches did not keep the draw")

    # check that the table reaches the outputs
    shift, expected = table_shift(sweeps["before"], sweeps["after"], table[0])
    print(f"table_shift_steps = {shift:.3f}")
    print(f"table_shift_expected_steps = {expected:.0f}")
    print(f"table_shift_tolerance_steps = {table_shift_tolerance(expected):.2f}")
    check_table_shift(shift, expected)

    # measure static linearity
    inl_before = np.max(np.abs(inl(sweeps["before"])))
    inl_after = np.max(np.abs(inl(sweeps["after"])))
    steps_after = dnl(sweeps["after"])
    carries = [abs(steps_after[64 * m - 1]) for m in range(1, 16)]
    print(f"inl_before_lsb = {inl_before:.4f}")
    print(f"inl_after_lsb = {inl_after:.4f}")
    print(f"dnl_after_lsb = {np.max(np.abs(steps_after)):.4f}")
    print(f"worst_carry_lsb = {max(carries):.4f}")
    print(f"mean_unit_error_lsb = {np.mean(list(errors.values())) / 4:.4f}")
    print(f"table_distance_codes = {max(abs(k - 63.5) for k in table):.1f}")

    # compare the trim codes with the DC crossings
    worst = 0.0
    for slot in range(UNITS):
        pair = []
        for orientation in (0, 1):
            codes, difference = searches[orientation][slot]
            try:
                pair.append(crossing(codes, difference))
            except MeasurementError as error:
                raise MeasurementError(f"unit {SEQ[slot]}, orientation {orientation}, codes {codes[0]:.0f} to "
                                       f"{codes[-1]:.0f}: {error}") from None
        distance = trim_distance(errors[slot], pair)
        worst = max(worst, abs(distance))
        print(f"slot {slot} unit {SEQ[slot]}: balance {(127 - errors[slot]) / 2:.1f}, "
              f"DC crossings {pair[0]:.2f} and {pair[1]:.2f}, distance {distance:+.2f}")
    print(f"trim_error_codes = {worst:.3f}")

    # calibrate the model on this draw's block parameters
    # The model testbench takes its deck helpers from this file, so it is imported only here.
    from model_bench import dc_parameters, static_figures
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    model_params, model_cost = dc_parameters(model_folder, includes, init)
    model = static_figures(model_params, model_folder)
    print(f"model_inl_before_lsb = {model['inl_before']:.4f}")
    print(f"model_inl_after_lsb = {model['inl_after']:.4f}")
    print(f"model_dnl_after_lsb = {model['dnl_after']:.4f}")
    print("model_unit_errors = " + " ".join(f"{error:+d}" for error in model["unit_errors"]))
    print("unit_errors = " + " ".join(f"{errors[slot]:+d}" for slot in range(UNITS)))
    if abs(model["inl_before"] - inl_before) > SAME_DRAW_INL_LSB:
        raise MeasurementError(f"the model's DC deck drew another mismatch: INL before calibration "
                               f"{model['inl_before']:.4f} LSB against the sweep's {inl_before:.4f}")
    print(f"model_trim_differences = {sum(model['unit_errors'][slot] != errors[slot] for slot in range(UNITS))}")
    print(f"inl_model_signed_lsb = {model['inl_after'] - inl_after:+.4f}")
    print(f"inl_model_error_lsb = {abs(model['inl_after'] - inl_after):.4f}")

    # report the simulation cost
    print(f"calibration_timepoints = {calibration['timepoints']:.0f}")
    print(f"calibration_iterations = {calibration['iterations']:.0f}")
    print(f"calibration_cpu_s = {calibration_cpu:.1f}")
    # two starts of 2 points, two searches of 15 * width points from the start's last, 2048 codes
    print(f"sweep_points = {2 * 2 + 2 * UNITS * width + 2048}")
    print(f"sweep_steps = {2 * 3 + 2 * (2 * UNITS * width - 1) + 2 * 2048 - 1}")
    print(f"sweep_iterations = {iterations}")
    print(f"sweep_cpu_s = {sweep_cpu:.1f}")
    print(f"model_dc_iterations = {model_cost['dc_iterations']}")
    print(f"model_dc_cpu_s = {model_cost['dc_cpu_s']:.1f}")
    print(f"model_threshold_timepoints = {model_cost['threshold_timepoints']:.0f}")
    print(f"model_threshold_cpu_s = {model_cost['threshold_cpu_s']:.1f}")

    # sweep at the other temperature end, for the recalibration rule
    if arguments.sweep_temp is not None:
        if arguments.sweep_levels:
            sample = re.search(r"_sample_(\d+)$", folder.name)
            if not sample:
                raise MeasurementError(f"{folder}: no sample number in the run folder's name")
            levels = levels_at(arguments.sweep_levels.format(sample=sample[1]), arguments.sweep_temp)
            params = params[:-1] + [".param " + " ".join(f"ns_{name}={level:.6g}" for name, level in levels.items())]
        drift_sweep(folder, arguments.sweep_temp, params, table, width, lows, init)


if __name__ == "__main__":
    run(main)
