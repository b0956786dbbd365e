"""Core model bench: block runs, parameters, and the wake-up of model and transistors."""

import re
import subprocess
import sys
from pathlib import Path

from measure import model as extract
from measure import post, waves
from measure.command import FAILED, BenchError, environment
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "ldo_core.osdi"
SEQUENCER = ROOT / "build" / "wake_seq.vvp"
VREF = 0.6
RATIO = 2.0

# Heavy load of model/loop.sp, at which ugf_heavy is taken
I_HEAVY = 1e-3

# Timing of each deck, in seconds
TIMES = {
    "regulation": {"t_bias_on": 25e-6, "t_loop_on": 41e-6, "t_step": 900e-6, "t_stop": 980e-6},
    "limit": {"t_bias_on": 25e-6, "t_loop_on": 41e-6, "t_raise": 70e-6, "t_stop": 110e-6},
    "pg": {"t_up": 100e-6, "t_top": 700e-6, "t_down": 750e-6, "t_bottom": 1350e-6, "t_fast": 1400e-6, "t_stop": 1450e-6},
    "wake": {"t_enable": 25e-6, "t_stop": 200e-6},
    "loop": {},
    "trimsweep": {"t_bias_on": 25e-6, "t_loop_on": 41e-6, "t_first": 400e-6, "t_code": 40e-6},
}
LOADS = ("light", "heavy")

def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def model_core(parameters, folder):
    """ldo_core as one instance of the compiled Verilog-A module, linked into the run folder."""
    _link(OSDI, folder)
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    ports = "VIN VSS VOUT vref en_bias en_bias_p en_loop en_loop_p en_loop_b pg_raw nbias VDDC trim3 trim2 trim1 trim0"
    return (f".control\npre_osdi {OSDI.name}\n.endc\n"
            f".model ldo_core_va ldo_core {values}\n"
            f".subckt ldo_core {ports}\nncore {ports} ldo_core_va\n.ends ldo_core\n")


def _link(built, folder):
    """Link a built file into the run folder. ngspice lowers the case of some paths, so they are given by a plain name."""
    link = folder / built.name
    link.unlink(missing_ok=True)
    link.symlink_to(built)


def transistor_core():
    return (ROOT / "spice" / "ldo_core.spice").read_text()


def top_level(folder):
    """The sequencer and the macro around the core, with the sequencer model linked into the run folder."""
    _link(SEQUENCER, folder)
    sequencer = (ROOT / "spice" / "sequencer.spice").read_text().replace(f"$ROOT/build/{SEQUENCER.name}", f"./{SEQUENCER.name}")
    macro = (ROOT / "spice" / "carrierrail.spice").read_text()
    return sequencer + "\n" + re.sub(r"(?im)^\.include\s.*$", "", macro)


def simulate(name, core, places, top=False, run=None, tables=None):
    """Write a deck of one body from model/ around the given core, run it, and read its table, or the named tables."""
    run = run or name
    body = (ROOT / "model" / f"{name}.sp").read_text().split("\n", 1)
    times = "\n".join(f".param {key}={value:.6g}" for key, value in TIMES[name].items())
    deck = "\n".join([body[0], f'.include "{places["header"]}"', f'.include "{places["netlist"]}"', core,
                      top_level(places["dir"]) if top else "", f".param vref_v={VREF}", times, body[1], ".end", ""])
    deck_path, log_path = places["dir"] / f"{run}.sp", places["dir"] / f"{run}.log"
    deck_path.write_text(deck.replace(f"{name}.data", f"{run}.data"))
    say(f"running {run}")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=places["dir"], stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if done.returncode or (failed := FAILED.search(text)):
        reason = f"exit code {done.returncode}" if done.returncode else failed.group(0).strip()
        raise BenchError(f"{run} failed ({reason}); see {log_path}")
    if tables is None:
        return waves.read_table(places["dir"] / f"{run}.data")
    return {table: waves.read_table(places["dir"] / f"{table}.data") for table in tables}


def main():
    try:
        places = environment()
        for built in (OSDI, SEQUENCER):
            if not built.is_file():
                raise BenchError(f"{built} is missing; run make first")

        # Run the block benches on the transistor core
        regulation = extract.regulation(simulate("regulation", transistor_core(), places),
                                         TIMES["regulation"]["t_step"], TIMES["regulation"]["t_stop"], VREF, RATIO)
        timing = TIMES["limit"]
        limit = extract.limit(simulate("limit", transistor_core(), places),
                              timing["t_bias_on"], timing["t_loop_on"], timing["t_raise"], timing["t_stop"])
        timing = TIMES["pg"]
        power_good = extract.power_good(simulate("pg", "", places), timing["t_top"], timing["t_bottom"], timing["t_fast"])
        sweep = simulate("trimsweep", transistor_core(), places)
        levels = post.code_levels(sweep["time"], sweep["v(vout)"], [sweep[f"v(trim{place})"] for place in range(4)],
                                  sweep["v(vddc)"])
        trim = extract.trim_line(levels, VREF)
        tables = simulate("loop", "", places, tables=[f"loop-{load}-{run}" for load in LOADS for run in "vi"])
        loop = {load: extract.unity_gain(tables[f"loop-{load}-v"], tables[f"loop-{load}-i"]) for load in LOADS}

        # Build the model from them
        parameters = {"ratio": RATIO, "ratio_step": trim["ratio_step"], "offset": regulation["offset"], "gm_dc": regulation["gm_dc"],
                      "ilim": limit["ilim"], "ilim_slope": limit["ilim_slope"], "t_loop": limit["t_loop"],
                      "t_bias": limit["t_bias"], "iq": regulation["iq"], "k_gnd": regulation["k_gnd"],
                      "v_rise": power_good["v_rise"], "v_fall": power_good["v_fall"], "t_pg": power_good["t_pg"],
                      "ugf_light": loop["light"]["ugf"], "ugf_heavy": loop["heavy"]["ugf"], "i_heavy": I_HEAVY}
        say("parameters " + " ".join(f"{name}={value:.4g}" for name, value in parameters.items()))

        # Wake the model and the transistors in one testbench
        model_time = extract.wake_time(simulate("wake", model_core(parameters, places["dir"]), places, top=True, run="wake_model"))
        transistor_time = extract.wake_time(simulate("wake", transistor_core(), places, top=True, run="wake_transistor"))
        error = extract.error_pct(model_time, transistor_time)
    except (BenchError, MeasureError, OSError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        return 1

    figures = [
        ("vout_light_v", regulation["vout_light"]), ("vout_heavy_v", regulation["vout_heavy"]),
        ("gm_dc_s", regulation["gm_dc"]), ("offset_mv", 1e3 * regulation["offset"]),
        ("iq_ua", 1e6 * regulation["iq"]), ("gnd_share_pct", 100 * regulation["k_gnd"]),
        ("ilim_ma", 1e3 * limit["ilim_short"]), ("ilim_slope_ma_per_v", 1e3 * limit["ilim_slope"]),
        ("loop_delay_us", 1e6 * limit["t_loop"]), ("bias_settling_us", 1e6 * limit["bias_settling"]),
        ("pg_rise_v", power_good["v_rise"]), ("pg_fall_v", power_good["v_fall"]),
        ("pg_delay_us", 1e6 * power_good["pg_delay"]),
        ("trim_step_mv", 1e3 * trim["step"]), ("trim_line_error_mv", 1e3 * trim["worst_error"]),
        ("ugf_light_khz", loop["light"]["ugf"] / 1e3), ("pm_light_deg", loop["light"]["pm"]),
        ("ugf_heavy_khz", loop["heavy"]["ugf"] / 1e3), ("pm_heavy_deg", loop["heavy"]["pm"]),
        ("t_wake_model_us", 1e6 * model_time), ("t_wake_transistor_us", 1e6 * transistor_time),
        ("wake_error_pct", error)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
