"""Block simulations that give the model its parameters at one corner and sample."""

import concurrent.futures
import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from nanotest import bitstream, model
from nanotest.bitstream import environment

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
PARALLEL = 2
STEP_WINDOW = {True: 400e-9, False: 1.2e-6}
STEPS = (1.6, -0.8, -1.2)
STEP_START = 30e-9
RANGE_GAIN_DROP = 10

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|interrupted due to error|"
                    r"[Tt]imestep too small|Unable to open|no such command", re.M)


class SimulationError(RuntimeError):
    pass


class ParseError(ValueError):
    pass


def header_text(folder=None):
    """The corner's models, temperature, seed and parameters.

    A post of a deck bench finds no file at $SIGNOFF_HEADER, so the lines in front of the
    cells in that run's own deck stand in for it.
    """
    path = Path(os.environ.get("SIGNOFF_HEADER", ""))
    if path.is_file():
        return path.read_text()
    deck = Path(folder or os.environ.get("SIGNOFF_DIR", ".")) / "run.sp"
    if not deck.is_file():
        raise SimulationError(f"neither $SIGNOFF_HEADER ({path}) nor {deck} exists")
    lines = deck.read_text().split("\n")
    if ".include cells.spice" not in lines:
        raise SimulationError(f"{deck} does not include cells.spice, so its header cannot be found")
    return "\n".join(line for line in lines[1:lines.index(".include cells.spice")] if not line.startswith(".param vin_dc"))


def netlist_path():
    path = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not path.is_file():
        raise SimulationError(f"$SIGNOFF_NETLIST ({path}) is not a file")
    return path


def write_deck(name, folder, header, netlist, parameters=None):
    """The deck benches/model/NAME.sp in its own folder, with the corner's header and cells."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header + "\n")
    text = (DECKS / f"{name}.sp").read_text()
    text = text.replace("@HEADER@", str(folder / "header.spice")).replace("@NETLIST@", str(netlist))
    text = text.replace("@ROOT@", str(ROOT))
    for key, value in (parameters or {}).items():
        text, count = re.subn(rf"(?m)^\.param {key}=\S+$", f".param {key}={value}", text)
        if count != 1:
            raise ValueError(f"deck {name} has no single .param {key}")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def simulate(deck):
    """Run one deck on one thread in its folder. Any ngspice error is a failed simulation."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    settings = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle, stderr=subprocess.STDOUT,
                              env=settings, timeout=900)
    text = log.read_text(errors="replace")
    found = _ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{deck.name}: {reason}; see {log}")
    return text


def shared(inputs, compute, folder=ROOT / "build" / "cache"):
    """compute(), or what it returned for the same inputs in an earlier run.

    Runs at one corner that need the same block figures wait for the first of them rather
    than simulate the same decks again. inputs must hold every text that the figures
    depend on (header, cells, decks and their parameters).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    key = hashlib.sha256("\0".join(inputs).encode()).hexdigest()[:24]
    stored = folder / f"{key}.json"
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.is_file():
            try:
                return json.loads(stored.read_text()), True
            except json.JSONDecodeError as error:
                raise ParseError(f"{stored} is not readable: {error}") from None
        found = compute()
        partial = stored.with_suffix(".part")
        partial.write_text(json.dumps(found))
        partial.replace(stored)
        return found, False


def simulate_all(decks):
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        return list(pool.map(simulate, decks))


def values(text, names):
    """The printed `name = number` lines of a log. A missing or garbled one is an error."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S*)\s*$", text)
        if not lines:
            raise ParseError(f"no line '{name} = number' in the log")
        if not re.fullmatch(_NUMBER, lines[-1]):
            raise ParseError(f"'{name} = {lines[-1]}' is not a number")
        found[name] = float(lines[-1])
        if not math.isfinite(found[name]):
            raise ParseError(f"'{name} = {lines[-1]}' is not finite")
    return found


def table(path):
    """Columns of a wrdata file by vector name. A name given twice is a complex vector."""
    path = Path(path)
    try:
        with open(path) as handle:
            names = handle.readline().lower().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise ParseError(f"{path}: {error}") from None
    if not names or data.size == 0 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ParseError(f"{path}: {len(names)} names over rows of {data.shape[1] if data.size else 0} finite values expected")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, []).append(data[:, index])
    return {name: parts[0] if len(parts) == 1 else parts[0] + 1j * parts[1] for name, parts in columns.items()}


def output_range(folder, stage):
    """Largest differential output at which the incremental gain is still a tenth of its value at zero, V."""
    reach = []
    for direction in ("up", "down"):
        data = table(Path(folder) / f"range_ota{stage}_{direction}.dat")
        output = data["v(outp_{})".format("ab"[stage - 1])] - data["v(outn_{})".format("ab"[stage - 1])]
        differential = data["v(inp_{})".format("ab"[stage - 1])] - data["v(inn_{})".format("ab"[stage - 1])]
        if output.size < 3:
            raise ParseError(f"range sweep {direction} of OTA{stage} has {output.size} points")
        gain = np.abs(np.diff(output) / np.where(np.diff(differential) == 0, np.nan, np.diff(differential)))
        gain = np.nan_to_num(gain, nan=0.0)
        falling = np.flatnonzero(gain < gain[0] / RANGE_GAIN_DROP)
        last = falling[0] if falling.size else gain.size
        reach.append(float(np.max(np.abs(output[:last + 1]))))
    return min(reach)


def noise_density(folder):
    """White density (V^2/Hz) and flicker coefficient K of K/f (V^2), input-referred and differential.

    ngspice has no periodic noise analysis, so these come from .noise at the operating point
    of the phase-2 network and are an estimate.
    """
    gain = table(Path(folder) / "gain_ota1.dat")
    noise = table(Path(folder) / "noise_ota1.dat")
    frequency = np.real(gain["frequency"])
    transfer = np.abs((gain["v(outp_a)"] - gain["v(outn_a)"]) / (gain["v(inp_a)"] - gain["v(inn_a)"]))
    spectrum = np.real(noise["onoise_spectrum"]) / np.interp(np.real(noise["frequency"]), frequency, transfer)
    density = spectrum ** 2
    at = np.real(noise["frequency"])
    white = float(np.interp(1e6, at, density))
    flicker = max(float(np.interp(1e3, at, density)) - white, 0.0) * 1e3
    return white, flicker


def ota(folder):
    """DC gains, OTA1 offset, output ranges and noise of both OTAs in one mode."""
    log = (Path(folder) / "ota.log").read_text(errors="replace")
    found = values(log, ["ota1_gain_db", "ota2_gain_db", "ota1_offset_mv", "ota2_offset_mv", "ota1_cm_error_mv", "ota2_cm_error_mv"])
    if (Path(folder) / "range_ota1_up.dat").exists():
        found["ota1_range_v"] = output_range(folder, 1)
        found["ota2_range_v"] = output_range(folder, 2)
        white, flicker = noise_density(folder)
        found["ota1_white_nv"] = math.sqrt(white) * 1e9
        found["ota1_flicker_v2"] = flicker
    return found


def capacitors(folder):
    return values((Path(folder) / "capacitors.log").read_text(errors="replace"), ["cs1_pf", "ci1_pf"])


def step_times(folder, fast=True):
    """Size (V) and settling time to 0.1 % (s) of each bottom-plate step of the first integrator.

    A step that never comes within 0.1 % counts the whole window, so a slow circuit still
    gives a figure.
    """
    data = bitstream.read_table(Path(folder) / "step.dat")
    time = data["time"]
    output = data["v(outp)"] - data["v(outn)"]
    window = STEP_WINDOW[fast]
    sizes, times = [], []
    for index in range(len(STEPS)):
        edge = STEP_START + index * window + 1e-9
        inside = (time >= edge) & (time <= edge + window - 1e-9)
        if np.count_nonzero(inside) < 10:
            raise ParseError(f"step {index + 1} has too few points in step.dat")
        start = float(np.interp(edge - 2e-9, time, output))
        end = float(output[inside][-1])
        size = end - start
        error = np.abs(output[inside] - end)
        outside = np.flatnonzero(error > 1e-3 * abs(size))
        if outside.size == 0:
            settled_at = 0.0
        elif outside[-1] + 1 >= np.count_nonzero(inside):
            settled_at = window
        else:
            settled_at = float(time[inside][outside[-1] + 1] - edge)
        sizes.append(size)
        times.append(max(settled_at, 1e-12))
    return sizes, times


def cycles(folder, vref, period=model.FAST_PERIOD):
    """DC error referred to the input (V), first integrator's coefficient and stimulus gain.

    The output is read in phase 1 of each cycle after release. With zero input and an
    alternating bit it moves by a1 (e - y vref) a cycle, so each pair of cycles adds 2 a1 e.
    The last four pairs are used, after the bias and the common-mode loop have settled.
    """
    data = bitstream.read_table(Path(folder) / "cycles.dat")
    time = data["time"]
    logic = float(np.max(data["v(clk)"]))
    rises = bitstream.crossings(time, data["v(clk)"], logic / 2, True)
    releases = bitstream.crossings(time, data["v(rst)"], logic / 2, False)
    if releases.size != 1:
        raise ParseError(f"rst falls {releases.size} times in cycles.dat; once is expected")
    rises = rises[rises > releases[0] - period / 2]
    reads = rises + period / 4
    reads = reads[reads < time[-1]]
    output = bitstream.sample(time, data["v(v1p)"] - data["v(v1n)"], reads)
    test = bitstream.sample(time, data["v(test)"], reads) > logic / 2
    bits = np.where(bitstream.sample(time, data["v(y)"], reads) > logic / 2, 1.0, -1.0)

    analog = np.flatnonzero(~test)
    if analog.size < 9:
        raise ParseError(f"only {analog.size} analog cycles after release in cycles.dat")
    steps = np.diff(output[analog])
    coefficient = float(np.mean(np.abs(steps[1:]))) / vref
    pairs = output[analog[-1]] - output[analog[-9]]
    error = pairs / 8 / coefficient

    found = {"a1": coefficient, "input_error_v": error, "stimulus_gain": math.nan}
    tested = np.flatnonzero(test)
    if tested.size >= 5:
        moves = np.diff(output[tested[0]:tested[0] + 5])
        up = moves[0] + moves[1]
        down = moves[2] + moves[3]
        found["stimulus_gain"] = 1 + (up - down) / (4 * coefficient * vref)
    return found


def comparator(folder):
    """Offset and hysteresis, mV at v2."""
    return values((Path(folder) / "comparator.log").read_text(errors="replace"), ["offset_mv", "hysteresis_mv"])
