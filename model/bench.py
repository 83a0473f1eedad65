#!/usr/bin/env python3
"""pelosc model bench"""
import argparse
import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import pelosc_model as model  # noqa: E402
import step  # noqa: E402
from measure import MeasureError  # noqa: E402
from pelosc_model import ModelError  # noqa: E402

VREF = 0.30
AMPLITUDE = 2 * VREF
DRIVE_FREQ = 1e9
VCTRL_GRID = [round(0.3 + 0.1 * k, 1) for k in range(13)]
BITS = 5

# operating point of the block runs, and the point compared with the transistors
OPERATING_CODE, OPERATING_VCTRL = 16, 0.9
COMPARED_CODE, COMPARED_VCTRL = 10, 0.7

# tail currents of the drive staircase, through the core's 1:10 tail mirror
TAIL_CURRENTS = [0.4e-3, 0.7e-3, 1.0e-3, 1.4e-3, 1.9e-3, 2.6e-3]
TAIL_MIRROR = 10
FIRST_PLATEAU = 10e-9
PLATEAU = 7e-9
FIT_CYCLES = 2

AC_FREQS = [0.9e9, 1.0e9, 1.1e9]
# poly resistors that reach the tank, whose noise the .noise run must show
TANK_RESISTORS = ["xdet.xbiasp", "xdet.xbiasn", "xconv.xgate_bias_p", "xconv.xgate_bias_n"]
PN_OFFSET = 1e6
SEEDS = range(1, 11)

# whole-circuit transient and its two 50-cycle windows
COMPARE_STOP = 450e-9
COMPARE_START = 150e-9
FREQUENCY_TOLERANCE = 0.001

# the amplitude loop's V-to-I gate must stay below this while the bench sets the tail
VTOI_OFF = 0.35

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open|"
                    r"^Too (few|many) parameters for subcircuit", re.M)


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(text, flush=True)


class Bench:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        except KeyError as missing:
            raise ModelError(f"{missing} is not set; run the bench through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"no file {path}")

    # Decks

    def prologue(self, title, coil=None, header=None, varactors=False):
        lines = [title, f'.include "{header or self.header}"']
        if varactors:
            # Go straight to gmin stepping: Newton from all nodes at zero overflows the
            # varactor model's cosh at ss, which ngspice logs as an error before it recovers.
            lines.append(".options noopiter")
        if coil:
            # ngspice keeps the first definition of a subcircuit, so this one replaces the coil
            lines += [".subckt pelosc_coil TANKP TANKN CT", *coil, ".ends pelosc_coil"]
        lines += [f'.include "{self.netlist}"', f'.include "{ROOT}/circuits/pelosc.spice"']
        return lines

    def top_fixture(self, code, vctrl, vref):
        bits = [f"VT{bit} t{bit} 0 {self.vdd if code >> bit & 1 else 0}" for bit in range(BITS)]
        return [
            "VSUP vsup 0 {vdd}", "RSUP vsup vdd 0.2",
            "IBIAS 0 ibias 20u", "RBIAS ibias 0 10meg",
            "XDUT vdd 0 en trim0 trim1 trim2 trim3 trim4 vctrl vref ibias clk div8 clk_ok pelosc",
            "CDIV div8 0 3f",
            "VEN en 0 {vdd}",
            *bits, *(f"RT{bit} t{bit} trim{bit} 1k" for bit in range(BITS)),
            f"VCT vcs 0 {vctrl}", "RCT vcs vctrl 1k",
            f"VRF vref 0 {vref}",
        ]

    def varactor_cell(self):
        """The core's varactor units, read from the netlist that the bench simulates."""
        text = self.netlist.read_text().replace("\n+", " ")
        match = re.search(r"(?ims)^\.subckt\s+pelosc_core\s+([^\n]*)\n(.*?)^\.ends", text)
        if not match:
            raise ModelError(f"{self.netlist} holds no pelosc_core")
        ports = {port.upper() for port in match[1].split()}
        units = [line.strip() for line in match[2].splitlines()
                 if re.search(r"(?i)\ssky130_fd_pr__cap_var_lvt(\s|$)", line)]
        sides = {"TANKP": 0, "TANKN": 0}
        for unit in units:
            nodes = [node.upper() for node in unit.split()[1:4]]
            if not set(nodes) <= ports - {"CT", "TAILG", "VDD"} or nodes[1] not in sides:
                raise ModelError(f"a varactor unit off the tank lines: {unit}")
            # A merged instance carries its finger count as m
            fingers = re.search(r"(?i)\sm=(\d+)(\s|$)", unit)
            sides[nodes[1]] += int(fingers[1]) if fingers else 1
        if not units or sides["TANKP"] != sides["TANKN"]:
            raise ModelError(f"varactor units on the lines: {sides}")
        note(f"varactor fingers: {sides['TANKP']} a line, in {len(units)} instances")
        return [".subckt model_varactors TANKP TANKN VCTRL VSS", *units, ".ends model_varactors"]

    def mismatch_header(self, seed):
        text = self.header.read_text()
        text, switched = re.subn(r"(?im)^(\.param\s+mc_mm_switch\s*=\s*)0\b", r"\g<1>1", text)
        text, seeded = re.subn(r"(?im)^(\.option.*\bseed=)\d+", rf"\g<1>{seed}", text)
        if switched != 1 or seeded != 1:
            raise ModelError(f"{self.header}: no single MC_MM_SWITCH and seed to set")
        path = self.folder / f"header_seed{seed}.spice"
        path.write_text(text)
        return path

    def run(self, name, lines):
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines + [".end", ""]))
        log = self.folder / f"{name}.log"
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=out,
                                  stderr=subprocess.STDOUT, env=environment)
        text = log.read_text(errors="replace")
        found = ERRORS.search(text)
        if done.returncode != 0 or found:
            cause = found[0] if found else f"exit code {done.returncode}"
            raise ModelError(f"ngspice {name}: {cause}; see {log}")
        return log

    # Operating point: the tail current that sustains A against the coil

    def operating_point(self):
        """Drive the tank lines with the regulated sine and step the tail current."""
        stops = [FIRST_PLATEAU + PLATEAU * k for k in range(len(TAIL_CURRENTS))]
        points = [f"0 {TAIL_CURRENTS[0] / TAIL_MIRROR:.6g}"]
        for k, current in enumerate(TAIL_CURRENTS):
            if k:
                points.append(f"{stops[k - 1] + 0.3e-9:.4g} {current / TAIL_MIRROR:.6g}")
            points.append(f"{stops[k]:.4g} {current / TAIL_MIRROR:.6g}")
        half = AMPLITUDE / 2
        lines = self.prologue("pelosc model drive staircase", varactors=True,
                              coil=["RSTANDP TANKP CT 1e12", "RSTANDN CT TANKN 1e12"])
        lines += self.top_fixture(OPERATING_CODE, OPERATING_VCTRL, 0.0)
        lines += [
            f"VDRIVEP xdut.tankp xdut.ct dc 0 sin(0 {half} {DRIVE_FREQ:g})",
            f"VDRIVEN xdut.tankn xdut.ct dc 0 sin(0 {-half} {DRIVE_FREQ:g})",
            f"ISINK xdut.tailg 0 pwl({' '.join(points)})",
            f".tran 10p {stops[-1]:.4g} 0 10p",
            ".control",
            "save v(xdut.tankp) v(xdut.tankn) v(xdut.ct) i(vdrivep) i(vdriven) v(xdut.xagc.vg)",
            "run",
            "let vdiff = v(xdut.tankp) - v(xdut.tankn)",
            "let idiff = (i(vdriven) - i(vdrivep)) / 2",
            "let common = v(xdut.ct)",
            "let vg = v(xdut.xagc.vg)",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata drive.txt vdiff idiff common vg",
            ".endc",
        ]
        self.run("drive", lines)
        wave = model.read_table(self.folder / "drive.txt",
                                ["time", "vdiff", "idiff", "common", "vg"], min_rows=100)
        if wave["vg"].max() > VTOI_OFF:
            raise ModelError(f"the amplitude loop drives the tail (V-to-I gate at "
                             f"{wave['vg'].max():.3f} V)")

        # conductance and common mode of each plateau
        g_coil = model.coil_conductance(DRIVE_FREQ)
        conductances, commons = [], []
        for current, stop in zip(TAIL_CURRENTS, stops):
            inside = wave["time"] <= stop
            t = wave["time"][inside]
            g, c = model.admittance(t, wave["vdiff"][inside], wave["idiff"][inside],
                                    DRIVE_FREQ, FIT_CYCLES)
            common = model.phasor(t, wave["common"][inside], DRIVE_FREQ, FIT_CYCLES)
            mean = float(np.mean(wave["common"][inside][t >= t[-1] - FIT_CYCLES / DRIVE_FREQ]))
            conductances.append(g)
            commons.append(mean)
            note(f"tail {current * 1e3:.2f} mA: G {g * 1e3:+.3f} mS, C {c * 1e12:.3f} pF, "
                 f"common mode {mean:.4f} V (ripple {abs(common) * 1e3:.1f} mV)")
        tail, weight, index = model.balance(TAIL_CURRENTS, conductances, g_coil)
        common = commons[index] + weight * (commons[index + 1] - commons[index])
        note(f"regulated tail {tail * 1e3:.3f} mA against the coil's {1 / g_coil:.0f} ohm, "
             f"common mode {common:.4f} V")
        return tail, common

    # Tank capacitance, loss and noise from .ac and .noise of the top level

    def tank(self, tail):
        varactors = self.varactor_cell()
        lines = self.prologue("pelosc model tank", varactors=True,
                              coil=["LCHOKEP TANKP CT 1", "LCHOKEN CT TANKN 1"])
        lines += varactors
        lines += self.top_fixture(0, OPERATING_VCTRL, 0.0)
        lines += [
            f"ISINK xdut.tailg 0 dc {tail / TAIL_MIRROR:.6g}",
            "VHOLD hold 0 dc 0", "RHOLD hold xdut.ct 1e12",
            "IAC xdut.tankn xdut.tankp dc 0 ac 1",
            # the same varactor units, alone, on copies of the tank's voltages
            "EVARP copyp 0 xdut.tankp 0 1", "EVARN copyn 0 xdut.tankn 0 1",
            "EVARC copyc 0 vctrl 0 1",
            "VMEASP copyp copypm dc 0", "VMEASN copyn copynm dc 0",
            "XCOPY copypm copynm copyc 0 model_varactors",
            ".options sparse",
            ".control",
            "set wr_singlescale", "set wr_vecnames",
        ]
        sweep = f"ac lin {len(AC_FREQS)} {AC_FREQS[0]:g} {AC_FREQS[-1]:g}"

        def admittances(name):
            return [
                sweep,
                "let vd = v(xdut.tankp) - v(xdut.tankn)",
                "let ytop = 1 / vd",
                "let yvar = (i(vmeasp) - i(vmeasn)) / 2 / vd",
                "let freq = real(frequency)",
                "let gtop = real(ytop)", "let btop = imag(ytop)",
                "let gvar = real(yvar)", "let bvar = imag(yvar)",
                f"wrdata {name}.txt freq gtop btop gvar bvar",
            ]

        # bank at code 0 and at each bit alone
        for bit in [None] + list(range(BITS)):
            if bit is not None:
                lines.append(f"alter vt{bit} dc = {self.vdd}")
            lines += admittances("ac_code0" if bit is None else f"ac_bit{bit}")
            if bit == 4:
                lines += [
                    "op",
                    "let vg = v(xdut.xagc.vg)", "let common = v(xdut.ct)",
                    "print vg common",
                    "set sqrnoise",
                    f"noise v(xdut.tankp, xdut.tankn) iac lin 1 {DRIVE_FREQ:g} {DRIVE_FREQ:g} 1",
                    "print all > noise_contributions.txt",
                ]
            if bit is not None:
                lines.append(f"alter vt{bit} dc = 0")

        # loss with the pair and tail off, the lines held at VSS
        lines += [
            "alter vt4 dc = " + str(self.vdd),
            "alter isink dc = 0",
            "alter rhold = 1",
            *admittances("ac_loss"),
            ".endc",
        ]
        log = self.run("tank", lines)
        values = model.read_values(log, ["vg", "common"])
        if values["vg"] > VTOI_OFF:
            raise ModelError(f"the amplitude loop drives the tail (V-to-I gate at {values['vg']:.3f} V)")
        noise = model.read_noise(self.folder / "noise_contributions.txt")
        check_resistor_noise(noise)

        def capacitance(name):
            table = model.read_table(self.folder / f"{name}.txt",
                                     ["freq", "gtop", "btop", "gvar", "bvar"], min_rows=len(AC_FREQS))
            c_top, _ = model.fit_tank(table["freq"], table["btop"])
            c_var, _ = model.fit_tank(table["freq"], table["bvar"])
            middle = int(np.argmin(np.abs(table["freq"] - DRIVE_FREQ)))
            return c_top - c_var, float(table["gtop"][middle] - table["gvar"][middle]), c_var

        c_code0, _, c_var_small = capacitance("ac_code0")
        steps = [capacitance(f"ac_bit{bit}")[0] - c_code0 for bit in range(BITS)]
        _, g_rest, _ = capacitance("ac_loss")
        note(f"tank without varactors at code 0: {c_code0 * 1e12:.4f} pF "
             f"(varactors' small-signal part {c_var_small * 1e12:.4f} pF taken off)")
        note("bank steps: " + ", ".join(f"bit {bit} {step * 1e15:.1f} fF" for bit, step in enumerate(steps)))
        note(f"loss of the tank without coil, pair and varactors: {g_rest * 1e6:.1f} uS; "
             f"noise at the tank {noise['inoise_spectrum']:.4g} A^2/Hz")
        return c_code0, steps, g_rest, noise["inoise_spectrum"]

    # Varactors' large-signal capacitance over Vctrl

    def varactors(self, common):
        half = AMPLITUDE / 2
        lines = self.prologue("pelosc model varactors", varactors=True)
        lines += self.varactor_cell()
        lines += [
            f"VP p 0 dc {common:.5f} sin({common:.5f} {half} {DRIVE_FREQ:g})",
            f"VN n 0 dc {common:.5f} sin({common:.5f} {-half} {DRIVE_FREQ:g})",
            f"VC c 0 dc {VCTRL_GRID[0]}",
            "XVAR p n c 0 model_varactors",
            ".control",
            "set wr_singlescale", "set wr_vecnames",
        ]
        for k, vctrl in enumerate(VCTRL_GRID):
            lines += [
                f"alter vc dc = {vctrl}",
                f"tran 4p {3 / DRIVE_FREQ:g} 0 4p",
                "let vdiff = v(p) - v(n)",
                "let idiff = (i(vn) - i(vp)) / 2",
                f"wrdata varactor{k}.txt vdiff idiff",
                "destroy all",
            ]
        lines.append(".endc")
        self.run("varactors", lines)
        values, losses = [], []
        for k, vctrl in enumerate(VCTRL_GRID):
            wave = model.read_table(self.folder / f"varactor{k}.txt", ["time", "vdiff", "idiff"],
                                    min_rows=100)
            g, c = model.admittance(wave["time"], wave["vdiff"], wave["idiff"], DRIVE_FREQ, 2)
            values.append(c)
            losses.append(g)
        note("C_var (fF): " + ", ".join(f"{v:.1f} V {c * 1e15:.1f}" for v, c in zip(VCTRL_GRID, values)))
        return values, losses

    # Offsets under the kit's mismatch

    def offsets(self, seed):
        header = self.mismatch_header(seed) if seed else self.header
        name = f"offsets_seed{seed}" if seed else "offsets_nominal"
        lines = self.prologue(f"pelosc model offsets, seed {seed}", header=header)
        lines += [
            "VDD vdd 0 {vdd}",
            "IBIAS 0 ibias 20u",
            "XBIAS ibias ibn ipreset iota idet vdd vdd 0 pelosc_bias",
            # detector and replica on their own DC levels
            "XDET tp tn vref idet det rep vdd 0 pelosc_amp_det",
            "VTP tp 0 0.6", "VTN tn 0 0.6", f"VREF vref 0 {VREF}",
            # OTA as a follower on the replica's level
            "XAGC rep follow vdd iota ipreset tailg vdd 0 pelosc_agc",
            "VFOLLOW follow xagc.vg dc 0",
            "RTAIL tailg vdd 10k",
            # converter with its pair and inverter inputs forced
            "XCONV cp cn vdd ibn clk vdd 0 pelosc_cml2cmos",
            "VCP cp 0 0.6", "VCN cn 0 0.6",
            "XTREE clk 0 0 vdd vdd clktree sky130_fd_sc_hd__clkbuf_16",
            "CTREE clktree 0 50f",
            "VOFF xconv.gate_p xconv.gate_n dc 0",
            "VINV xconv.inverter_in 0 dc 0.9",
            ".control",
            "set wr_singlescale", "set wr_vecnames",
            "op",
            "let follower = v(det) - v(rep)",
            "let ota = v(follow) - v(rep)",
            "print follower ota",
            "dc voff -0.03 0.03 0.001",
            "let input = v(xconv.gate_p) - v(xconv.gate_n)",
            "let output = v(xconv.pair_out) - v(xconv.mirror)",
            f"wrdata {name}_pair.txt input output",
            "dc vinv 0.55 1.15 0.002",
            "let input = v(xconv.inverter_in)",
            "let replica = v(xconv.replica)",
            "let clock = v(clk)",
            f"wrdata {name}_inverter.txt input replica clock",
            ".endc",
        ]
        log = self.run(name, lines)
        values = model.read_values(log, ["follower", "ota"])
        pair = model.read_table(self.folder / f"{name}_pair.txt", ["input", "output"], min_rows=50)
        inverter = model.read_table(self.folder / f"{name}_inverter.txt",
                                    ["input", "replica", "clock"], min_rows=50)
        pair_offset = model.threshold(pair["input"], pair["output"], 0.0)
        switching = model.threshold(inverter["input"], inverter["clock"], self.vdd / 2)
        replica = float(np.interp(switching, inverter["input"], inverter["replica"]))
        return {"follower": values["follower"], "ota": values["ota"],
                "pair": pair_offset, "inverter": switching - replica}

    def converter_signals(self):
        """Signal at the pair's and the inverter's thresholds, driven at the regulated amplitude."""
        half = AMPLITUDE / 2
        lines = self.prologue("pelosc model converter")
        lines += [
            "VDD vdd 0 {vdd}",
            "IBIAS 0 ibias 20u",
            "XBIAS ibias ibn ipreset iota idet vdd vdd 0 pelosc_bias",
            "XCONV p n vdd ibn clk vdd 0 pelosc_cml2cmos",
            "XTREE clk 0 0 vdd vdd clktree sky130_fd_sc_hd__clkbuf_16",
            "CTREE clktree 0 50f", "CWIRE clk 0 10f",
            f"VP p 0 dc 0.6 sin(0.6 {half} {DRIVE_FREQ:g})",
            f"VN n 0 dc 0.6 sin(0.6 {-half} {DRIVE_FREQ:g})",
            f".tran 2p {12 / DRIVE_FREQ:g} 0 2p",
            ".control",
            "save v(xconv.gate_p) v(xconv.gate_n) v(xconv.inverter_in)",
            "run",
            "let gates = v(xconv.gate_p) - v(xconv.gate_n)",
            "let inverter = v(xconv.inverter_in)",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata converter.txt gates inverter",
            ".endc",
        ]
        self.run("converter", lines)
        wave = model.read_table(self.folder / "converter.txt", ["time", "gates", "inverter"],
                                min_rows=100)
        pair = model.crossing_amplitude(wave["time"], wave["gates"], DRIVE_FREQ, 4)
        inverter = model.crossing_amplitude(wave["time"], wave["inverter"], DRIVE_FREQ, 4)
        note(f"signal at the pair {pair * 1e3:.0f} mV, at the inverter {inverter * 1e3:.0f} mV")
        return pair, inverter

    # Whole-circuit transient at the compared point

    def transistors(self, code, vctrl):
        bits = [f"VT{bit} t{bit} 0 {{vdd}}" if code >> bit & 1 else f"VT{bit} t{bit} 0 0"
                for bit in range(BITS)]
        time_step = step.spice(step.read("model_max_step"))
        note(f"comparison transient at a maximum step of {time_step}")
        lines = [
            "pelosc model comparison transient",
            f'.include "{self.header}"', f'.include "{self.netlist}"',
            f'.include "{ROOT}/circuits/pelosc.spice"',
            f'.include "{ROOT}/benches/lengths.spice"',
            # the fixture's 1 mV imbalance on the tank's differential capacitance at this code:
            # 2.53 pF at code 16 and 2.92 pF at code 31 in the benches, about 26 fF a code
            f".param tank_cap = {2.53e-12 + (code - 16) * 26e-15:.4g}",
            f'.include "{ROOT}/benches/fixture.spice"',
            "VEN ens 0 pulse(0 {vdd} 1n 100p 100p 1 2)", "REN ens en 50",
            *bits, *(f"RT{bit} t{bit} trim{bit} 1k" for bit in range(BITS)),
            f"VCT vcs 0 {vctrl}", "RCT vcs vctrl 1k",
            f"VRF vrs 0 {VREF}", "RRF vrs vref 1k",
            f".tran {time_step} {COMPARE_STOP:g} 0 {time_step}",
            ".control",
            "save v(xdut.tankp) v(xdut.tankn)",
            "run",
            "let tankp = v(xdut.tankp)", "let tankn = v(xdut.tankn)",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata compare.txt tankp tankn",
            ".endc",
        ]
        self.run("compare", lines)
        return transient_frequency(self.folder / "compare.txt")


def check_resistor_noise(noise):
    """The kit's poly resistors on the tank must make thermal noise in the .noise run."""
    bodies = {name: value for name, value in noise.items()
              if re.fullmatch(r"onoise_r\..*\.rbody", name)}
    on_tank = [f"onoise_r.xdut.{path}.x0.rbody" for path in TANK_RESISTORS]
    missing = [name for name in on_tank if name not in bodies]
    if missing:
        raise ModelError(f"no noise of the poly resistors {', '.join(missing)}")
    silent = [name for name in on_tank if not bodies[name] > 0]
    if silent:
        raise ModelError(f"poly resistors without noise: {', '.join(silent)}")
    note(f"noise of {len(bodies)} poly resistors, {len(on_tank)} of them on the tank")


def transient_frequency(path):
    """Frequency over the last 100 cycles, once both 50-cycle halves and their amplitudes agree."""
    wave = measure.load(path, ["time", "tankp", "tankn"])
    time, differential = wave["time"], wave["tankp"] - wave["tankn"]
    cycles = 2 * measure.MIN_CYCLES
    edges = measure.last_edges(time, differential, COMPARE_START, time[-1], cycles=cycles)
    half = measure.MIN_CYCLES
    first = half / (edges[half] - edges[0])
    second = half / (edges[-1] - edges[half])
    measure.settled(first, second, FREQUENCY_TOLERANCE)
    centres, amplitudes = measure.cycle_amplitudes(time, differential)
    measure.settled(measure.mean_in(centres, amplitudes, edges[0], edges[half], 3),
                    measure.mean_in(centres, amplitudes, edges[half], edges[-1], 3))
    return cycles / (edges[-1] - edges[0])


def main(argv):
    parser = argparse.ArgumentParser(description="pelosc model against a whole-circuit transient")
    parser.add_argument("--code", type=int, default=COMPARED_CODE)
    parser.add_argument("--vctrl", type=float, default=COMPARED_VCTRL)
    point = parser.parse_args(argv)
    bench = Bench()
    jobs = int(os.environ.get("MODEL_JOBS", "2"))
    note(f"model bench at {bench.corner}, {jobs} ngspice runs at once")

    def tank_and_varactors():
        tail, common = bench.operating_point()
        return tail, common, bench.tank(tail), bench.varactors(common)

    def amplitude_and_duty():
        signals = bench.converter_signals()
        nominal = bench.offsets(0)
        return signals, nominal, [bench.offsets(seed) for seed in SEEDS]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        compared = pool.submit(bench.transistors, point.code, point.vctrl)
        blocks = pool.submit(tank_and_varactors)
        mismatch = pool.submit(amplitude_and_duty)
        tail, common, (c_code0, steps, g_rest, inoise), (c_var, g_var) = blocks.result()
        (a_pair, a_inverter), nominal, seeds = mismatch.result()
        f_transistors = compared.result()

    # frequency against Vctrl and code
    def f_model(code, vctrl):
        return model.frequency(model.tank_capacitance(code, c_code0, steps),
                               model.varactor_capacitance(vctrl, VCTRL_GRID, c_var))

    note(f"compared at code {point.code}, Vctrl {point.vctrl:g} V")
    f_compared = f_model(point.code, point.vctrl)
    error = 100.0 * (f_compared / f_transistors - 1.0)
    emit("f_model_ghz", f_compared * 1e-9)
    emit("f_transistors_ghz", f_transistors * 1e-9)
    emit("freq_error_signed_pct", error)
    emit("freq_error_pct", abs(error))

    # phase noise at the operating point, an estimate
    f0 = f_model(OPERATING_CODE, OPERATING_VCTRL)
    g_coil = model.coil_conductance(f0)
    g_varactors = float(np.interp(OPERATING_VCTRL, VCTRL_GRID, g_var))
    rp = 1.0 / (g_coil + g_rest + g_varactors)
    factor = model.noise_factor(inoise, g_coil, g_rest + g_varactors, bench.kelvin)
    quality = model.loaded_q(rp, f0)
    power = model.signal_power(AMPLITUDE, rp)
    note("phase noise below is an estimate: Leeson's equation with F from .noise at the "
         "operating point, since ngspice has no periodic noise analysis")
    emit("f0_ghz", f0 * 1e-9)
    emit("tail_ma", tail * 1e3)
    emit("common_mode_v", common)
    emit("rp_ohm", rp)
    emit("loaded_q", quality)
    emit("noise_factor", factor)
    emit("pn_1mhz_dbc", model.leeson(PN_OFFSET, f0, factor, power, quality, bench.kelvin))

    # amplitude and duty errors from the offsets of each mismatch seed
    amplitude_errors, duties = [], []
    for seed, found in zip(SEEDS, seeds):
        random = {key: found[key] - nominal[key] for key in found}
        v_os = -(random["follower"] + random["ota"])
        amplitude = 100.0 * model.amplitude_error(v_os, VREF)
        duty = 50.0 + 100.0 * (model.duty_error(random["pair"], a_pair)
                               + model.duty_error(random["inverter"], a_inverter))
        note(f"seed {seed}: detector {random['follower'] * 1e3:+.2f} mV, OTA "
             f"{random['ota'] * 1e3:+.2f} mV, pair {random['pair'] * 1e3:+.2f} mV, inverter "
             f"{random['inverter'] * 1e3:+.2f} mV; amplitude {amplitude:+.2f}%, duty {duty:.2f}%")
        amplitude_errors.append(amplitude)
        duties.append(duty)
    emit("amp_offset_error_min_pct", min(amplitude_errors))
    emit("amp_offset_error_max_pct", max(amplitude_errors))
    emit("duty_offset_min_pct", min(duties))
    emit("duty_offset_max_pct", max(duties))

    # curves for the datasheet
    curves = {
        "corner": bench.corner,
        "vctrl_v": VCTRL_GRID,
        "freq_hz_code31": [f_model(31, vctrl) for vctrl in VCTRL_GRID],
        "code": list(range(2 ** BITS)),
        "freq_hz_vctrl_0p9": [f_model(code, 0.9) for code in range(2 ** BITS)],
    }
    (bench.folder / "model_curves.json").write_text(json.dumps(curves, indent=1) + "\n")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ModelError, MeasureError, step.LengthError) as error:
        sys.exit(f"model: {error}")
