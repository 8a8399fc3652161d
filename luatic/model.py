# ----------------------------------------------------------------------------
# model.py  block figures for the real-number model, and its agreement
# ----------------------------------------------------------------------------
"""Run the Luatic model on figures from its own block runs.

Runs as a command bench of signoff at one corner.  Every deck includes
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs in $SIGNOFF_DIR:

    vi          ramp copies, R and its res_xhigh_po share (also at -40 C,
                105 C, 1.62 V and 1.98 V for the curves)
    caps        kit capacitance of each capacitor size that the core's
                netlist puts on the ramp, sample and summing nodes, EA gain
    ramp        each ramp node charged by its copy's current: timing
                capacitance, comparator delay and the kick of its edge
    integrator  sample and transfer on bench timing: pedestal, balance
                point and step of the sampled integrator
    latch       delays from a comparator edge to SMP, RST, CLK and XFR
    macro       the whole macro on transistors at the reset code

The model (model/luatic.sv) then runs at the reset code and its frequency
is compared with the transistor run's.  It also runs over every code, over
temperature in 5 C steps and over supply, and writes those curves to
curves_code.csv, curves_temperature.csv and curves_supply.csv.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from luatic import measure
from luatic.measure import MeasureError
from luatic.post import CARD_TC2, CARD_TNOM, SHEET_OHMS, card_tc1
from luatic.trim import MEASURE_FROM, RESET_CODE, environment, deck as macro_deck

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "luatic.sv", ROOT / "rtl" / "luatic_test.sv", ROOT / "bench" / "model_tb.sv"]

VREF = 0.5
RAMP_MIDDLE = 0.25
CURVE_TEMPERATURES = list(range(-40, 106, 5))
CURVE_SUPPLIES = [round(1.62 + 0.02 * step, 2) for step in range(19)]
BLOCK_TEMPERATURES = [-40, 27, 105]
BLOCK_SUPPLIES = [1.62, 1.8, 1.98]

# instants of the bench timing, us
RAMP_A_START = 40.0
RAMP_B_START = 50.0
INTEGRATOR_SIDES = ["a", "a", "b", "b"]
INTEGRATOR_STARTS = [110.0, 130.0, 150.0, 170.0]
INTEGRATOR_CYCLE = 20.0
ARM_RELEASE = 100.0
INTEGRATOR_HELD = [0.53, 0.57, 0.53, 0.57]
LATCH_EDGE_A = 60.0
LATCH_EDGE_B = 70.0
LATCH_EVENTS = ["arm_low", "edge_a", "smp_a", "rst_b", "clk_a", "xfr_a",
                "edge_b", "smp_b", "rst_a", "clk_b", "xfr_b"]


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def run_deck(folder, name, text):
    """Run one deck and return its 'name = value' lines as a dict."""
    path = folder / f"model_{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / f"model_{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on the {name} deck, see model_{name}.log")
    values = {}
    for line in result.stdout.splitlines():
        found = re.match(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", line)
        if found:
            values[found.group(1)] = float(found.group(2))
    return values


def need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"the {deck} deck printed no {', '.join(missing)}, see model_{deck}.log")
    return [values[name] for name in names]


def head(header, netlist, title):
    return "\n".join([
        f"* model bench: {title}",
        f".include {header}",
        f".include {netlist}",
        ".option num_threads=1",
        ""])


# trim bus at code 25 and the reference, both through a real source impedance
SOURCES = """
.param code=25
vrefs   vrefs   0       {ref}
rref    vrefs   vref    10k
et0     t0s     0       vdd 0 {{floor(code/1)-2*floor(code/2)}}
et1     t1s     0       vdd 0 {{floor(code/2)-2*floor(code/4)}}
et2     t2s     0       vdd 0 {{floor(code/4)-2*floor(code/8)}}
et3     t3s     0       vdd 0 {{floor(code/8)-2*floor(code/16)}}
et4     t4s     0       vdd 0 {{floor(code/16)-2*floor(code/32)}}
et5     t5s     0       vdd 0 {{floor(code/32)-2*floor(code/64)}}
rt0     t0s     trim0   1k
rt1     t1s     trim1   1k
rt2     t2s     trim2   1k
rt3     t3s     trim3   1k
rt4     t4s     trim4   1k
rt5     t5s     trim5   1k
"""

# luatic_vi as the bias of a block deck, its copies held at mid-ramp
BIAS = """
xvi     vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 copya copyb ibias init luatic_vi
vcopya  copya   0       0.25
vcopyb  copyb   0       0.25
cbias   ibias   vdd     1.3p
"""

RAMP_SUPPLY = """
vdd     vdd     0       pwl(0 0 10u {vdd})
"""


# ---------------------------------------------------------------------------
# Block decks
# ---------------------------------------------------------------------------

def vi_deck(header, netlist, corner_temp):
    lines = [head(header, netlist, "ramp copies of luatic_vi"),
             "vdd     vdd     0       {vdd}",
             SOURCES.format(ref=VREF),
             "xvi     vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 ia ib ibias init luatic_vi",
             f"via     ia      0       {RAMP_MIDDLE}",
             f"vib     ib      0       {RAMP_MIDDLE}",
             ".control"]

    def case(label):
        return [
            "op",
            f"let ia_{label} = i(via)",
            f"let ib_{label} = i(vib)",
            f"let vr_{label} = v(xvi.top)",
            f"let share_{label} = (v(xvi.top) - v(xvi.xres.fx)) / (v(xvi.top) - v(xvi.xres.t5))",
            f'echo "ia_{label} = $&ia_{label}"',
            f'echo "ib_{label} = $&ib_{label}"',
            f'echo "vr_{label} = $&vr_{label}"',
            f'echo "share_{label} = $&share_{label}"']

    lines += case("corner")
    for temperature in BLOCK_TEMPERATURES:
        lines += [f"option temp={temperature}"] + case(f"t{temperature + 100}")
    lines += [f"option temp={corner_temp:g}"]
    for supply in BLOCK_SUPPLIES:
        lines += [f"alter vdd = {supply}"] + case(f"v{round(supply * 100)}")
    lines += [".endc", ".end", ""]
    text = "\n".join(lines)
    return text


def caps_deck(header, netlist, sizes):
    lines = [head(header, netlist, "capacitor sizes of the core and EA gain"),
             "vdd     vdd     0       {vdd}",
             SOURCES.format(ref=VREF),
             BIAS,
             "* each capacitor size of the core's netlist, driven at 1 MHz"]
    for index, (width, length) in enumerate(sizes):
        lines += [f"vc{index}    c{index}    0       dc 0 ac 1",
                  f"xc{index}    c{index}    0       sky130_fd_pr__cap_mim_m3_1 w={width} l={length}"]
    lines += [
        "",
        "* core with its EA loop open at VTHO/VTH for AC, closed at DC through",
        "* the inductor; switches as in a ramp, ramps held at mid-ramp",
        core_lines("vth"),
        "vinj    vth     vtho    dc 0 ac 1",
        "lfb     vth     xcore.sum       1e15",
        f"via     ia      0       {RAMP_MIDDLE}",
        f"vib     ib      0       {RAMP_MIDDLE}",
        "vrsta   rsta    0       0",
        "vrstb   rstb    0       0",
        "vsmpa   smpa    0       {vdd}",
        "vsmpb   smpb    0       {vdd}",
        "vxfra   xfra    0       0",
        "vxfrb   xfrb    0       0",
        "varm    arm     0       0",
        "",
        "* default gmin would shunt SUM with 1 TOhm and bend the gain below 10 Hz",
        ".option gmin=1e-15",
        ".nodeset v(ibias)={vdd-0.75} v(vth)=0.5 v(vtho)=0.5 v(xcore.sum)=0.5",
        ".control",
        "op",
        "let offset = v(xcore.sum) - v(vref)",
        'echo "ea_offset_dc = $&offset"',
        "ac lin 1 1e6 1e6"]
    for index in range(len(sizes)):
        lines += [f"let c{index}_f = -imag(i(vc{index})) / (2 * pi * 1e6)",
                  f'echo "c{index}_f = $&c{index}_f"']
    lines += [
        "ac lin 1 0.1 0.1",
        "let gain = mag(v(vtho) / v(xcore.sum))",
        'echo "ea_gain = $&gain"',
        ".endc", ".end", ""]
    return "\n".join(lines)


def core_lines(vth_node):
    return f"""
xcore   vdd 0 vref ia ib ibias arm rsta rstb smpa smpb xfra xfrb cmpa cmpb ovr
+       vtho {vth_node} luatic_core
ccmpa   cmpa    0       10f
ccmpb   cmpb    0       10f
covr    ovr     0       5f
"""


def drive(name, points, vdd):
    """PWL switch drive from (time_us, high) pairs: 5 ns edges through 1 kOhm."""
    pwl = ["0 0"]
    state = False
    for time_us, high in points:
        if high == state:
            continue
        pwl.append(f"{time_us:.4f}u {vdd * state:g} {time_us + 0.005:.4f}u {vdd * high:g}")
        state = high
    return (f"v{name}s {name}s 0 pwl({' '.join(pwl)})\n"
            f"r{name} {name}s {name} 1k\n")


def core_bench(header, netlist, title, current_a, current_b):
    """Core on the V-I converter's bias, its ramps fed by bench currents."""
    return (head(header, netlist, title) + RAMP_SUPPLY + SOURCES.format(ref="pwl(0 0 10u 0.5)")
            + BIAS + core_lines("vth") + f"""
* ramp currents of the copies, measured at mid-ramp
iia     0       ia      {current_a:.6g}
iib     0       ib      {current_b:.6g}
""")


def ramp_deck(header, netlist, vdd, current_a, current_b, vth):
    stop = RAMP_B_START + 8.0
    text = core_bench(header, netlist, "ramp nodes charged by their copies' current", current_a, current_b)
    text += f"""
* threshold held at its working level, EA output on its own
vths    vths    0       {vth}
rvth    vths    vth     10k
cvtho   vtho    0       0.1p

"""
    text += drive("arm", [(0, True), (30.0, False)], vdd)
    text += drive("rsta", [(0, True), (RAMP_A_START, False), (RAMP_A_START + 7.0, True)], vdd)
    text += drive("rstb", [(0, True), (RAMP_B_START, False), (RAMP_B_START + 7.0, True)], vdd)
    text += drive("smpa", [(0, True)], vdd)
    text += drive("smpb", [(0, True)], vdd)
    text += drive("xfra", [], vdd)
    text += drive("xfrb", [], vdd)
    lines = [text, ".option method=gear", ".control",
             "save v(ia) v(ib) v(cmpa) v(cmpb)",
             f"tran 5n {stop}u uic",
             "wrdata ramp.txt v(ia) v(ib) v(cmpa) v(cmpb)"]
    for side, start in (("a", RAMP_A_START), ("b", RAMP_B_START)):
        lines += [
            f"meas tran low_{side} when v(i{side})=0.05 rise=1 td={start}u",
            f"meas tran high_{side} when v(i{side})=0.40 rise=1 td={start}u",
            f"meas tran cross_{side} when v(i{side})={vth} rise=1 td={start}u",
            f"meas tran edge_{side} when v(cmp{side})={vdd / 2:g} rise=1 td={start}u"]
        for name in ("low", "high", "cross", "edge"):
            lines.append(f'echo "{name}_{side} = $&{name}_{side}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def integrator_deck(header, netlist, vdd, current_a, current_b, open_times):
    stop = INTEGRATOR_STARTS[-1] + INTEGRATOR_CYCLE
    text = core_bench(header, netlist, "sample and transfer of the sampled integrator", current_a, current_b)
    text += """
* loop closed as in the macro
vjoin   vtho    vth     0

"""
    rst = {"a": [(0, True)], "b": [(0, True)]}
    smp = {"a": [(0, True)], "b": [(0, True)]}
    xfr = {"a": [], "b": []}
    for side, start, opened in zip(INTEGRATOR_SIDES, INTEGRATOR_STARTS, open_times):
        rst[side] += [(start, False), (opened + 0.05, True)]
        smp[side] += [(opened, False), (opened + 1.3, True)]
        xfr[side] += [(opened + 0.1, True), (opened + 1.1, False)]
    text += drive("arm", [(0, True), (ARM_RELEASE, False)], vdd)
    for side in "ab":
        text += drive(f"rst{side}", rst[side], vdd)
        text += drive(f"smp{side}", smp[side], vdd)
        text += drive(f"xfr{side}", xfr[side], vdd)
    lines = [text, ".option method=gear", ".control",
             "save v(ia) v(ib) v(vth) v(xcore.csa) v(xcore.csb)",
             f"tran 5n {stop}u uic",
             "wrdata integrator.txt v(ia) v(ib) v(vth) v(xcore.csa) v(xcore.csb)"]
    for index, (side, start, opened) in enumerate(zip(INTEGRATOR_SIDES, INTEGRATOR_STARTS, open_times)):
        lines += [
            f"meas tran ramp{index} find v(i{side}) at={opened:.4f}u",
            f"meas tran held{index} find v(xcore.cs{side}) at={opened + 0.09:.4f}u",
            f"meas tran base{index} find v(vth) at={start + 0.2:.4f}u",
            f"meas tran after{index} find v(vth) at={start + INTEGRATOR_CYCLE - 0.2:.4f}u"]
        for name in ("ramp", "held", "base", "after"):
            lines.append(f'echo "{name}{index} = $&{name}{index}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def latch_deck(header, netlist, vdd):
    stop = LATCH_EDGE_B + 5.0
    a, b = LATCH_EDGE_A, LATCH_EDGE_B
    text = head(header, netlist, "latch delays from a comparator edge")
    text += RAMP_SUPPLY + SOURCES.format(ref="pwl(0 0 10u 0.5)") + BIAS
    text += f"""
xlatch  vdd 0 cmpa cmpb init ovr rst_n ibias vref vth rsta rstb smpa smpb xfra xfrb arm clk
+       luatic_latch

* reset released, logic high at the supply
ersn    rsts    0       vdd 0 1
rrsn    rsts    rst_n   1k

* threshold inside the ARM window, no overrun
vths    vths    0       pwl(0 0 10u 0.5)
rvth    vths    vth     10k
vovrs   ovrs    0       0
rovr    ovrs    ovr     10k

* comparator outputs: 20 ns edges, high until the ramp is reset
vcmpas  cmpas   0       pwl(0 0 {a}u 0 {a + 0.02}u {vdd} {a + 0.5}u {vdd} {a + 0.52}u 0)
rcmpa   cmpas   cmpa    1k
vcmpbs  cmpbs   0       pwl(0 0 {b}u 0 {b + 0.02}u {vdd} {b + 0.5}u {vdd} {b + 0.52}u 0)
rcmpb   cmpbs   cmpb    1k

* switch gates and wiring of the core, clock load
crsta   rsta    0       12f
crstb   rstb    0       12f
csmpa   smpa    0       12f
csmpb   smpb    0       12f
cxfra   xfra    0       12f
cxfrb   xfrb    0       12f
carm    arm     0       15f
cclk    clk     0       200f
"""
    half = vdd / 2
    lines = [text, ".option method=gear", ".control",
             "save v(cmpa) v(cmpb) v(smpa) v(smpb) v(rsta) v(rstb) v(xfra) v(xfrb) v(clk) v(arm)",
             f"tran 5n {stop}u uic",
             "wrdata latch_delays.txt v(cmpa) v(cmpb) v(smpa) v(smpb) v(rsta) v(rstb) v(xfra) v(xfrb) v(clk) v(arm)",
             f"meas tran arm_low when v(arm)={half:g} fall=1",
             f"meas tran edge_a when v(cmpa)={half:g} rise=1 td={a - 1}u",
             f"meas tran smp_a when v(smpa)={half:g} fall=1 td={a - 1}u",
             f"meas tran rst_b when v(rstb)={half:g} fall=1 td={a - 1}u",
             f"meas tran clk_a when v(clk)={half:g} cross=1 td={a - 1}u",
             f"meas tran xfr_a when v(xfra)={half:g} fall=1 td={a - 1}u",
             f"meas tran edge_b when v(cmpb)={half:g} rise=1 td={b - 1}u",
             f"meas tran smp_b when v(smpb)={half:g} fall=1 td={b - 1}u",
             f"meas tran rst_a when v(rsta)={half:g} fall=1 td={b - 1}u",
             f"meas tran clk_b when v(clk)={half:g} cross=1 td={b - 1}u",
             f"meas tran xfr_b when v(xfrb)={half:g} fall=1 td={b - 1}u"]
    for name in LATCH_EVENTS:
        lines.append(f'echo "{name} = $&{name}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Capacitance read from the core's netlist
# ---------------------------------------------------------------------------

NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def core_capacitors(netlist_text):
    """MIM devices and plain capacitors of subcircuit luatic_core.

    Returns (mims, plain): mims as (node, node, w, l), plain as
    (node, node, farads), with node names in lower case.
    """
    inside = False
    mims, plain = [], []
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == "luatic_core"
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("*"):
            continue
        if "sky130_fd_pr__cap_mim_m3_1" in words:
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "w" not in sizes or "l" not in sizes:
                raise MeasureError(f"a capacitor of the core has no size: {line.strip()}")
            mims.append((words[1].lower(), words[2].lower(), float(sizes["w"]), float(sizes["l"])))
        elif keyword.startswith("c") and len(words) >= 4:
            found = re.fullmatch(f"({NUMBER})([fpnu]?)f?", words[3].lower())
            if not found:
                raise MeasureError(f"unread capacitor value in the core: {line.strip()}")
            plain.append((words[1].lower(), words[2].lower(), float(found.group(1)) * SUFFIX[found.group(2)]))
    if not mims:
        raise MeasureError("no capacitor of subcircuit luatic_core in the netlist")
    return mims, plain


def node_capacitance(node, mims, plain, unit, exclude=()):
    """MIM and wiring capacitance on a node, to every other node but those excluded."""
    total = 0.0
    for first, second, width, length in mims:
        if node in (first, second) and first != second:
            other = second if first == node else first
            if other not in exclude:
                total += unit[(width, length)]
    for first, second, farads in plain:
        if node in (first, second) and first != second:
            other = second if first == node else first
            if other not in exclude:
                total += farads
    return total


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

def compile_model(folder):
    missing = [str(path) for path in MODEL_SOURCES if not path.is_file()]
    if missing:
        raise MeasureError(f"model sources missing: {', '.join(missing)}")
    target = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(path) for path in MODEL_SOURCES],
                            capture_output=True, text=True, cwd=folder)
    (folder / "model_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError("iverilog failed on the model, see model_compile.log")
    return target


def run_model(program, figures, code=RESET_CODE):
    arguments = [f"+{name}={value:.9g}" for name, value in figures.items()] + [f"+code={code}"]
    result = subprocess.run(["vvp", "-n", str(program)] + arguments,
                            capture_output=True, text=True, cwd=program.parent)
    found = re.search(r"^freq_hz = (" + NUMBER + ")", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not found:
        raise MeasureError(f"the model gave no frequency at code {code}: {result.stdout.strip()[-200:]}")
    return float(found.group(1))


def quadratic(points, value):
    """Quadratic through three (x, y) points, read at value."""
    xs, ys = zip(*points)
    return float(np.polyval(np.polyfit(xs, ys, 2), value))


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def show(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def block_figures(folder, header, netlist, vdd, temperature):
    """Figures of the model at the corner, and the block runs behind the curves."""
    figures = {"vref": VREF}

    # ramp copies and R
    vi = run_deck(folder, "vi", vi_deck(header, netlist, temperature))
    labels = ["corner"] + [f"t{t + 100}" for t in BLOCK_TEMPERATURES] + [f"v{round(v * 100)}" for v in BLOCK_SUPPLIES]
    for label in labels:
        (across,) = need(vi, [f"vr_{label}"], "vi")
        if not 0.4 <= across <= 0.6:
            raise MeasureError(f"{across:.4g} V across R in case {label}: a false operating point")
    current_a, current_b, across, share = need(vi, ["ia_corner", "ib_corner", "vr_corner", "share_corner"], "vi")
    figures["current_a"] = current_a
    figures["current_b"] = current_b
    figures["xhigh_share"] = share
    show("vr_v", across)
    show("ramp_current_a_na", current_a * 1e9)
    show("ramp_current_b_na", current_b * 1e9)
    show("share", share, 4)

    # capacitor sizes of the core's netlist, EA gain
    netlist_text = Path(netlist).read_text()
    mims, plain = core_capacitors(netlist_text)
    sizes = sorted({(width, length) for _, _, width, length in mims})
    caps = run_deck(folder, "caps", caps_deck(header, netlist, sizes))
    unit = dict(zip(sizes, need(caps, [f"c{index}_f" for index in range(len(sizes))], "caps")))
    ea_gain, ea_offset_dc = need(caps, ["ea_gain", "ea_offset_dc"], "caps")
    sample_a = node_capacitance("csa", mims, plain, unit)
    sample_b = node_capacitance("csb", mims, plain, unit)
    integrator = sum(unit[(width, length)] for first, second, width, length in mims
                     if {first, second} == {"sum", "vth"})
    if integrator == 0:
        raise MeasureError("no integrating capacitor between sum and vth in the core's netlist")
    figures["cap_sample"] = (sample_a + sample_b) / 2
    figures["cap_integrator"] = integrator
    figures["ea_gain"] = ea_gain
    netlist_a = node_capacitance("ia", mims, plain, unit, exclude=("csa",)) + sample_a
    netlist_b = node_capacitance("ib", mims, plain, unit, exclude=("csb",)) + sample_b
    show("netlist_cap_a_pf", netlist_a * 1e12)
    show("netlist_cap_b_pf", netlist_b * 1e12)
    show("cap_sample_ff", figures["cap_sample"] * 1e15)
    show("cap_integrator_ff", integrator * 1e15)
    show("ea_gain_db", 20 * np.log10(ea_gain), 4)
    show("ea_offset_dc_mv", ea_offset_dc * 1e3, 3)

    # latch delays
    latch = run_deck(folder, "latch", latch_deck(header, netlist, vdd))
    times = dict(zip(LATCH_EVENTS, need(latch, LATCH_EVENTS, "latch")))
    figures["start_time"] = times["arm_low"]
    figures["sample_delay"] = ((times["smp_a"] - times["edge_a"]) + (times["smp_b"] - times["edge_b"])) / 2
    figures["reset_delay"] = ((times["rst_b"] - times["edge_a"]) + (times["rst_a"] - times["edge_b"])) / 2
    figures["clock_delay"] = ((times["clk_a"] - times["edge_a"]) + (times["clk_b"] - times["edge_b"])) / 2
    figures["transfer_end"] = ((times["xfr_a"] - times["edge_a"]) + (times["xfr_b"] - times["edge_b"])) / 2
    show("sample_delay_ns", figures["sample_delay"] * 1e9)
    show("reset_delay_ns", figures["reset_delay"] * 1e9)
    show("transfer_end_us", figures["transfer_end"] * 1e6)

    # ramp nodes: timing capacitance, comparator delay, kick
    threshold = 0.44
    ramp = run_deck(folder, "ramp", ramp_deck(header, netlist, vdd, current_a, current_b, threshold))
    kicks, delays = [], []
    time, (node_a, node_b, _, _) = measure.load_record(folder / "ramp.txt", 4)
    for side, current, node in (("a", current_a, node_a), ("b", current_b, node_b)):
        low, high, cross, edge = need(ramp, [f"{name}_{side}" for name in ("low", "high", "cross", "edge")], "ramp")
        capacitance = current * (high - low) / (0.40 - 0.05)
        figures[f"cap_{side}"] = capacitance
        delays.append(edge - cross)
        sampled = edge + figures["sample_delay"]
        kicks.append(float(np.interp(sampled, time, node)) - (threshold + current / capacitance * (sampled - cross)))
        show(f"cap_{side}_pf", capacitance * 1e12)
    figures["cmp_delay"] = sum(delays) / 2
    show("cmp_delay_ns", figures["cmp_delay"] * 1e9)
    show("kick_mv", 1e3 * sum(kicks) / 2, 3)

    # sampled integrator on bench timing
    open_times = [start + held * figures[f"cap_{side}"] / figures[f"current_{side}"] * 1e6
                  for side, start, held in zip(INTEGRATOR_SIDES, INTEGRATOR_STARTS, INTEGRATOR_HELD)]
    integ = run_deck(folder, "integrator", integrator_deck(header, netlist, vdd, current_a, current_b, open_times))
    balances, steps, pedestals = [], [], []
    for first in (0, 2):
        changes, helds = [], []
        for index in (first, first + 1):
            ramp_value, held, base, after = need(
                integ, [f"{name}{index}" for name in ("ramp", "held", "base", "after")], "integrator")
            # Over one whole cycle, from the start of the ramp to the start
            # of the next, so that the ramp's coupling into SUM through the
            # sample capacitor's wiring, which the reset undoes, drops out.
            changes.append(after - base)
            helds.append(held)
            pedestals.append(held - ramp_value)
        change0, change1 = changes
        held0, held1 = helds
        if held1 == held0:
            raise MeasureError("both integrator samples held the same voltage")
        step = -(change1 - change0) / (held1 - held0)
        if step <= 0:
            raise MeasureError(f"the integrator moves the threshold the wrong way (step {step:.3g})")
        steps.append(step)
        balances.append(held0 + change0 / step)
    figures["ea_offset"] = sum(balances) / 2 - VREF
    figures["pedestal"] = sum(pedestals) / len(pedestals) + sum(kicks) / 2
    ideal_step = figures["cap_sample"] / (integrator + (figures["cap_sample"] + integrator) / ea_gain)
    show("balance_offset_mv", figures["ea_offset"] * 1e3, 3)
    show("pedestal_mv", figures["pedestal"] * 1e3, 3)
    show("integrator_step", sum(steps) / 2, 4)
    show("integrator_step_netlist", ideal_step, 4)

    curves = {"temperature": {t: (vi[f"ia_t{t + 100}"], vi[f"ib_t{t + 100}"], vi[f"share_t{t + 100}"])
                              for t in BLOCK_TEMPERATURES},
              "supply": {v: (vi[f"ia_v{round(v * 100)}"], vi[f"ib_v{round(v * 100)}"])
                         for v in BLOCK_SUPPLIES}}
    return figures, curves


def transistor_frequency(folder, header, netlist):
    record = folder / "macro.txt"
    path = folder / "model_macro.sp"
    path.write_text(macro_deck(RESET_CODE, header, netlist, record))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    (folder / "model_macro.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError("ngspice failed on the macro, see model_macro.log")
    time, (clock, supply) = measure.load_record(record, 2)
    return measure.frequency(time, clock, float(supply[-1]) / 2, MEASURE_FROM)


def write_curve(path, heading, rows):
    path.write_text(heading + "\n" + "".join(",".join(f"{value:.6g}" for value in row) + "\n" for row in rows))


def curves(folder, program, figures, blocks, temperature, sheet_ohms):
    """Frequency over code (at 27 C), temperature and supply, card coefficients applied."""
    card = dict(figures, card_tc=1.0, temperature=temperature,
                tc1=card_tc1(sheet_ohms), tc2=CARD_TC2)

    # codes at 27 C, where a part is trimmed
    points = blocks["temperature"]
    room = dict(card, temperature=27.0,
                current_a=points[27][0], current_b=points[27][1], xhigh_share=points[27][2])
    by_code = [(code, run_model(program, room, code) / 1e3) for code in range(64)]
    write_curve(folder / "curves_code.csv", "code,freq_khz", by_code)

    by_temperature = []
    for degrees in CURVE_TEMPERATURES:
        at = dict(card, temperature=degrees,
                  current_a=quadratic([(t, p[0]) for t, p in points.items()], degrees),
                  current_b=quadratic([(t, p[1]) for t, p in points.items()], degrees),
                  xhigh_share=quadratic([(t, p[2]) for t, p in points.items()], degrees))
        simulated = dict(at, card_tc=0.0)
        by_temperature.append((degrees, run_model(program, at) / 1e3, run_model(program, simulated) / 1e3))
    write_curve(folder / "curves_temperature.csv", "temp_c,freq_khz,freq_sim_khz", by_temperature)

    by_supply = []
    points = blocks["supply"]
    for volts in CURVE_SUPPLIES:
        at = dict(card,
                  current_a=quadratic([(v, p[0]) for v, p in points.items()], volts),
                  current_b=quadratic([(v, p[1]) for v, p in points.items()], volts))
        by_supply.append((volts, run_model(program, at) / 1e3))
    write_curve(folder / "curves_supply.csv", "vdd_v,freq_khz", by_supply)

    estimated = {degrees: frequency for degrees, frequency, _ in by_temperature}
    reference = np.interp(27, CURVE_TEMPERATURES, [estimated[t] for t in CURVE_TEMPERATURES])
    show("drift_pct", 100 * max(abs(f / reference - 1) for f in estimated.values()), 4)
    nominal = np.interp(1.8, CURVE_SUPPLIES, [f for _, f in by_supply])
    show("supply_pct", 100 * max(abs(f / nominal - 1) for _, f in by_supply), 4)
    steps = [100 * (by_code[code][1] / by_code[code + 1][1] - 1) for code in range(63)]
    show("trim_step_max_pct", max(steps), 4)
    show("freq_code0_khz", by_code[0][1])
    show("freq_code63_khz", by_code[63][1])


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        temperature = float(environment("SIGNOFF_TEMP"))
        res = os.environ.get("SIGNOFF_RES", "typ")
        if res not in SHEET_OHMS:
            raise MeasureError(f"unknown resistor corner {res!r}")

        figures, blocks = block_figures(folder, header, netlist, vdd, temperature)
        (folder / "model_figures.txt").write_text(
            "".join(f"+{name}={value:.9g}\n" for name, value in figures.items()))
        program = compile_model(folder)
        modelled = run_model(program, figures)
        simulated = transistor_frequency(folder, header, netlist)
        curves(folder, program, figures, blocks, temperature, SHEET_OHMS[res])
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    show("freq_khz", modelled / 1e3)
    show("freq_transistor_khz", simulated / 1e3)
    show("freq_error_pct", 100 * (modelled / simulated - 1), 4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
