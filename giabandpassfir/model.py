"""Driver of the real-number SystemVerilog model of the modulator, run in Icarus Verilog."""

import dataclasses
import datetime
import hashlib
import json
import math
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import loop, sndr
from .decks import BENCH_SETTLE_CYCLES, PERIOD, RESET_CYCLES, TONE

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "giabandpassfir_model.sv", ROOT / "model" / "giabandpassfir_bench.sv",
           ROOT / "rtl" / "taps.sv")
TOP = "giabandpassfir_bench"
RELEASE_CYCLES = 16
SETTLE_CYCLES = 1024

# One settled record takes about 3.6 s of vvp. Sixteen phases on four runs at once take
# about 17 s, and the bench's ngspice runs take the rest of its minutes.
WORKERS = 4

# vvp reports some run-time faults on its output and still exits with 0
FAULT = re.compile(r"^\s*(VVP ERROR|ERROR|FATAL|error|Error)", re.MULTILINE)


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Loop coefficients and circuit errors, in the units of loop.simulate."""

    input_gain: float = float(loop.SINC_QUARTER)
    detuning: float = 0.0
    quality: float = math.inf
    k0: float = float(loop.FOUR_K0)
    fast: tuple = tuple(float(value) for value in loop.FOUR_FAST)
    fir_gains: tuple = (1.0, 1.0, 1.0, 1.0)
    offset: float = 0.0
    limit: float = 1e6
    noise_rms: float = 0.0
    jitter_rms: float = 0.0
    seed: int = 1
    release: int = RELEASE_CYCLES


def plain(parameters=Parameters()):
    """The same circuit run as the plain NRZ loop, one tap of level +-1 and one fast tap at sample 2."""
    return dataclasses.replace(parameters, k0=float(loop.PLAIN_K0), fast=(float(loop.PLAIN_FAST[0]), 0.0, 0.0, 0.0),
                               fir_gains=(4.0, 0.0, 0.0, 0.0))


def parameters_from_json(path):
    """Parameters from a JSON object that gives every field once, fast and fir_gains as lists of four."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: unreadable parameters: {error}") from error
    if not isinstance(data, dict):
        raise ValueError(f"{path}: parameters must be a JSON object")
    names = {field.name for field in dataclasses.fields(Parameters)}
    missing, unknown = names - data.keys(), data.keys() - names
    if missing or unknown:
        raise ValueError(f"{path}: missing {sorted(missing)}, unknown {sorted(unknown)}")

    def number(name, value):
        # bool is an int in Python, and json gives true and false as bools
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{path}: {name} must be a number, not {value!r}")
        if math.isnan(value) or (math.isinf(value) and name != "quality"):
            raise ValueError(f"{path}: {name} must be finite, not {value}")
        return float(value)

    values = {}
    for name, value in data.items():
        if name in ("fast", "fir_gains"):
            if not isinstance(value, list) or len(value) != 4:
                raise ValueError(f"{path}: {name} must be a list of four numbers, not {value!r}")
            values[name] = tuple(number(name, item) for item in value)
        elif name in ("seed", "release"):
            if isinstance(value, bool) or not isinstance(value, int):
                raise ValueError(f"{path}: {name} must be a whole number, not {value!r}")
            values[name] = value
        else:
            values[name] = number(name, value)
    parameters = Parameters(**values)
    settings(1, parameters, Tone())
    return parameters


@dataclass(frozen=True)
class Tone:
    """Input amplitude (full scale 1), frequency in units of fs and phase (rad) at t = 0."""

    amplitude: float = sndr.AMPLITUDE
    frequency: float = sndr.TONE
    phase: float = 0.0


def settings(count, parameters, tone):
    """The name and value lines of the model's parameter file."""
    if len(parameters.fast) != 4 or len(parameters.fir_gains) != 4:
        raise ValueError("the model has four fast-path taps and four FIR taps")
    for name, value in (("count", count), ("seed", parameters.seed), ("release", parameters.release)):
        if not isinstance(value, (int, np.integer)) or not 0 <= value < 2 ** 31:
            raise ValueError(f"{name} must be a whole number from 0 to 2^31 - 1, not {value!r}")
    if count < 1 or parameters.release < 1:
        raise ValueError("count and release must be at least 1")

    values = {"count": count, "amplitude": tone.amplitude, "frequency": tone.frequency, "phase": tone.phase,
              "input_gain": parameters.input_gain, "detuning": parameters.detuning,
              "quality": parameters.quality, "k0": parameters.k0, "offset": parameters.offset,
              "limit": parameters.limit, "noise_rms": parameters.noise_rms,
              "jitter_rms": parameters.jitter_rms, "seed": parameters.seed, "release": parameters.release}
    values |= {f"fast{k}": value for k, value in enumerate(parameters.fast)}
    values |= {f"fir_gain{k}": value for k, value in enumerate(parameters.fir_gains)}

    lines = []
    for name, value in values.items():
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} {int(value)}")
            continue
        value = float(value)
        if math.isnan(value) or (math.isinf(value) and name != "quality"):
            raise ValueError(f"{name} must be finite, not {value}")
        lines.append(f"{name} {value!r}")
    return "\n".join(lines) + "\n"


def compile_model(folder):
    """Compile the model and the register once into folder, named by a hash of the sources."""
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise ModelError("iverilog is not on PATH")
    digest = hashlib.sha256()
    for source in SOURCES:
        digest.update(source.read_bytes())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"giabandpassfir_model_{digest.hexdigest()[:12]}.vvp"
    if target.exists():
        return target

    # compile to a private name first so that a parallel run never reads half a file
    partial = Path(tempfile.mkstemp(dir=folder, suffix=".vvp")[1])
    result = subprocess.run([compiler, "-g2012", "-s", TOP, "-o", str(partial), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or partial.stat().st_size == 0:
        partial.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed: {(result.stderr or result.stdout).strip()[:2000]}")
    partial.replace(target)
    return target


def read_bits(path, count):
    """The model's bitstream file, exactly count lines of 1 or -1."""
    lines = Path(path).read_text().split()
    if len(lines) != count:
        raise ModelError(f"{path}: {len(lines)} bits, expected {count}")
    bad = [line for line in lines if line not in ("1", "-1")]
    if bad:
        raise ModelError(f"{path}: unreadable bits {bad[:3]}")
    return np.array([int(line) for line in lines], float)


def execute(text, count, folder="build/model"):
    """Bits of the compiled model run on the text of a parameter file that asks for count bits."""
    program = compile_model(folder)
    runner = shutil.which("vvp")
    if runner is None:
        raise ModelError("vvp is not on PATH")

    work = Path(tempfile.mkdtemp(dir=program.parent, prefix="run-"))
    (work / "parameters.txt").write_text(text)
    result = subprocess.run([runner, "-n", str(program), f"+params={work / 'parameters.txt'}",
                             f"+bits={work / 'bits.txt'}"], capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or FAULT.search(output):
        raise ModelError(f"vvp failed in {work} (exit {result.returncode}): {output.strip()[:2000]}")
    if not (work / "bits.txt").exists():
        raise ModelError(f"vvp wrote no bits in {work}")
    bits = read_bits(work / "bits.txt", count)
    shutil.rmtree(work)
    return bits


def run(count, parameters=Parameters(), tone=Tone(), folder="build/model"):
    """Bits of count cycles, the first decided at the release edge, t = parameters.release T.

    Bit n is the comparator decision at the rising edge t = (release + n) T. The tone is
    amplitude cos(2 pi frequency t + phase) with t = 0 at the first rising edge, so bit n
    equals bit n of loop.simulate with phase + 2 pi frequency release and reset_bit = -1.
    """
    return execute(settings(count, parameters, tone), count, folder)


def bench_record(count, parameters, folder):
    """The model beside the modulator bench: bits and sampling instants of its record of count cycles.

    The bench's source is a -6 dBFS sine, and DOUT read at a rising edge holds the decision
    of the edge before, so the record starts one bit before BENCH_SETTLE_CYCLES.
    """
    tone = Tone(amplitude=10 ** (-6 / 20), frequency=TONE * PERIOD, phase=-math.pi / 2)
    bits = run(BENCH_SETTLE_CYCLES + count, parameters, tone, folder)
    instants = (RESET_CYCLES + BENCH_SETTLE_CYCLES) * PERIOD + PERIOD * np.arange(count)
    return bits[BENCH_SETTLE_CYCLES - 1:BENCH_SETTLE_CYCLES - 1 + count], instants


def settled(parameters=Parameters(), tone=Tone(), folder="build/model"):
    """The record of sndr.RECORD bits that follows SETTLE_CYCLES of settling."""
    return run(SETTLE_CYCLES + sndr.RECORD, parameters, tone, folder)[SETTLE_CYCLES:]


def worst_sndr(parameters=Parameters(), phases=sndr.PHASES, amplitude=sndr.AMPLITUDE, folder="build/model",
               workers=WORKERS):
    """Worst SNDR (dB) of the test tone over the input phases, with the figure of each phase."""
    bits = records([(parameters, Tone(amplitude, phase=phase)) for phase in phases], folder, workers)
    return sndr.worst_over_phases(dict(zip(phases, bits)).__getitem__, phases)


def records(cases, folder="build/model", workers=WORKERS):
    """Settled records of every (parameters, tone) case, on at most workers runs of vvp at once."""
    compile_model(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda case: settled(*case, folder), cases))


def chosen(path=None):
    """Parameters of a JSON file, or the design parameters without one, and the words that name them."""
    if path is None:
        return Parameters(), "the design parameters"
    # a bench's file is named by its run folder, which is the corner
    path = Path(path)
    name = path.parent.name if path.name == "parameters.json" else path.name
    return parameters_from_json(path), f"the parameters of {name}"


def provenance():
    """Commit of the work tree, marked when it holds changes outside the generated plots, and today's date."""
    def git(*command):
        result = subprocess.run(["git", "-C", str(ROOT), *command], capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"git {' '.join(command)} failed: {result.stderr.strip()}")
        return result.stdout.strip()
    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/plots"):
        commit += " with uncommitted changes"
    return commit, datetime.date.today().isoformat()
