"""Linearity testbench: calibration on transistors, then DC sweeps of the same mismatch sample.

The first ngspice run calibrates with clk_dac stopped and reports the stored table and unit errors.
The second run holds the drivers in their bypass, so every code settles at DC, and sweeps the 1024 codes
before and after the table, and 21 codes around every unit's trim code in both orientations.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from linearity import MeasurementError, crossing, dnl, inl  # noqa: E402
from waves import run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UNITS = 15
SEQ = [7, 8, 6, 9, 5, 10, 4, 11, 3, 12, 2, 13, 1, 14, 0]
CAL_CYCLES_MAX = 240
SAME_DRAW_PPM = 300
WINDOW = 10


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not set: {', '.join(missing)}; run this under signoff")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def ngspice(deck, log):
    print(f"running ngspice on {deck.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in done.stdout.split("\n") if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*aborted", line)]
    if done.returncode != 0 or bad:
        raise MeasurementError(f"ngspice failed on {deck.name} (exit {done.returncode}): {bad[:2]}; see {log}")
    return done.stdout


def value(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        raise MeasurementError(f"the log has no value of {name}")
    return float(found[-1])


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


def includes(folder):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return (f".include {header}\n.include {netlist}\n.include {kit_cells(folder)}\n"
            f".include {ROOT}/circuits/ebecal_core.spice\n.include {ROOT}/benches/rig.inc\n")


def calibration_deck(folder):
    """Transient calibration with clk_dac stopped; reads the outn current in reset as the draw's fingerprint."""
    logic = (ROOT / "benches/logic.inc").read_text().replace("$ROOT", str(ROOT))
    codes = "\n".join(f"Vcode{bit} code{bit} 0 {{vdd*{(512 >> bit) & 1}}}" for bit in range(10))
    stop_us = 6.2 + CAL_CYCLES_MAX * 0.05
    deck = folder / "calibration.sp"
    deck.write_text(f"""* Ebecal calibration with clk_dac stopped
{includes(folder)}.include {ROOT}/benches/powerup.inc
{logic}
* clk_dac stopped, clk_cal running, code at mid scale
Vclk_dac clk_dac 0 0
Vclk_cal clk_cal_src 0 pulse(0 {{vdd}} 1200n 200p 200p 24.8n 50n)
Rclk_cal clk_cal_src clk_cal 50
{codes}

.control
save i(vmn) v(cal_done) v(rst_n) v(cal_error)
tran 20n {stop_us:.2f}u 4u
meas tran reset_outn find i(vmn) at=4.8u
let half = vecmax(v(rst_n)) / 2
meas tran t_rel when v(rst_n)=$&half rise=1
meas tran t_done when v(cal_done)=$&half rise=1
meas tran error_level find v(cal_error) at={stop_us - 0.01:.2f}u
let cal_cycles = (t_done - t_rel) / 50n
print cal_cycles
.endc
.end
""")
    return deck


def sweep_deck(folder, vdd, table, errors):
    """DC sweeps of the same core: bypassed drivers, codes from behavioural bench sources."""
    level = "floor(v(code)/64 + 0.01)"
    therm = "\n".join(f"Btherm{unit} therm{unit} 0 v = {vdd} * ({level} > {SEQ.index(unit) - 0.5} ? 1 : 0)"
                      for unit in range(UNITS))
    lsbs = "\n".join(f"Blsb{bit} lsb{bit} 0 v = {vdd} * (floor(v(code)/{2 ** bit} + 0.01) - 2 * floor(v(code)/{2 ** (bit + 1)} + 0.01))"
                     for bit in range(6))
    entry = " + ".join(f"{table[m]} * ({level} > {m - 0.5} ? 1 : 0) * ({level} < {m + 0.5} ? 1 : 0)" for m in range(16))
    trim = f"(v(apply) > 0.5 ? ({entry}) : floor(v(trim) + 0.01))"
    calc = "\n".join(f"Bcalc{bit} calc{bit} 0 v = {vdd} * (floor({trim}/{2 ** bit} + 0.01) - 2 * floor({trim}/{2 ** (bit + 1)} + 0.01))"
                     for bit in range(7))
    sel = "\n".join(f"Vsel{unit} sel{unit} 0 0" for unit in range(UNITS))
    steps = [f"op\nlet reset_outn = i(vmn)\nprint reset_outn",
             "alter vroute dc = 0", "alter vref_on dc = 0",
             "alter vtrim dc = 64", "dc vcode 0 1023 1", "wrdata before.txt i(vmp) i(vmn)",
             "alter vapply dc = 1", "dc vcode 0 1023 1", "wrdata after.txt i(vmp) i(vmn)",
             "alter vapply dc = 0", "alter vcode dc = 0", f"alter vroute dc = {vdd}", f"alter vref_on dc = {vdd}"]
    for slot, unit in enumerate(SEQ):
        low, high = search_window(errors[slot])
        steps.append(f"alter vsel{unit} dc = {vdd}")
        for orientation in (0, 1):
            steps.append(f"alter vswap dc = {vdd * orientation}")
            steps.append(f"dc vtrim {low} {high} 1")
            steps.append(f"wrdata trim_{slot}_{orientation}.txt v(xcore.xcmp.prea)-v(xcore.xcmp.preb)")
        steps.append(f"alter vsel{unit} dc = 0")
    deck = folder / "sweeps.sp"
    deck.write_text(f"""* Ebecal DC sweeps of the calibrated sample
{includes(folder)}
* Shunt every node with 1 Tohm, so that the latches' dynamic nodes have a DC path, and allow more Newton
* iterations, so that fewer codes that flip many switches fall back to gmin stepping.
.option rshunt=1e12 itl1=500 itl2=500

* supplies and static pins
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vssa vssa 0 0
Vssd vssd 0 0
Vclk_dac clk_dac 0 0
Vclk_cal clk_cal 0 {vdd}
Vrst rst_n 0 0
{"".join(f"Vcode{bit} code{bit} 0 0{chr(10)}" for bit in range(10))}
* drivers held in their bypass; calibration DAC on the buses until the output sweeps
Vcal_mode cal_mode 0 {vdd}
Vroute cal_route 0 {vdd}
Vref_on ref_on 0 0
Vswap swap 0 0
Vdone done_in 0 0
Verror error_in 0 0
{sel}

* codes
Vcode code 0 0
Vtrim trim 0 64
Vapply apply 0 0
{therm}
{lsbs}
{calc}

.control
{chr(10).join(steps)}
.endc
.end
""")
    return deck


def search_window(error):
    """Codes searched at DC around a unit's averaged SAR code, wide enough for the comparator's offset.

    The bus difference is monotonic in the code, so a crossing found in the window is the crossing of a
    search over all 128 codes."""
    centre = (126 - error) / 2
    return max(0, int(centre) - WINDOW), min(127, int(centre) + WINDOW + 1)


def read_columns(path, count):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * count:
        raise MeasurementError(f"{path}: {table.shape[1]} columns, expected {2 * count}")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def main():
    folder, vdd = environment()

    # calibration
    log = ngspice(calibration_deck(folder), folder / "calibration.log")
    cycles = value(log, "cal_cycles")
    print(f"cal_cycles = {cycles:.1f}")
    errors = {int(slot): int(error) for slot, _, error in re.findall(r"(?m)^ebecal_unit_error (\d+) (\d+) (-?\d+)", log)}
    table = {int(m): int(k) for m, k in re.findall(r"(?m)^ebecal_table (\d+) (\d+)", log)}
    if len(errors) != UNITS or len(table) != 16:
        raise MeasurementError(f"calibration reported {len(errors)} unit errors and {len(table)} table entries; did it finish?")
    reset_cal = value(log, "reset_outn")

    # sweeps of the same draw
    log = ngspice(sweep_deck(folder, vdd, table, errors), folder / "sweeps.log")
    drift_ppm = abs(value(log, "reset_outn") / reset_cal - 1) * 1e6
    print(f"same_draw_ppm = {drift_ppm:.1f}")
    if drift_ppm > SAME_DRAW_PPM:
        raise MeasurementError(f"the sweep run drew another mismatch: outn in reset differs by {drift_ppm:.0f} ppm")

    # static linearity
    figures = {}
    for name in ("before", "after"):
        codes, (outp, outn) = read_columns(folder / f"{name}.txt", 2)
        if codes.size != 1024:
            raise MeasurementError(f"{name}.txt: {codes.size} codes, expected 1024")
        figures[name] = outp - outn
    inl_before = np.max(np.abs(inl(figures["before"])))
    inl_after = np.max(np.abs(inl(figures["after"])))
    steps_after = dnl(figures["after"])
    carries = [abs(steps_after[64 * m - 1]) for m in range(1, 16)]
    print(f"inl_before_lsb = {inl_before:.4f}")
    print(f"inl_after_lsb = {inl_after:.4f}")
    print(f"dnl_after_lsb = {np.max(np.abs(steps_after)):.4f}")
    print(f"worst_carry_lsb = {max(carries):.4f}")
    print(f"mean_unit_error_lsb = {np.mean(list(errors.values())) / 4:.4f}")
    print(f"table_distance_codes = {max(abs(k - 63.5) for k in table.values()):.1f}")

    # trim codes against the DC searches
    worst = 0.0
    for slot in range(UNITS):
        centres = []
        for orientation in (0, 1):
            codes, (difference,) = read_columns(folder / f"trim_{slot}_{orientation}.txt", 1)
            try:
                centres.append(crossing(codes, difference))
            except MeasurementError as error:
                raise MeasurementError(f"unit {SEQ[slot]}, orientation {orientation}: {error}") from None
        averaged = (126 - errors[slot]) / 2
        worst = max(worst, abs(averaged - np.mean(centres)))
        print(f"trim slot {slot} unit {SEQ[slot]}: SAR {averaged:.1f}, DC crossings {centres[0]:.2f} and {centres[1]:.2f}")
    print(f"trim_error_codes = {worst:.3f}")


if __name__ == "__main__":
    run(main)
