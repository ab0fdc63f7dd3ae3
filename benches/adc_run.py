#------------------------------------------------------------------------------
# adc_run.py    Whole-converter decks run side by side
#------------------------------------------------------------------------------

import fcntl
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import adc_sequence as plan
from benches.adc_post import BITS, analyse_run
from benches.wave import WaveError

ROOT     = Path(__file__).resolve().parents[1]
SLOTS    = ROOT / "build" / "adc_slots"
DECK_MEMORY = 1.9e9               # bytes that one whole-converter ngspice holds
KEPT_MEMORY = 6e9                 # bytes left to the benches beside it

# Newton iterations a clock cycle against tt_027C_1v80, from the sine decks
# of the CI run of commit cfee568 (ff 2.0, ss_n40C_1v71 1.12, ss_085C_1v71
# 0.96), so that the slot pool can start the longest decks first.
PROCESS_WEIGHT = {"ff": 2.0, "ss": 1.1, "tt": 1.0}
PARENTS  = ["ip/stage1.spice", "ip/stage2.spice", "ip/stageb.spice", "ip/stageb_unforced.spice",
            "ip/adc_top.spice"]
SETTLE   = plan.Deck("settle", {}, 0, range(0))
GUESS    = plan.Deck("guess", {}, 0, range(0))
WINDOW   = 30e-9                  # settle data kept before the snapshot
SETTLE_SECONDS = 2.0              # a core must stay free this long before a deck takes it
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Starting points of the settle deck's operating point: each OTA at its
# common mode, as the pipeline would hold it. Held there, the operating point
# takes ten minutes at ff_n40C_1v89 unless Newton starts from the free
# operating point of a first deck (a minute or two).
OTA_START = {name: value for stage in range(1, plan.STAGES + 1)
             for name, value in ((f"v(xadc.o{stage}p)", 0.9), (f"v(xadc.o{stage}n)", 0.9),
                                 (f"v(xadc.xs{stage}.cmfb)", 0.75))}


class RunError(RuntimeError):
    """A deck that did not run through."""


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------

def sources(deck, offset, sample_delay=0.0):
    """Clock, control and input sources of one deck, in deck time."""
    lines = [f"vclk clksrc 0 pulse(0 {{vdd}} {plan.SETTLE_CYCLES * plan.PERIOD - offset if offset else 0:.4g} "
             f"0.25n 0.25n 24.75n 50n)"]
    for pin in plan.PINS:
        name = pin.lower()
        lines += [f"vc_{name} dc_{name} 0 pwl({plan.pwl(plan.control_points(deck, pin, offset))})",
                  f"rc_{name} dc_{name} {pin} 100"]

    # held level, then the sine over an edge of EDGE
    lines += [f"vhold holdsrc 0 pwl({plan.pwl(plan.hold_points(deck, offset), scale=None)})",
              "rhold holdsrc hold 1k",
              "chold hold 0 1p"]
    if deck.sine_start:
        start, reference, phase = plan.sine_timing(deck, sample_delay, offset)
        sine = (f"{plan.AMPLITUDE * 2:.7g} * sin(6.283185307 * {plan.FREQUENCY:.9g} * "
                f"(time - {reference:.6e}) + {phase:.9f})")
        blend = f"min(1, max(0, (time - {start:.6e}) / {plan.EDGE:g}))"
        level = f"(v(hold) + {blend} * ({sine} - v(hold)))"
    else:
        level = "v(hold)"
    lines += [f"bip vipsrc 0 v = 0.9 + 0.5 * {level}",
              f"bin vinsrc 0 v = 0.9 - 0.5 * {level}"]
    return lines


def deck_text(deck, header, netlist, offset, analysis, sample_delay=0.0):
    includes = [header, netlist] + [ROOT / parent for parent in PARENTS] + [ROOT / "benches/adc.sp"]
    lines = [f"* adc bench, deck {deck.name}"]
    lines += [f".include {path}" for path in includes]

    # a converged reference run (make adc-reference) tightens the deck's options
    if os.environ.get("ADC_OPTIONS"):
        lines.append(f".options {os.environ['ADC_OPTIONS']}")
    lines += sources(deck, offset, sample_delay) + analysis + [".end", ""]
    return "\n".join(lines)


def guess_analysis():
    return [".control",
            "op",
            "set filetype=binary",
            "write operating_point.raw",
            ".endc"]


def settle_analysis():
    stop = plan.SNAPSHOT
    return [f".ic {name}={value}" for name, value in OTA_START.items()] + [
        ".include guess.spice",
        f".tran 1n {stop:.6e} {stop - WINDOW:.6e} 2n",
        ".control",
        "run",
        "meas tran sample_fall when v(xadc.p1e)={vdd/2} fall=last",
        "set filetype=binary",
        "write snapshot.raw",
        "rusage totiter",
        ".endc"]


def deck_analysis(deck):
    stop = deck.stop() - plan.SNAPSHOT
    saved = " ".join(BITS)
    lines = [".include ../snapshot.spice",
             f".tran 1n {stop:.6e} 0 2n uic",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"save {saved} v(vsrc) i(vsup) i(vrp) i(vrn) i(vcm)",
             "run"]
    if deck.samples:
        cycles = deck.sample_cycles()
        begin = min(cycles.values()) * plan.PERIOD - plan.SNAPSHOT
        end = (max(cycles.values()) + 1) * plan.PERIOD - plan.SNAPSHOT
        lines += ["let pdraw = -(v(vsrc) * i(vsup) + 1.15 * i(vrp) + 0.65 * i(vrn) + 0.9 * i(vcm))",
                  f"meas tran power_w avg pdraw from={begin:.6e} to={end:.6e}"]
    lines += [f"linearize {saved}",
              f"wrdata bits.txt {saved}",
              "rusage totiter",
              ".endc"]
    return lines


#------------------------------------------------------------------------------
# Snapshot
#------------------------------------------------------------------------------

def read_snapshot(path):
    """Node voltages at the last point of a binary raw file.

    The body nodes inside the kit's devices ('#' in their names) cannot take
    an .ic; they start at zero and charge within the first time points.
    """
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing: the settle deck did not write it")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RunError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").split("\n")
    count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
    start = header.index("Variables:") + 1
    names = [line.split()[1] for line in header[start:start + count]]
    body = data[marker + len(b"Binary:\n"):]
    if len(body) % 8:
        raise RunError(f"{path}: cut short inside a value")
    values = np.frombuffer(body, dtype="<f8")
    if values.size < count or values.size % count:
        raise RunError(f"{path}: {values.size} values do not fill rows of {count}")
    last = values.reshape(-1, count)[-1]
    if not np.isfinite(last).all():
        raise RunError(f"{path}: non-finite node voltage")
    return {name: float(value) for name, value in zip(names, last)
            if name.startswith("v(") and "#" not in name}


def write_snapshot(voltages, path, card=".ic", source="the settle deck's last point"):
    """Initial conditions (or Newton's first guess) of every node."""
    lines = [f"* Generated by benches/adc_run.py from {source}."]
    lines += [f"{card} {name}={value:.10g}" for name, value in voltages.items()]
    Path(path).write_text("\n".join(lines) + "\n")


#------------------------------------------------------------------------------
# Running
#------------------------------------------------------------------------------

def write_deck(folder, name, text):
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    return folder


def slot_count():
    """Decks that fit in memory at once, over every corner that runs beside this one.

    No more than one a core: the decks are CPU-bound, and a ninth one on eight
    cores only takes time and memory from the short benches beside them."""
    text = Path("/proc/meminfo").read_text()
    total = int(re.search(r"MemTotal:\s+(\d+) kB", text).group(1)) * 1024
    return max(1, min(os.cpu_count() or 1, int((total - KEPT_MEMORY) // DECK_MEMORY)))


def deck_cost(deck):
    """Expected CPU of a deck, in clock cycles at tt_027C_1v80."""
    weight = PROCESS_WEIGHT.get(os.environ.get("SIGNOFF_PROCESS", "tt"), 1.0)
    return weight * deck.stop() / plan.PERIOD


def running_simulators(proc=Path("/proc")):
    """ngspice processes running on the machine: this bench's decks, the other
    corners' and the short benches that signoff runs beside them. A process
    that ends while it is read is not counted; a zombie is not running."""
    try:
        entries = [entry for entry in proc.iterdir() if entry.name.isdigit()]
    except OSError as error:
        raise RunError(f"{proc}: {error}")
    if not entries:
        raise RunError(f"{proc} lists no processes")
    count = 0
    for entry in entries:
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        name_start, name_end = stat.find("("), stat.rfind(")")
        if name_start < 0 or name_end < name_start:
            raise RunError(f"{entry}/stat: no process name in {stat[:60]!r}")
        state = stat[name_end + 1:].split()[:1]
        if stat[name_start + 1:name_end] == "ngspice" and state and state[0] not in ("Z", "X"):
            count += 1
    return count


def free_cores(running, cores=None):
    """Cores that no simulator holds. Sharing a core costs CPU: seventeen
    short decks run at once took 30 % more CPU than the same decks run eight
    at a time (design notes, CI scheduling over the cores)."""
    return max(0, (cores or os.cpu_count() or 1) - running)


def may_start(cost, free, waiting):
    """Longest deck first over every corner: a deck starts only while the free
    slots outnumber the decks elsewhere, started or not yet written, that are
    expected to take longer."""
    return free > sum(1 for other in waiting if other > cost)


class SlotPool:
    """One deck a slot, over every corner that signoff runs side by side.

    Each whole-converter ngspice holds about 1.8 GB, so the decks of all the
    corners share the slots under build/. Each bench lists the costs of its
    decks not yet started, and a deck waits while a longer one elsewhere
    would find no slot: the fast corner settles last, and first come first
    served left its decks waiting behind the other corners' for 15 minutes.
    """

    def __init__(self, costs=()):
        SLOTS.mkdir(parents=True, exist_ok=True)
        self.entry = SLOTS / f"waiting-{os.getpid()}"
        self.costs = list(costs)
        self.publish()

    def publish(self):
        partial = self.entry.with_name(self.entry.name + ".new")
        partial.write_text("".join(f"{cost:.3f}\n" for cost in self.costs))
        partial.replace(self.entry)

    def close(self):
        self.entry.unlink(missing_ok=True)

    def waiting_elsewhere(self):
        costs = []
        for entry in SLOTS.glob("waiting-*"):
            pid = entry.name.split("-", 1)[1]
            if entry == self.entry or not pid.isdigit() or not Path(f"/proc/{pid}").exists():
                continue
            try:
                costs += [float(line) for line in entry.read_text().split()]
            except (OSError, ValueError):
                continue
        return costs

    def take(self, cost=None):
        """A lock held while one deck runs, or None. A calibration or sine
        deck starts only on a core that no other simulator holds, so that the
        decks seldom share cores with the short benches; a deck without a cost
        (guess and settle, which every other deck of the corner waits for)
        takes any free slot. The cores are counted before any slot is locked,
        so that waiting for a core to stay free holds no other corner back."""
        if cost is not None:
            # signoff starts its next short bench within moments of the last
            # one's end: a core counts as free only if it stays free
            cores = free_cores(running_simulators())
            if cores > 0:
                time.sleep(SETTLE_SECONDS)
                cores = min(cores, free_cores(running_simulators()))
            if cores == 0:
                return None
        handles = []
        for number in range(slot_count()):
            handle = open(SLOTS / f"slot{number}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                handles.append(handle)
            except BlockingIOError:
                handle.close()
        if handles and (cost is None or may_start(cost, min(len(handles), cores), self.waiting_elsewhere())):
            slot = handles.pop(0)
        else:
            slot = None
        for handle in handles:
            handle.close()
        if slot is not None and cost is not None:
            self.costs.remove(cost)
            self.publish()
        return slot


def run_decks(pool, folders, costs=None):
    """Run ngspice in each folder side by side as slots allow; fail if any deck fails."""
    waiting = list(zip(folders, costs or [None] * len(folders)))
    running, failed = [], []

    def stop(signum, frame):
        for _, process, _ in running:
            if process.poll() is None:
                process.kill()
        pool.close()
        raise SystemExit(f"adc bench stopped by signal {signum}")

    signal.signal(signal.SIGTERM, stop)
    while waiting or running:
        while waiting:
            folder, cost = waiting[0]
            slot = pool.take(cost)
            if slot is None:
                break
            waiting.pop(0)
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder,
                                       stdout=open(folder / "deck.log", "w"), stderr=subprocess.STDOUT)
            running.append((folder, process, slot))
        for entry in list(running):
            folder, process, slot = entry
            if process.poll() is not None:
                slot.close()
                running.remove(entry)
                if process.returncode != 0:
                    failed.append(folder.name)
        time.sleep(1.0)

    for folder in folders:
        log = (folder / "deck.log").read_text(errors="replace")
        if re.search(r"(?im)^(error|.*timestep too small|.*simulation\(s\) aborted)", log):
            failed.append(folder.name)
    if failed:
        raise RunError(f"deck {', '.join(sorted(set(failed)))} failed; see its deck.log")


def log_value(folder, name):
    """A measured value from a deck's log."""
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", (Path(folder) / "deck.log").read_text(errors="replace"))
    if not match:
        raise RunError(f"{folder}: no {name} in deck.log")
    return float(match.group(1))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # calibration and sine decks, longest first, listed in the pool from the start
    decks = sorted(plan.decks(), key=lambda deck: -deck.stop())
    costs = [deck_cost(deck) for deck in decks]
    pool = SlotPool(costs)
    try:
        run(folder, header, netlist, pool, decks, costs)
    finally:
        pool.close()


def run(folder, header, netlist, pool, decks, costs):
    # free operating point as the first guess, then settle from the OTA start
    # points and take every node's voltage
    guess = write_deck(folder, GUESS.name, deck_text(GUESS, header, netlist, 0.0, guess_analysis()))
    run_decks(pool, [guess])
    settle = write_deck(folder, SETTLE.name, deck_text(SETTLE, header, netlist, 0.0, settle_analysis()))
    voltages = read_snapshot(guess / "operating_point.raw")
    write_snapshot({name: value for name, value in voltages.items() if name not in OTA_START},
                   settle / "guess.spice", ".nodeset", "the free operating point")
    run_decks(pool, [settle])
    write_snapshot(read_snapshot(settle / "snapshot.raw"), folder / "snapshot.spice")
    sample_delay = log_value(settle, "sample_fall") - (plan.SETTLE_CYCLES - 1) * plan.PERIOD

    # calibration and sine decks side by side from the snapshot
    folders = [write_deck(folder, deck.name, deck_text(deck, header, netlist, plan.SNAPSHOT,
                                                       deck_analysis(deck), sample_delay))
               for deck in decks]
    run_decks(pool, folders, costs)

    power = [log_value(folder / deck.name, "power_w") * len(deck.samples) for deck in decks if deck.samples]
    figures = analyse_run(folder, float(os.environ.get("SIGNOFF_VDD", "1.8")))
    figures["power_mw"] = 1e3 * sum(power) / plan.SAMPLES
    figures["sample_delay_ns"] = sample_delay * 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, WaveError, KeyError, ValueError) as error:
        print(f"adc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
