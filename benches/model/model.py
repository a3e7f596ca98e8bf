#!/usr/bin/env python3
"""Model bench: block runs, model parameters, the model in Icarus and the transistor wake-up."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import read_wave, wake_error, wake_time  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches/model"
SEQUENCER_IMAGE = "$ROOT/build/rtl/insera_seq.vvp"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

# EN of the wake-up bench at mid-supply
T_ENABLE = 1.006e-6

RUNNING = []


def fail(message):
    for process in RUNNING:
        process.kill()
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"{', '.join(missing)} not set: run by signoff")
    return {name: os.environ[name] for name in names}


def expand(text, folder):
    """The deck with $ROOT resolved, the files it includes from the project inlined, and the
    sequencer image linked in lower case, since ngspice lowers the case of sim_args."""
    if SEQUENCER_IMAGE in text:
        link = folder / "seq_rtl.vvp"
        if not link.exists():
            link.symlink_to(ROOT / "build/rtl/insera_seq.vvp")
        text = text.replace(SEQUENCER_IMAGE, "seq_rtl.vvp")
    lines = []
    for line in text.split("\n"):
        if line.lower().startswith(".include $root/"):
            included = ROOT / line.split(None, 1)[1].strip()[len("$ROOT/"):]
            lines.append(expand(included.read_text(), folder))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def simulate(deck, env, params=None, wanted=()):
    """Runs one deck with the corner's header and cells, and returns its printed figures."""
    folder = Path(env["SIGNOFF_DIR"]) / deck.stem
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    title, body = deck.read_text().split("\n", 1)
    lines = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".param {name}={value:.6e}" for name, value in (params or {}).items()]
    (folder / "run.sp").write_text("\n".join(lines) + "\n" + expand(body, folder))
    (folder / ".spiceinit").write_text(SPICEINIT)
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=open(folder / "run.log", "w"),
                               stderr=subprocess.STDOUT)
    RUNNING.append(process)
    return process, folder, tuple(wanted)


def figures(run):
    process, folder, wanted = run
    if process.wait() != 0:
        fail(f"ngspice failed on {folder.name} (status {process.returncode}), see {folder / 'run.log'}")
    found = {}
    for line in (folder / "run.log").read_text(errors="replace").split("\n"):
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"{folder.name} printed {line.strip()!r}")
    for name in wanted:
        if name not in found or not math.isfinite(found[name]):
            fail(f"{folder.name} did not print {name}, see {folder / 'run.log'}")
    return found


def parameters(env):
    """Block runs, side by side: bias, loop in each configuration, hand-over, pass device,
    comparator, then the gate with the slew run's rate."""
    decks = {
        "bias": ("t_bias",),
        "slew": ("sr_boost", "sr_normal", "tau_heavy", "tau_heavy_10m", "rload_heavy", "vreg_heavy"),
        "light": ("tau_light", "rload_light", "vreg_light"),
        "handover": ("handover_drop", "handover_rise"),
        "pass": ("r_heavy", "r_light"),
        "pgcomp": ("v_pg_fall", "v_pg_rise", "t_cmp"),
    }
    runs = {name: simulate(BENCH / f"{name}.sp", env, wanted=wanted) for name, wanted in decks.items()}
    found = figures(runs.pop("slew"))

    # The gate delay is taken to the start of a ramp at the boosted slew
    gate = simulate(BENCH / "gate.sp", env, {"sr_boost": found["sr_boost"]}, ("t_gate",))
    for run in (*runs.values(), gate):
        found.update(figures(run))

    return {
        "T_BIAS": found["t_bias"],
        "T_GATE": found["t_gate"],
        "SR_BOOST": found["sr_boost"],
        "SR_NORMAL": found["sr_normal"],
        "TAU_HEAVY": found["tau_heavy"],
        "TAU_HEAVY_10M": found["tau_heavy_10m"],
        "TAU_LIGHT": found["tau_light"],
        "R_HEAVY": found["r_heavy"],
        "R_LIGHT": found["r_light"],
        "VREG_LIGHT": found["vreg_light"],
        "RLOAD_LIGHT": found["rload_light"],
        "VREG_HEAVY": found["vreg_heavy"],
        "RLOAD_HEAVY": found["rload_heavy"],
        "HANDOVER_DROP": found["handover_drop"],
        "HANDOVER_RISE": found["handover_rise"],
        "PG_FALL": found["v_pg_fall"] / found["vreg_heavy"],
        "PG_RISE": found["v_pg_rise"] / found["vreg_heavy"],
        "T_CMP": found["t_cmp"],
    }


def model_wake(env, values):
    """The model under the wake-up bench's stimulus in Icarus, and its wake-up time."""
    folder = Path(env["SIGNOFF_DIR"]) / "model"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "params.txt").write_text("".join(f"{name} {value:.6e}\n" for name, value in values.items()))
    image = folder / "wake_tb.vvp"
    sources = [ROOT / "rtl/insera_seq.sv", ROOT / "rtl/insera_ldo_model.sv", BENCH / "wake_tb.sv"]
    for command in (["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                    ["vvp", "-n", str(image), f"+insera_params={folder / 'params.txt'}",
                     f"+vin={env['SIGNOFF_VDD']}", f"+wave={folder / 'wave.txt'}"]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (folder / "run.log").open("a").write(output)
        if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
            fail(f"{command[0]} failed, see {folder / 'run.log'}")
    if f"insera_ldo_model: {len(values)} parameters from" not in output:
        fail(f"the model did not read the {len(values)} parameters, see {folder / 'run.log'}")
    times, vout = read_wave(folder / "wave.txt")
    return wake_time(times, vout, T_ENABLE, 5e-6, 6e-6)


def main():
    env = environment()
    circuit = simulate(BENCH / "wake.sp", env, wanted=("t_wake",))
    try:
        values = parameters(env)
        t_model = model_wake(env, values) * 1e6
    except ValueError as error:
        fail(str(error))
    t_circuit = figures(circuit)["t_wake"]

    for name, value in values.items():
        print(f"parameter {name} {value:.4e}")
    print(f"t_wake_model = {t_model:.4f}")
    print(f"t_wake_circuit = {t_circuit:.4f}")
    print(f"wake_err = {wake_error(t_model, t_circuit):.3f}")


if __name__ == "__main__":
    main()
