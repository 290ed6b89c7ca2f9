#!/usr/bin/env python3
"""The noise model at one corner: OTA figures from .noise and .ac runs of the transistors, the
unit MIM at the corner, the estimate of output noise, and the model's gain at 5 kHz against the
whole IP's on transistors. Run by signoff as a command bench."""
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from budget import choose  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402
from post import gain_db  # noqa: E402
from noise import Equivalent  # noqa: E402
from ota_figures import FigureError, ota_model, read_figures  # noqa: E402

GAIN_WINDOW = (5e3, 0.35e-3, 0.55e-3)   # 250 us after the tone starts, as in the filter deck
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def expand(folder, text):
    """Inline the project's own .include files and link each $ROOT file into the run folder.

    ngspice lowercases the d_cosim path, so the files are reached through links of their own."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and (ROOT / words[1]).is_file():
            lines.append(expand(folder, (ROOT / words[1]).read_text()))
            continue
        while "$ROOT/" in line:
            start = line.index("$ROOT/")
            end = start + 6
            while end < len(line) and line[end] not in "\"' ]":
                end += 1
            target = ROOT / line[start + 6:end]
            if not target.is_file():
                raise BenchError(f"{target} is missing")
            link = folder / f"root_{target.name.lower()}"
            if not link.exists():
                link.symlink_to(target)
            line = line[:start] + "./" + link.name + line[end:]
        lines.append(line)
    return "\n".join(lines)


def run_deck(folder, name, body):
    """Run a deck body behind the corner's header and netlist; return its log."""
    title, _, rest = expand(folder, body).partition("\n")
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {environment('SIGNOFF_HEADER')}\n"
                    f".include {environment('SIGNOFF_NETLIST')}\n{rest}")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=3000)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (see {log})")
    return text


def spiceinit(folder):
    models = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {models / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def unit_capacitance(folder, side):
    body = (f"unit MIM at the corner\nxcu top 0 cap_cmim w={side}u l={side}u\n"
            "vcu top 0 dc 0 ac 1\n.control\nac lin 1 100k 100k\n"
            "let c = mag(i(vcu))/(2*pi*100k)\necho \"unit_cap = $&c\"\n.endc\n.end\n")
    figures = read_figures(run_deck(folder, "unit_cap", body))
    if "unit_cap" not in figures:
        raise BenchError("no unit capacitance")
    return figures["unit_cap"]


def transistor_gain_db(folder):
    run_deck(folder, "model_gain", (ROOT / "benches/model_gain.sp").read_text())
    return gain_db(read_wrdata(folder / "model_gain.data"), *GAIN_WINDOW)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    temperature = float(environment("SIGNOFF_TEMP"))
    spiceinit(folder)
    ladder, side, _ = choose()

    figures = read_figures(run_deck(folder, "ota", (ROOT / "benches/ota.sp").read_text()))
    ota, ota4 = ota_model(figures), ota_model(figures, "_4")
    unit = unit_capacitance(folder, int(side))
    model = Equivalent(ladder, unit, [ota, ota, ota, ota4])
    total, parts = model.output_noise(temperature)
    model_gain = 20 * math.log10(abs(model.signal_gain(GAIN_WINDOW[0])))
    measured = transistor_gain_db(folder)

    capacitors = math.sqrt(sum(v ** 2 for k, v in parts.items() if k.startswith("C")))
    otas = math.sqrt(sum(v ** 2 for k, v in parts.items() if k.startswith("OTA")))
    print(f"noise_uvrms = {total * 1e6:.4g}")
    print(f"noise_caps_uvrms = {capacitors * 1e6:.4g}")
    print(f"noise_otas_uvrms = {otas * 1e6:.4g}")
    print(f"unit_cap_ff = {unit * 1e15:.4g}")
    print(f"gain_5k_model_db = {model_gain:.4g}")
    print(f"gain_5k_transistors_db = {measured:.4g}")
    print(f"gain_5k_delta_db = {model_gain - measured:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FigureError, MeasureError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"model bench: {error}")
