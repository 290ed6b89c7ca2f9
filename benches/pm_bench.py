#!/usr/bin/env python3
"""Phase margins of the four integrator loops by double injection (benches/pm.sp), with int1
from the netlist that signoff hands over: in the models configuration that is int1's extracted
layout. Run by signoff as a command bench; benches/post.py reads the runs."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError  # noqa: E402
from model_bench import BenchError, environment, expand, run_deck, spiceinit  # noqa: E402
from post import pm  # noqa: E402

SUMMING = "vg"              # int1's summing node, as named in its layout and schematic
BREAK = "PROBE"
PAIR_DRAIN = "foldb"        # the inverting half of OTA1's input pair drains here
STEP = "pm step: "          # benches/pm.sp names each analysis before it starts
# ngspice's messages for an operating point that did not converge from the deck's nodesets,
# or for a nodeset that names no net. After a failed op ngspice goes on with the next command.
OFF_STATE = re.compile(r"^(note|warning): .*(gmin|source) stepping|^note: transient op|^error|"
                       r"dc solution failed|timestep too small|singular matrix|"
                       r"nodeset on non-existent", re.I)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def probe_netlist(text):
    """int1 as int1_probe: its summing node and OTA1's inverting gates apart.

    Every MOS gate on the summing node must belong to the inverting half of the input pair,
    so that the break is exactly at OTA1's gate and nowhere else. Returns the subcircuit's text
    and the count of gates moved."""
    out, inside, moved = [], False, 0
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == "int1":
            inside = True
            out.append(" ".join([".subckt", "int1_probe"] + words[2:] + [SUMMING, BREAK]))
            continue
        if inside and words and words[0].lower() == ".ends":
            inside = False
            out.append(".ends int1_probe")
            continue
        if inside and words and words[0][0] in "xXmM" and len(words) > 5 and "mos" in words[5].lower():
            drain, gate, source = (w.lower() for w in words[1:4])
            if gate == SUMMING:
                if PAIR_DRAIN not in (drain, source):
                    raise MeasureError(f"a gate on {SUMMING} outside OTA1's input pair: {line}")
                words[2] = BREAK
                moved += 1
                line = " ".join(words)
        if inside:
            out.append(line)
    if inside or not out:
        raise MeasureError("no complete .subckt int1 in the netlist")
    if moved == 0:
        raise MeasureError(f"no MOS gate on {SUMMING} to break the loop at")
    return "\n".join(out) + "\n", moved


def write_probe():
    """Cut int1_probe.spice from signoff's netlist into the run folder; returns the folder and
    the count of gates moved onto the probe."""
    folder = Path(environment("SIGNOFF_DIR"))
    spiceinit(folder)
    text, moved = probe_netlist(Path(environment("SIGNOFF_NETLIST")).read_text())
    (folder / "int1_probe.spice").write_text(text)
    return folder, moved


def run_with_probe(deck):
    """Run benches/DECK.sp beside int1_probe.spice; returns the folder and the gates moved."""
    folder, moved = write_probe()
    run_deck(folder, deck, (ROOT / f"benches/{deck}.sp").read_text())
    return folder, moved


def run_from_stated_state(folder, source):
    """Run the deck SOURCE, whose every operating point must converge directly from its nodesets.

    The run is stopped at the first fallback, and the error names the analysis that the deck
    announced last."""
    name = Path(source).stem
    title, _, rest = expand(folder, Path(source).read_text()).partition("\n")
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {environment('SIGNOFF_HEADER')}\n"
                    f".include {environment('SIGNOFF_NETLIST')}\n"
                    f".param celsius={float(environment('SIGNOFF_TEMP')):g}\n{rest}")
    log = folder / f"{name}.log"
    step, trouble = "loading the deck", None
    # stdbuf keeps the deck's step lines in order with ngspice's notes on stderr
    with open(log, "w") as handle, subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, text=True,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT) as run:
        for line in run.stdout:
            handle.write(line)
            if line.startswith(STEP):
                step = line[len(STEP):].strip()
            elif OFF_STATE.search(line.strip()):
                trouble = line.strip()
                run.kill()
                break
    if trouble:
        raise BenchError(f"{step}: the operating point did not converge from the deck's nodesets "
                         f"({trouble}); see {log}")
    if run.returncode != 0:
        raise BenchError(f"ngspice failed on {name} at {step} (see {log})")


def main():
    folder, moved = write_probe()
    run_from_stated_state(folder, ROOT / "benches/pm.sp")
    print(f"int1_probe_gates = {moved}")
    for name, value in pm(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        sys.exit(f"pm_bench: {error}")
