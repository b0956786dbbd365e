"""Trim code through the co-simulated sequencer, bit by bit."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# TRIM is 0010 up to 7 us and 1011 after, EN high from 4.1 us to 10.1 us and again from 12.1 us
DECK = """\
* trim bit order through the sequencer
.control
pre_osdi {osdi}
.endc
.lib {models}/cornerMOSlv.lib mos_tt
.include {stdcell}
{sequencer}
.param vddc=1.2

vddc vddc 0 {{vddc}}
vclk clk 0 pulse(0 {{vddc}} 100n 5n 5n 245n 500n)
vrst rst_n 0 pwl(0 0 1u 0 1.005u {{vddc}})
ven en 0 pwl(0 0 4.1u 0 4.105u {{vddc}} 10.1u {{vddc}} 10.105u 0 12.1u 0 12.105u {{vddc}})
vpg pg_raw 0 0
vtrim3 trim3 0 pwl(0 0 7u 0 7.005u {{vddc}})
vtrim2 trim2 0 0
vtrim1 trim1 0 {{vddc}}
vtrim0 trim0 0 pwl(0 0 7u 0 7.005u {{vddc}})

xseq vddc 0 clk rst_n en pg_raw en_bias en_loop pgood trim3 trim2 trim1 trim0 q3 q2 q1 q0 sequencer

.tran 10n 16u
.control
set num_threads=1
run
{measures}
.endc
.end
"""

# Reading time and the code that trim_q3..0 must show then
READINGS = [
    ("released", 3.9e-6, "1000"),
    ("woken", 5.9e-6, "0010"),
    ("trim_moved", 9.9e-6, "0010"),
    ("en_low", 11.9e-6, "0010"),
    ("rewoken", 15.9e-6, "1011"),
]


def measures():
    lines = ["meas tran bias_rise when v(en_bias)=0.6 rise=1", "meas tran q1_rise when v(q1)=0.6 rise=1"]
    for name, time, _ in READINGS:
        lines += [f"meas tran {name}_q{bit} find v(q{bit}) at={time:g}" for bit in range(4)]
    return "\n".join(lines)


def test_trim_bits_reach_their_pins(tmp_path):
    for tool in ("ngspice", "iverilog"):
        assert shutil.which(tool), f"{tool} is not installed, so the co-simulation case cannot run"
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    assert (kit / "libs.tech").is_dir(), "the IHP SG13G2 kit is not under PDK_ROOT, so the co-simulation case cannot run"

    # Compile the RTL beside the deck
    print("compiling rtl/wake_seq.sv")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "wake_seq.vvp"), str(ROOT / "rtl" / "wake_seq.sv")],
                   check=True)

    # Write the deck around the sequencer subcircuit
    sequencer = (ROOT / "spice" / "sequencer.spice").read_text()
    assert "$ROOT/build/wake_seq.vvp" in sequencer, "spice/sequencer.spice no longer names $ROOT/build/wake_seq.vvp"
    deck = DECK.format(osdi=kit / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi",
                       models=kit / "libs.tech" / "ngspice" / "models",
                       stdcell=kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice",
                       sequencer=sequencer.replace("$ROOT/build/wake_seq.vvp", "wake_seq.vvp"),
                       measures=measures())
    (tmp_path / "bits.sp").write_text(deck)

    # Run it and read every measure
    print("simulating 16 us of the sequencer with TRIM at 0010, then 1011")
    done = subprocess.run(["ngspice", "-b", "bits.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=":
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                pass

    # Compare each pin with its bit of the code
    for name, time, code in READINGS:
        levels = "".join("1" if values[f"{name}_q{bit}"] > 0.6 else "0" for bit in (3, 2, 1, 0))
        print(f"  {time * 1e6:4.1f} us  {name:<10}  trim_q3..0 = {levels}, want {code}")
        assert levels == code, f"{name}: trim_q3..0 read {levels}, want {code}"
        for bit in range(4):
            level = values[f"{name}_q{bit}"]
            assert level < 0.05 or level > 1.15, f"{name}: trim_q{bit} at {level:.3f} V, not a full level"

    # Require trim_q1 to rise with en_bias
    print(f"  en_bias rises at {values['bias_rise'] * 1e6:.3f} us, trim_q1 at {values['q1_rise'] * 1e6:.3f} us")
    assert values["q1_rise"] == pytest.approx(values["bias_rise"], abs=5e-9)
