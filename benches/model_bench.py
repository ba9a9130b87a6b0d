# Model against the transistors

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import trimmed  # noqa: E402
from model import ldo  # noqa: E402
from model.tables import TableError, read_columns  # noqa: E402
from model.trim import MEASURED_CODE, pick_code  # noqa: E402
from trimmed import BenchError, check_settled, parse_values, run_ngspice, trim_levels  # noqa: E402

TRIM_TEMP = trimmed.TRIM_TEMP
TRIM_VIN = trimmed.TRIM_VIN
TRIM_LOAD = trimmed.TRIM_LOAD
NOISE_LOAD = 10e-3
NOISE_CODE = 16
CODES = range(32)

AMP_VIN = (1.6, 2.5, 3.6)
AMP_VSG = (0.3, 1.3, 0.01)
PASS_VSD = [round(0.2 + 0.1 * step, 1) for step in range(25)]
PASS_VSG = (0.2, 1.4, 0.01)
NOISE_BAND = "dec 20 10 100k 1"

# a gate level counts only where the servo held it within this of its set point
SERVO_TOLERANCE = 1e-3


# blocks in the order of cells/sieldo.spice, with their pin counts
BLOCKS = (("xamp", "error_amp", 8), ("xcc", "comp_cap", 2), ("xpass", "pass_device", 3),
          ("xdiv", "trim_divider", 8), ("xco", "output_cap", 2))


# block decks

def instances(**wired):
    """Blocks up to the last wired one, in the order of sieldo, the others idle with every pin on ground.

    ngspice draws the mismatch of each device in the order the devices are expanded, so the idle
    copies ahead of a block give its devices the same draw as in the whole circuit.
    """
    last = max(index for index, (name, _, _) in enumerate(BLOCKS) if name in wired)
    lines = ["* blocks in the order of sieldo, unused ones idle"]
    for name, cell, pins in BLOCKS[:last + 1]:
        nodes = wired.get(name, " ".join(["0"] * pins))
        lines.append(f"{name} {nodes} {cell}")
    return lines + [""]


AMP_AND_CC = instances(xamp="vin 0 ibias ref fb gate comp vout", xcc="comp vout")


def title_and_includes(title, header, cells):
    return [f"* {title}", f".include {header}", f".include {cells}", ""]


def bias_and_reference(vin, ac_on_ref=False):
    return [
        "* supply, bias and reference through their source impedances",
        f"vin vin_src 0 {vin:g}",
        "rin vin_src vin 0.5",
        "iib vin ibias 2u",
        "rib vin ibias 100meg",
        "vref ref_src 0 0.8" + (" ac 1" if ac_on_ref else ""),
        "rref ref_src ref 1k" + (" noisy=0" if ac_on_ref else ""),
        "",
        "* VOUT held at 1.2 V, with Cc and the routes as in sieldo",
        "vout vout 0 1.2",
        "cw_comp comp 0 30f",
        "cw_fb fb 0 20f",
        "",
    ]


def amplifier_dc_deck(header, cells):
    # The servo moves fb until the gate sits vsg under VIN; tanh bounds fb where the gate is out of reach.
    lines = title_and_includes("sieldo model: amplifier offset against the gate level", header, cells)
    lines += bias_and_reference(AMP_VIN[0])
    lines += [
        "* fb servo",
        "vsg vin gate_set 0.8",
        "bservo fb 0 v = 0.8 + 0.2 * tanh(50 * (v(gate_set) - v(gate)))",
        "",
        *AMP_AND_CC,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save gate gate_set fb ref vout#branch",
    ]
    first, last, step = AMP_VSG
    for vin in AMP_VIN:
        lines += [
            f"alter vin dc = {vin:g}",
            f"dc vsg {first:g} {last:g} {step:g}",
            f"wrdata amp_vin_{vin:g}.txt v(gate) v(gate_set) v(fb) v(ref) vout#branch",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def amplifier_ac_deck(header, cells, vin, vsg):
    # The inductor opens the servo above a few uHz and the capacitor grounds fb, so the AC runs
    # see the amplifier open loop at the operating point that the servo set.
    lines = title_and_includes("sieldo model: amplifier gain and noise", header, cells)
    lines += bias_and_reference(vin, ac_on_ref=True)
    lines += [
        "* fb servo, DC only",
        f"vsg vin gate_set {vsg:.9g}",
        "bservo fb_drive 0 v = 0.8 + 0.2 * tanh(50 * (v(gate_set) - v(gate)))",
        "lservo fb_drive fb 1e6",
        "cservo fb 0 1",
        "",
        *AMP_AND_CC,
        "* current probe for the output resistance",
        "igate 0 gate dc 0 ac 0",
        "",
        ".control",
        "set numdgt=12",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let gate_shift = v(gate) - v(gate_set)",
        "print gate_shift",
        "",
        "* gain and output resistance at 10 Hz",
        "ac lin 1 10 10",
        "let amp_a0 = abs(v(gate)) / abs(v(ref))",
        "print amp_a0",
        "alter @vref[acmag] = 0",
        "alter @igate[acmag] = 1",
        "ac lin 1 10 10",
        "let amp_rout = abs(v(gate))",
        "print amp_rout",
        "alter @vref[acmag] = 1",
        "alter @igate[acmag] = 0",
        "",
        "* noise referred to the REF input",
        f"noise v(gate) vref {NOISE_BAND}",
        "setplot previous",
        "wrdata amp_noise.txt inoise_spectrum",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def divider_deck(header, cells, vcore):
    lines = title_and_includes("sieldo model: divider ratio of every code", header, cells)
    lines += [
        "* VOUT forced, the trim pins from the core supply through 1 kohm",
        "vout vout 0 1.2 ac 1",
    ]
    for bit in range(5):
        lines += [f"vt{bit} trim{bit}_src 0 0", f"rt{bit} trim{bit}_src trim{bit} 1k"]
    lines += [
        "cw_fb fb 0 20f",
        "",
        *instances(xdiv="vout 0 fb trim0 trim1 trim2 trim3 trim4"),
        ".control",
        "set numdgt=12",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code in CODES:
        for bit, level in enumerate(trim_levels(code, vcore)):
            lines.append(f"alter vt{bit} dc = {level:.9g}")
        lines += [
            "op",
            f"let beta_{code:02d} = v(fb) / v(vout)",
            f"let draw_{code:02d} = -i(vout)",
            f"print beta_{code:02d} draw_{code:02d}",
        ]
    for bit, level in enumerate(trim_levels(NOISE_CODE, vcore)):
        lines.append(f"alter vt{bit} dc = {level:.9g}")
    lines += [
        "",
        "* noise at fb at the noise code",
        f"noise v(fb) vout {NOISE_BAND}",
        "setplot previous",
        "wrdata divider_noise.txt onoise_spectrum",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def pass_circuit(vin, vsg, vsd, ac_on_gate=False):
    return [
        f"vin vin 0 {vin:.9g}",
        f"vsg vin gate {vsg:.9g}" + (" ac 1" if ac_on_gate else ""),
        "vmeter out sink 0",
        f"vsd vin sink {vsd:.9g}",
        "",
        *instances(xpass="vin gate out"),
    ]


def pass_deck(header, cells):
    lines = title_and_includes("sieldo model: pass device current over Vsg and Vsd", header, cells)
    lines += pass_circuit(2.5, 0.8, 1.3)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save vmeter#branch",
    ]
    first, last, step = PASS_VSG
    for vsd in PASS_VSD:
        lines += [
            f"alter vsd dc = {vsd:g}",
            f"dc vsg {first:g} {last:g} {step:g}",
            f"wrdata pass_vsd_{vsd:g}.txt vmeter#branch",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pass_noise_deck(header, cells, vin, vsg, vsd):
    lines = title_and_includes("sieldo model: pass device drain noise", header, cells)
    lines += pass_circuit(vin, vsg, vsd, ac_on_gate=True)
    lines += [
        "* drain current as a voltage, 1 V per A",
        "hsense sense 0 vmeter 1",
        "",
        ".control",
        "set numdgt=12",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let pass_current = i(vmeter)",
        "print pass_current",
        f"noise v(sense) vsg {NOISE_BAND}",
        "setplot previous",
        "wrdata pass_noise.txt onoise_spectrum",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def cc_deck(header, cells):
    lines = title_and_includes("sieldo model: compensation capacitor", header, cells)
    lines += [
        "vout vout 0 dc 1.2 ac 1",
        "vsense comp 0 dc 0.6",
        "",
        *instances(xcc="comp vout"),
        ".control",
        "set numdgt=12",
        "ac lin 1 100k 100k",
        "let cc_farad = real(abs(i(vsense)) / (2 * pi * 100e3))",
        "print cc_farad",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# whole circuit

def whole_deck(header, cells, top, include_top, vcore, code):
    circuit = trimmed.netlist(header, cells, top, [], include_top, vcore)
    lines = [".control", "set numdgt=12", "save v(vout)"]
    for bit, level in enumerate(trim_levels(code, vcore)):
        lines.append(f"alter vtrim{bit} dc = {level:.9g}")
    lines += [*trimmed.trim_settle_lines(), ".endc", ".end", ""]
    return circuit + "\n".join(lines)


def whole_noise_deck(header, cells, top, include_top):
    # the noise bench's own deck, with the includes that signoff would add
    body = (ROOT / "benches" / "noise.sp").read_text().splitlines()
    body = [line for line in body[1:] if not re.match(r"^\s*\.include\s+cells/sieldo\.spice", line, re.IGNORECASE)]
    lines = title_and_includes("sieldo model: whole circuit noise", header, cells)
    if include_top:
        lines.append(f".include {top}")
    return "\n".join(lines + body) + "\n"


# reading

def check_temperature(text, name):
    for line in text.splitlines():
        if trimmed.LOG_FAULTS.search(line):
            raise BenchError(f"{name}: ngspice reported: {line.strip()}")
    temps = [float(value) for value in trimmed.TEMP_LINE.findall(text)]
    if not temps:
        raise BenchError(f"{name}: ngspice ran no analysis")
    if any(abs(temp - TRIM_TEMP) > 1e-6 for temp in temps):
        raise BenchError(f"{name}: analyses ran at {sorted(set(temps))} C, expected {TRIM_TEMP:g} C")


def settled_vout(deck, folder, name):
    """VOUT at the end of a whole-circuit run, checked for settling."""
    values = simulate(deck, folder, name, ["v16_final", "v16_before"])
    check_settled([(values["v16_final"], values["v16_before"])])
    return values["v16_final"]


def simulate(deck, folder, name, values=()):
    text = run_ngspice(deck, folder, name)
    check_temperature(text, name)
    return parse_values(text, list(values)) if values else {}


def amplifier_table(folder):
    vin_list, vsg_list, vos_list, draw_list, refs = [], [], [], [], []
    for vin in AMP_VIN:
        path = folder / f"amp_vin_{vin:g}.txt"
        columns = read_columns(path, ["v(gate)", "v(gate_set)", "v(fb)", "v(ref)", "vout#branch"])

        # keep the levels the servo held, in rising order of VIN - Vg
        rows = [(vin - gate, fb - ref, -current, ref)
                for gate, target, fb, ref, current in zip(columns["v(gate)"], columns["v(gate_set)"], columns["v(fb)"],
                                                           columns["v(ref)"], columns["vout#branch"])
                if abs(gate - target) < SERVO_TOLERANCE]
        if len(rows) < 3:
            raise TableError(f"{path}: the servo held the gate at only {len(rows)} levels")
        rows.sort()
        vin_list.append(vin)
        vsg_list.append([row[0] for row in rows])
        vos_list.append([row[1] for row in rows])
        draw_list.append([row[2] for row in rows])
        refs += [row[3] for row in rows]
        print(f"amplifier at VIN {vin:g} V: gate held from {rows[0][0]:.3f} to {rows[-1][0]:.3f} V under VIN, "
              f"{len(rows)} levels", flush=True)
    return ldo.check_amplifier(ldo.Amplifier(vin_list, vsg_list, vos_list, draw_list, sum(refs) / len(refs)))


def pass_table(folder):
    vsd_list, vsg_list, current_list = [], [], []
    first, last, step = PASS_VSG
    count = int(round((last - first) / step)) + 1
    for vsd in PASS_VSD:
        path = folder / f"pass_vsd_{vsd:g}.txt"
        columns = read_columns(path, ["v-sweep", "vmeter#branch"])
        if len(columns["v-sweep"]) != count:
            raise TableError(f"{path}: {len(columns['v-sweep'])} rows, expected {count}")
        vsd_list.append(vsd)
        vsg_list.append(columns["v-sweep"])
        current_list.append(columns["vmeter#branch"])
    return ldo.check_pass(ldo.PassDevice(vsd_list, vsg_list, current_list))


def spectrum(path, column):
    columns = read_columns(path, ["frequency", column])
    return columns["frequency"], columns[column]


def same_frequencies(first, second, what):
    if len(first) != len(second) or any(abs(a / b - 1) > 1e-9 for a, b in zip(first, second)):
        raise TableError(f"{what}: the noise runs used different frequencies")


# main

def environment():
    env = trimmed.environment()
    if abs(float(env["SIGNOFF_TEMP"]) - TRIM_TEMP) > 1e-6:
        raise BenchError(f"the model trims at {TRIM_TEMP:g} C and needs a corner at that temperature, "
                         f"this one is at {env['SIGNOFF_TEMP']} C")
    vdd = os.environ.get("SIGNOFF_VDD", "").strip()
    if not re.fullmatch(trimmed.NUMBER, vdd):
        raise BenchError(f"SIGNOFF_VDD is not a number: {vdd!r}")
    env["SIGNOFF_VDD"] = vdd
    return env


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"])
    cells = Path(env["SIGNOFF_NETLIST"])
    top = ROOT / "cells" / "sieldo.spice"
    vcore = float(env["SIGNOFF_VCORE"])
    vdd = float(env["SIGNOFF_VDD"])
    include_top = not re.search(r"^\s*\.subckt\s+sieldo\s", cells.read_text(), re.MULTILINE | re.IGNORECASE)
    print(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {TRIM_TEMP:g} C, VIN {vdd:g} V, vcore {vcore:g} V, "
          f"seed {os.environ.get('SIGNOFF_SEED') or 'none'}", flush=True)

    # block tables
    simulate(amplifier_dc_deck(header, cells), folder, "amp_dc")
    amp = amplifier_table(folder)
    names = [f"{kind}_{code:02d}" for code in CODES for kind in ("beta", "draw")]
    values = simulate(divider_deck(header, cells, vcore), folder, "divider", names)
    divider = ldo.check_divider(ldo.Divider([values[f"beta_{code:02d}"] for code in CODES],
                                            [values[f"draw_{code:02d}"] for code in CODES], 1.2))
    simulate(pass_deck(header, cells), folder, "pass")
    device = pass_table(folder)
    cc = simulate(cc_deck(header, cells), folder, "cc", ["cc_farad"])["cc_farad"]
    print(f"blocks: REF {amp.ref:.6f} V, beta(16) {ldo.beta(16, divider):.6f}, Cc {cc * 1e12:.3f} pF", flush=True)

    # model at code 16
    model16 = ldo.operating_point(MEASURED_CODE, TRIM_VIN, TRIM_LOAD, amp, divider, device)
    print(f"model at code {MEASURED_CODE}: VOUT {model16.vout:.6f} V, Vos {model16.vos * 1e6:.1f} uV, "
          f"gate {model16.vg:.4f} V", flush=True)

    # transistors at code 16, the trim, and the transistors at the picked code
    v16 = settled_vout(whole_deck(header, cells, top, include_top, vcore, MEASURED_CODE), folder, "whole16")
    result = pick_code(v16)
    print(result.message, flush=True)
    if result.code == MEASURED_CODE:
        trimmed_volts = v16
    else:
        trimmed_volts = settled_vout(whole_deck(header, cells, top, include_top, vcore, result.code), folder,
                                     "whole_trimmed")
    model_trimmed = ldo.vout_dc(result.code, TRIM_VIN, TRIM_LOAD, amp, divider, device)
    print(f"code {result.code}: model {model_trimmed:.6f} V, transistors {trimmed_volts:.6f} V", flush=True)

    # model noise at 10 mA
    point = ldo.operating_point(NOISE_CODE, vdd, NOISE_LOAD, amp, divider, device)
    vsd = vdd - point.vout
    amp_ac = simulate(amplifier_ac_deck(header, cells, vdd, point.vsg), folder, "amp_ac",
                      ["gate_shift", "amp_a0", "amp_rout"])
    if abs(amp_ac["gate_shift"]) > SERVO_TOLERANCE:
        raise BenchError(f"amp_ac: the servo left the gate {amp_ac['gate_shift'] * 1e3:.2f} mV off its level")
    simulate(pass_noise_deck(header, cells, vdd, point.vsg, vsd), folder, "pass_noise", ["pass_current"])
    frequencies, amp_density = spectrum(folder / "amp_noise.txt", "inoise_spectrum")
    divider_frequencies, divider_density = spectrum(folder / "divider_noise.txt", "onoise_spectrum")
    pass_frequencies, pass_density = spectrum(folder / "pass_noise.txt", "onoise_spectrum")
    same_frequencies(frequencies, divider_frequencies, "divider noise")
    same_frequencies(frequencies, pass_frequencies, "pass device noise")

    gm_pass, gds_pass = ldo.pass_gm_gds(point.vsg, vsd, device)
    r_out = 1 / (gds_pass + ldo.divider_draw(NOISE_CODE, point.vout, divider) / point.vout)
    gm1 = amp_ac["amp_a0"] / amp_ac["amp_rout"]
    beta16 = ldo.beta(NOISE_CODE, divider)
    densities = []
    for frequency, amp_value, divider_value, pass_value in zip(frequencies, amp_density, divider_density, pass_density):
        loop = ldo.loop_gain(frequency, amp_ac["amp_a0"], beta16, gm_pass, r_out, gm1, cc)
        densities.append(ldo.output_noise_density(frequency, amp_value, divider_value, pass_value, beta16, loop, r_out))
    noise_model = ldo.integrated_rms(frequencies, densities)
    print(f"model noise at {NOISE_LOAD * 1e3:g} mA: A {amp_ac['amp_a0']:.4g}, gm1 {gm1 * 1e6:.2f} uS, "
          f"gm {gm_pass * 1e3:.2f} mS, Rout {r_out:.1f} ohm", flush=True)

    # whole circuit noise
    noise_circuit = simulate(whole_noise_deck(header, cells, top, include_top), folder, "whole_noise",
                             ["vout_noise_uvrms"])["vout_noise_uvrms"] * 1e-6

    # figures
    print(f"trim_code = {result.code}")
    print(f"v16 = {v16:.9f}")
    print(f"model_v16 = {model16.vout:.9f}")
    print(f"vout_transistors = {trimmed_volts:.9f}")
    print(f"vout_model = {model_trimmed:.9f}")
    print(f"vout_delta_mv = {abs(model_trimmed - trimmed_volts) * 1e3:.5f}")
    print(f"model_v16_delta_mv = {(model16.vout - v16) * 1e3:.5f}")
    print(f"noise_model_uvrms = {noise_model * 1e6:.4f}")
    print(f"noise_circuit_uvrms = {noise_circuit * 1e6:.4f}")
    print(f"noise_delta_pct = {(noise_model / noise_circuit - 1) * 100:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, TableError, ValueError, OSError, ZeroDivisionError) as error:
        print(f"model: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
