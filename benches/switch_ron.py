#------------------------------------------------------------------------------
# switch_ron.py    On-resistance of each switch type over 0.6 to 1.2 V
#------------------------------------------------------------------------------
"""Sweeps each switch type of the converter at the headroom and speed corners.

Natives are swept by .dc with the gate at VDD. The stage-1 input switch is
read in a transient, with its gate lifted by the real boot1 cell and 10 uA
pushed through it. Writes the table named by the first argument.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
LEVELS  = [0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]
WINDOW  = 20e-9                 # settling window of a phase
LIMIT   = WINDOW / 20           # Ron x C at most 1/20 of it
OVERDRIVE = 0.2                 # least Vgs - Vth of a native at every level

CORNERS = {
    "ss_n40C_1v71": ("ss", -40, 1.71),
    "ss_085C_1v71": ("ss", 85, 1.71),
    "ff_n40C_1v89": ("ff", -40, 1.89),
}

# name, width (um), capacitance it charges (F)
NATIVES = [
    ("stage-1 unit reference and VCM",   4,  150e-15),
    ("stage-1 feedback (Cf return)",     8,  150e-15),
    ("stage-1 DASC (four Cs units)",    16,  600e-15),
    ("stage-1 top plate",                8,  1.2e-12),
    ("stage-1 sign bus (seven units)",   8,  1.05e-12),
    ("stage-2 input",                    4,  75e-15),
    ("stage-2 DASC (four Cs units)",     8,  300e-15),
    ("stage-2 top plate",                4,  600e-15),
    ("back-end input, group F",          4,  160e-15),
    ("back-end feedback, group F",       8,  160e-15),
    ("back-end top plate",               2,  320e-15),
    ("CMFB refresh",                     1,  50e-15),
]
INPUT_SWITCH = ("stage-1 input, bootstrapped nfet_01v8", 5, 150e-15)


def run(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*simulation\(s\) aborted)", done.stdout):
        raise RuntimeError(f"ngspice failed on {path}:\n{done.stdout[-2000:]}")
    return done.stdout


def table(text):
    """Rows of index, sweep and two vectors that ngspice `print` gave, in sweep order."""
    rows = re.findall(r"(?m)^\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text)
    return [tuple(float(value) for value in row) for row in rows]


def native_deck(process, temp, vdd):
    lines = [f"* native switches at {process} {temp} C {vdd} V", f".lib {LIBRARY} {process}", f".temp {temp}",
             f"vg g 0 {vdd}", "vs s 0 0.9"]
    lines += ["vd d s 1m", "xn d g s 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58"]
    lines += [".control", "save @m.xn.msky130_fd_pr__nfet_03v3_nvt[vth] i(vd)",
              f"dc vs {LEVELS[0]} {LEVELS[-1]} 0.1",
              "let ron = 1m / abs(i(vd))", "let vth = @m.xn.msky130_fd_pr__nfet_03v3_nvt[vth]",
              "print ron vth", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def boot_deck(process, temp, vdd, level):
    boot = (ROOT / "ip/mdac1_core.spice").read_text()
    boot = boot[boot.index(".subckt boot1"):]
    boot = boot[:boot.index(".ends boot1") + len(".ends boot1")]
    width = INPUT_SWITCH[1]
    lines = [f"* bootstrapped input switch at {process} {temp} C {vdd} V, input {level} V",
             f".lib {LIBRARY} {process}", f".temp {temp}", boot,
             f"vin vin 0 {level}", f"vck clk 0 pulse(0 {vdd} 5n 0.1n 0.1n 24n 50n)",
             f"vckb clkb 0 pulse({vdd} 0 5n 0.1n 0.1n 24n 50n)",
             f"xb vin gate clk clkb vdd 0 boot1", f"vdd vdd 0 {vdd}",
             f"xs d gate vin 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6",
             "id 0 d 10u", "cd d 0 150f"]
    lines += [f"xo{k} o{k} gate vin 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6"
              for k in range(7)]
    lines += [f"co{k} o{k} 0 150f" for k in range(7)]
    lines += [".tran 0.05n 60n", ".control", "run",
              "let across = v(d) - v(vin)", "let lift = v(gate) - v(vin)",
              "meas tran drop find across at=25n", "meas tran boost find lift at=25n",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(folder):
    rows = []
    for corner, (process, temp, vdd) in CORNERS.items():
        text = run(native_deck(process, temp, vdd), folder, f"native_{corner}")
        points = table(text)
        if [round(level, 3) for level, _, _ in points] != LEVELS:
            raise RuntimeError(f"{corner}: native sweep printed {len(points)} points, not the levels asked")
        unit_ron, vth = [ron for _, ron, _ in points], [threshold for _, _, threshold in points]
        overdrive = [vdd - level - threshold for level, threshold in zip(LEVELS, vth)]
        for name, width, capacitance in NATIVES:
            ron = [value / width for value in unit_ron]
            rows.append((corner, name, ron, min(overdrive), max(ron) * capacitance))

        ron, boosts = [], []
        for level in LEVELS:
            text = run(boot_deck(process, temp, vdd, level), folder, f"boot_{corner}_{level}")
            found = dict(re.findall(r"(?m)^(drop|boost)\s*=\s*(\S+)", text))
            if set(found) != {"drop", "boost"}:
                raise RuntimeError(f"{corner}: bootstrap measure missing at {level} V")
            ron.append(float(found["drop"]) / 10e-6)
            boosts.append(float(found["boost"]))
        name, width, capacitance = INPUT_SWITCH
        rows.append((corner, f"{name} (Vgs {min(boosts):.2f} to {max(boosts):.2f} V)", ron, None,
                     max(ron) * capacitance))
    return rows


def report(rows):
    lines = ["Switch on-resistance over 0.6 to 1.2 V",
             "Generated by benches/switch_ron.py (make switch-sweep); schematic devices, no layout.",
             f"Limit: Ron x C at most {LIMIT * 1e9:.1f} ns (1/20 of a {WINDOW * 1e9:.0f} ns window); "
             f"natives need {OVERDRIVE} V of overdrive at every level.", ""]
    header = f"{'corner':14} {'switch':52} " + " ".join(f"{level:>6.1f}" for level in LEVELS) + "   minVov  RonC_ns  result"
    lines += [header, "-" * len(header)]
    failures = 0
    for corner, name, ron, overdrive, time in rows:
        good = time <= LIMIT and (overdrive is None or overdrive >= OVERDRIVE)
        failures += not good
        vov = f"{overdrive:7.3f}" if overdrive is not None else "      -"
        lines.append(f"{corner:14} {name:52} " + " ".join(f"{value:6.0f}" for value in ron)
                     + f"  {vov}  {time * 1e9:7.3f}  {'pass' if good else 'FAIL'}")
    lines += ["", f"{failures} of {len(rows)} rows fail."]
    return "\n".join(lines) + "\n", failures


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "doc/switch_ron.txt")
    folder = ROOT / "build/switch_ron"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    text, failures = report(sweep(folder))
    target.write_text(text)
    print(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
