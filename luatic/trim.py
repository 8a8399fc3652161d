# ----------------------------------------------------------------------------
# trim.py  trim-code search on the transistor netlist
# ----------------------------------------------------------------------------
"""Find the trim code that brings the oscillator nearest 100 kHz.

Runs as a command bench of signoff: every deck it writes includes
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs in $SIGNOFF_DIR.  The first
run at the reset code and the trim law R(code) = R0 * (0.75 + code/100)
give a first code; a second run at that code fits the law's offset and
gives the final code; a third run confirms it unless the second already
ran at it.
"""

import os
import subprocess
import sys
from pathlib import Path

from luatic import measure
from luatic.measure import MeasureError
from luatic.post import latch_changes

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 100e3
RESET_CODE = 25
MEASURE_FROM = 200e-6
STOP = 300e-6


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this as a signoff command bench")
    return value


def deck(code, header, netlist, record):
    macro = (ROOT / "bench" / "macro.spice").read_text()
    macro = macro.replace(".include ip/luatic.spice", f".include {ROOT / 'ip' / 'luatic.spice'}")
    return "\n".join([
        f"* trim search at code {code}",
        f".include {header}",
        f".include {netlist}",
        f".param code={code}",
        macro,
        "vsup vsrc 0 pwl(0 0 10u {vdd})",
        ".control",
        "set num_threads=1",
        "save v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm) v(xdut.xvi.top)",
        f"tran 20n {STOP} uic",
        f"wrdata {record} v(clk) v(vdd)",
        f"wrdata latch_{code}.txt v(clk) v(vdd) v(xdut.cmpa) v(xdut.cmpb) v(xdut.arm)",
        f"meas tran vr_v find v(xdut.xvi.top) at={STOP * 0.99:g}",
        ".endc",
        ".end",
        ""])


def simulate(code, folder, header, netlist):
    record = folder / f"trim_{code}.txt"
    path = folder / f"trim_{code}.sp"
    path.write_text(deck(code, header, netlist, record))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    (folder / f"trim_{code}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed at code {code}, see trim_{code}.log")
    voltages = [line.split("=")[1].split()[0] for line in result.stdout.splitlines()
                if line.startswith("vr_v ")]
    if len(voltages) != 1:
        raise MeasureError(f"no voltage across R at code {code}, see trim_{code}.log")
    print(f"vr_code{code}_v = {float(voltages[0]):.5g}")
    time, (clock, supply) = measure.load_record(record, 2)
    threshold = float(supply[-1]) / 2
    frequency_hz = measure.frequency(time, clock, threshold, MEASURE_FROM)
    print(f"freq_code{code}_khz = {frequency_hz / 1e3:.5g}")
    return frequency_hz


def next_code(code_a, frequency_a, code_b=None, frequency_b=None):
    """Code whose frequency is nearest the target under f = k / (offset + code)."""
    if code_b is None:
        # trim law alone: offset 75 codes
        offset = 75.0
    else:
        if frequency_a == frequency_b:
            raise MeasureError("the trim code does not move the frequency")
        # f_a (offset + a) = f_b (offset + b)
        offset = (frequency_b * code_b - frequency_a * code_a) / (frequency_a - frequency_b)
    ideal = frequency_a * (offset + code_a) / TARGET_HZ - offset
    return min(63, max(0, round(ideal)))


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        found = {RESET_CODE: simulate(RESET_CODE, folder, header, netlist)}
        first = next_code(RESET_CODE, found[RESET_CODE])
        if first not in found:
            found[first] = simulate(first, folder, header, netlist)
        final = first
        if first != RESET_CODE:
            final = next_code(RESET_CODE, found[RESET_CODE], first, found[first])
            if final not in found:
                found[final] = simulate(final, folder, header, netlist)
        latch_changes(folder)
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {final}")
    print(f"freq_error_pct = {100 * (found[final] / TARGET_HZ - 1):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
