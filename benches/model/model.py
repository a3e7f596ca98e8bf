#!/usr/bin/env python3
"""Model bench: block runs, model parameters, the model in Icarus and the transistor wake-ups."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import peak, peak_error_mv, read_wave, wake_error, wake_time  # noqa: E402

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

# EN of the wake-up benches at mid-supply
T_ENABLE = 1.006e-6

# Pass current table of the iv run, every 0.15 V of gate drive from 0 to 3 V
PASS_POINTS = 21

# The bench runs its decks side by side, at most this many at once, since signoff runs the other
# benches and corners on the same cores.
PARALLEL = 3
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
    while sum(process.poll() is None for process in RUNNING) >= PARALLEL:
        time.sleep(0.2)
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
    """Block runs, side by side, then the amplifier output and follower run with the follower
    current of the currents run."""
    decks = {
        "bias": ("t_bias",),
        "currents": ("i_tail_light", "i_tail_heavy", "i_tail_light_boost", "i_tail_boost", "track_tail",
                     "track_tail_boost", "i_sink_light", "i_sink_heavy", "i_sink_light_boost", "i_sink_boost",
                     "track_sink", "i_fol_light", "i_fol_heavy", "i_fol_light_boost", "i_fol_boost", "track_fol"),
        "iv": ("sense_ratio", "c_gate", "r_preload", *(f"pass_i_{k}" for k in range(PASS_POINTS))),
        "ea": ("v_lin", "ea_i_sat", "i_sat_boost", "v_top"),
        "release": ("sr_release", "t_hold"),
        "slew": ("rload_heavy", "vreg_heavy"),
        "light": ("rload_light", "vreg_light"),
        "pass": ("r_heavy", "r_light", "v_gate_min"),
        "window": ("v_pg_fall", "v_pg_rise", "v_pg_high", "v_pg_high_fall", "t_cmp", "i_clamp", "v_clamp"),
        "sup": ("t_sup", "v_lock_rise", "v_lock_fall"),
        "soft": ("t_soft",),
    }

    runs = {name: simulate(BENCH / f"{name}.sp", env, wanted=wanted) for name, wanted in decks.items()}
    found = figures(runs.pop("currents"))
    buf = simulate(BENCH / "buf.sp", env, {"i_fol": found["i_fol_heavy"]},
                   ("c1_heavy", "c1_light", "v_plate", "v_shift", "cc"))
    for run in (*runs.values(), buf):
        found.update(figures(run))

    # The release's slew holds the whole amplifier output node, the buffer's run the buffer alone.
    # The difference is the amplifier's own share, which the light range has too.
    c1_heavy = found["i_sat_boost"] / found["sr_release"]
    c1_light = found["c1_light"] + c1_heavy - found["c1_heavy"]
    values = {
        "T_BIAS": found["t_bias"],
        "I_TAIL_LIGHT": found["i_tail_light"],
        "I_TAIL_HEAVY": found["i_tail_heavy"],
        "I_TAIL_LBOOST": found["i_tail_light_boost"],
        "I_TAIL_BOOST": found["i_tail_boost"],
        "TRACK_TAIL": found["track_tail"],
        "TRACK_TAIL_BOOST": found["track_tail_boost"],
        "I_FOL_LIGHT": found["i_fol_light"],
        "I_FOL_HEAVY": found["i_fol_heavy"],
        "I_FOL_LBOOST": found["i_fol_light_boost"],
        "I_FOL_BOOST": found["i_fol_boost"],
        "TRACK_FOL": found["track_fol"],
        "I_SINK_LIGHT": found["i_sink_light"],
        "I_SINK_HEAVY": found["i_sink_heavy"],
        "I_SINK_LBOOST": found["i_sink_light_boost"],
        "I_SINK_BOOST": found["i_sink_boost"],
        "TRACK_SINK": found["track_sink"],
        "SAT_TAIL": found["ea_i_sat"] / found["i_tail_heavy"],
        "SAT_SINK": found["i_sat_boost"] / found["i_sink_boost"],
        "SENSE_RATIO": found["sense_ratio"],
        "V_LIN": found["v_lin"],
        "T_HOLD": max(found["t_hold"], 0.0),
        "T_SOFT": found["t_soft"],
        "C1_HEAVY": c1_heavy,
        "C1_LIGHT": c1_light,
        "V_PLATE": found["v_plate"],
        "C_CC": found["cc"],
        "V_TOP": found["v_top"],
        "V_SHIFT": found["v_shift"],
        "C_GATE": found["c_gate"],
        "V_GATE_MIN": found["v_gate_min"],
        "R_HEAVY": found["r_heavy"],
        "R_LIGHT": found["r_light"],
        "VREG_LIGHT": found["vreg_light"],
        "RLOAD_LIGHT": found["rload_light"],
        "VREG_HEAVY": found["vreg_heavy"],
        "RLOAD_HEAVY": found["rload_heavy"],
        "PG_FALL": found["v_pg_fall"] / found["vreg_heavy"],
        "PG_RISE": found["v_pg_rise"] / found["vreg_heavy"],
        "T_CMP": found["t_cmp"],
        "R_PRELOAD": found["r_preload"],
    }
    values.update({
        "PG_HIGH": found["v_pg_high"] / found["vreg_heavy"],
        "PG_HIGH_FALL": found["v_pg_high_fall"] / found["vreg_heavy"],
        "I_CLAMP": found["i_clamp"],
        "V_CLAMP": max(found["v_clamp"], 1e-3),
        "T_SUP": found["t_sup"],
        "V_LOCK_RISE": found["v_lock_rise"],
        "V_LOCK_FALL": found["v_lock_fall"],
    })
    values.update({f"PASS_I_{k}": found[f"pass_i_{k}"] for k in range(PASS_POINTS)})
    return values


def model_run(env, values, name, vin, range_value, load, v_start, stop):
    """One run of the model in Icarus under a transistor bench's stimulus, returning its output."""
    folder = Path(env["SIGNOFF_DIR"]) / f"model_{name}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "params.txt").write_text("".join(f"{key} {value:.6e}\n" for key, value in values.items()))
    image = folder / "wake_tb.vvp"
    sources = [ROOT / "rtl/insera_seq.sv", ROOT / "rtl/insera_ldo_model.sv", BENCH / "wake_tb.sv"]
    for command in (["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                    ["vvp", "-n", str(image), f"+insera_params={folder / 'params.txt'}", f"+vin={vin}",
                     f"+range={range_value}", f"+load={load}", f"+vstart={v_start}", f"+stop={stop}",
                     f"+wave={folder / 'wave.txt'}"]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (folder / "run.log").open("a").write(output)
        if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
            fail(f"{command[0]} failed, see {folder / 'run.log'}")
    if f"insera_ldo_model: {len(values)} parameters from" not in output:
        fail(f"the model did not read the {len(values)} parameters, see {folder / 'run.log'}")
    return read_wave(folder / "wave.txt")


def main():
    parser = argparse.ArgumentParser(description=__doc__, allow_abbrev=False)
    parser.add_argument("--model-only", action="store_true",
                        help="block runs and the model alone, without the transistor wake-ups")
    arguments = parser.parse_args()

    env = environment()
    vin = env["SIGNOFF_VDD"]
    values = parameters(env)
    circuits = {}
    if not arguments.model_only:
        circuits = {
            "wake_light": simulate(BENCH / "wake_light.sp", env, wanted=("t_wake_light",)),
            "wake": simulate(BENCH / "wake.sp", env, wanted=("t_wake",)),
            "precharged": simulate(BENCH / "precharged.sp", env, wanted=("v_peak",)),
        }
    try:
        times, vout = model_run(env, values, "wake", vin, 1, 1e-3, 0.0, 6e-6)
        t_model = wake_time(times, vout, T_ENABLE, 5e-6, 6e-6) * 1e6
        times, vout = model_run(env, values, "wake_light", vin, 0, 10e-6, 0.0, 20e-6)
        t_light_model = wake_time(times, vout, T_ENABLE, 18e-6, 20e-6) * 1e6
        times, vout = model_run(env, values, "precharged", vin, 1, 1e-3, 3.0, 12e-6)
        peak_model = peak(times, vout, 1e-6, 12e-6)
    except ValueError as error:
        fail(str(error))

    for name, value in values.items():
        print(f"parameter {name} {value:.4e}")
    print(f"t_wake_model = {t_model:.4f}")
    print(f"t_wake_light_model = {t_light_model:.4f}")
    print(f"peak_precharged_model = {peak_model:.4f}")
    if arguments.model_only:
        return

    t_circuit = figures(circuits["wake"])["t_wake"]
    t_light_circuit = figures(circuits["wake_light"])["t_wake_light"]
    peak_circuit = figures(circuits["precharged"])["v_peak"]
    print(f"t_wake_circuit = {t_circuit:.4f}")
    print(f"wake_err = {wake_error(t_model, t_circuit):.3f}")
    print(f"t_wake_light_circuit = {t_light_circuit:.4f}")
    print(f"wake_light_err = {wake_error(t_light_model, t_light_circuit):.3f}")
    print(f"peak_precharged_circuit = {peak_circuit:.4f}")
    print(f"peak_precharged_err_mv = {peak_error_mv(peak_model, peak_circuit):.1f}")


if __name__ == "__main__":
    main()
