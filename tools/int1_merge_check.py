#!/usr/bin/env python3
"""int1 with merged fingers against signoff's own extraction, one finger a device: OTA1's
mismatch offset over fixed-seed samples, the kit's m against its fingers, and the cost of a
clocked transient on one thread. Run outside CI by `make int1-merge-check`."""
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from int1_extract import number  # noqa: E402

CONFIG = ROOT / "signoff" / "micro_sieve.toml"
WORK = ROOT / "build" / "int1_merge"
SAMPLES = 30
CORES = 3                           # the machine is shared: at most three ngspice runs at once
TIMINGS = 3                         # the least CPU time of these reruns is reported

BENCHES = f"""
# BENCHES OF tools/int1_merge_check.py
[[bench]]
name = "int1_offset"
deck = "benches/int1_offset.sp"

[[bench]]
name = "int1_m"
deck = "benches/int1_m.sp"

[[bench]]
name = "int1_clocked"
deck = "benches/int1_clocked.sp"

[[spec]]
name = "int1_offset_sigma"
figure = "int1_offset.offset_mv"
statistic = "sigma"
samples = {SAMPLES}
max = 10
unit = "mV"
corners = ["tt"]
reason = "a mismatch check of the extraction, at the typical corner"

[[spec]]
name = "int1_m_sigma"
figure = "int1_m.id_merged_ua"
statistic = "sigma"
samples = {SAMPLES}
max = 1000
unit = "uA"
corners = ["tt"]
reason = "a mismatch check of the kit's m, at the typical corner"
"""

COUNTERS = {"Total iterations": "iterations", "Transient iterations": "transient_iterations",
            "Transient timepoints": "timepoints", "Rejected timepoints": "rejected"}


class CheckError(Exception):
    pass


def kit_spreads():
    """{(polarity, w or l): sigma in m} of the kit's hv MOS size mismatch, which its wrapper draws
    once an instance and does not scale with m."""
    text = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
            / "sg13g2_moshv_mismatch.lib").read_text()
    found = {(polarity, size): float(value) for polarity, size, value in
             re.findall(r"^\.param sg13g2_hv_([np])mos_d([wl])_mm\s*=\s*(\S+)", text, re.M)}
    if len(found) != 4:
        raise CheckError("the kit's hv MOS dw and dl mismatch were not found")
    return found


def configs():
    """{variant: configuration}: the models configuration with these benches, and once more
    without the project's own extraction of int1, so that signoff extracts it finger by finger."""
    text = CONFIG.read_text()
    own = re.compile(r'^extracted = "build/layout/int1_extracted\.spice".*\n', re.M)
    if len(own.findall(text)) != 1:
        raise CheckError(f"{CONFIG.name} does not name build/layout/int1_extracted.spice once")
    WORK.mkdir(parents=True, exist_ok=True)
    found = {}
    for variant, body in (("merged", text), ("fingers", own.sub("", text))):
        path = WORK / f"int1_{variant}.toml"
        path.write_text(body + BENCHES)
        found[variant] = path
    return found


def sim(config, bench, samples, cores):
    """The run folder of one bench at tt, of its own, since signoff empties the folder it is given."""
    folder = WORK / f"{config.stem}.{bench}.{samples}"
    argv = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", "tt", "--samples", str(samples),
            "-j", str(cores), "--out", str(folder.relative_to(ROOT))]
    done = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CheckError(f"{' '.join(argv)} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return folder


def figures(log):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log.read_text(errors="replace"), re.M)}


def per_sample(folder, bench, name):
    logs = sorted((folder / "spec" / bench).glob("tt_sample_*/run.log"))
    if len(logs) != SAMPLES:
        raise CheckError(f"{folder}: {len(logs)} sample runs, not {SAMPLES}")
    return [figures(log)[name] for log in logs]


def statistics(values):
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def devices(folder, bench):
    """PSP103 devices of int1 in the netlist that signoff handed to the run."""
    text = next((folder / "spec" / bench).glob("*/cells.spice")).read_text()
    body = re.search(r"^\.subckt int1 .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise CheckError(f"{folder}: no int1 in cells.spice")
    return len(re.findall(r"^x\S*\s.*\bsg13_hv_[np]mos\b", body.group(0), re.M | re.I))


def cost(folder):
    """Counters of the deck's own rusage, and its least CPU time over a few reruns by hand."""
    run = folder / "spec" / "int1_clocked" / "tt"
    if not (folder / "spice" / ".spiceinit").exists():
        raise CheckError(f"{folder}: signoff left no .spiceinit for the rerun")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder / "spice")}
    seconds = []
    for _ in range(TIMINGS):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, env=environment,
                              capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        if done.returncode != 0 or "x1_pp_mv" not in done.stdout:
            raise CheckError(f"{run}: the rerun failed")
        seconds.append(after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime)
    text = done.stdout
    found = {key: int(re.search(rf"^{label} = (\d+)", text, re.M).group(1)) for label, key in COUNTERS.items()}
    found |= {name: value for name, value in figures(run / "run.log").items() if name.startswith("x1_")}
    return found | {"cpu_s": min(seconds)}


def size_spread(nominal):
    """OTA1's offset from the size draws of each merged device, by moving its w and l by the kit's
    sigma in a copy of the nominal run: (rms over merged devices, rms as if each finger drew its
    own), in mV."""
    spreads, source = kit_spreads(), nominal / "spec" / "int1_offset" / "tt"
    folder = WORK / "size_spread"
    folder.mkdir(parents=True, exist_ok=True)
    deck, cells = (source / "run.sp").read_text(), (source / "cells.spice").read_text()
    (folder / "run.sp").write_text(deck)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(nominal / "spice")}

    def offset(text):
        (folder / "cells.spice").write_text(text)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
        found = re.search(r"^offset_mv = (\S+)", done.stdout, re.M)
        if done.returncode != 0 or not found:
            raise CheckError(f"{folder}: the size run failed")
        return float(found.group(1))

    base, merged, fingers = offset(cells), 0.0, 0.0
    body = re.search(r"^\.subckt int1 .*?^\.ends", cells, re.M | re.S | re.I)
    for line in body.group(0).splitlines():
        count = re.search(r"\bm=(\d+)", line)
        kind = re.search(r"\bsg13_hv_([np])mos\b", line)
        if not (kind and count and int(count.group(1)) > 1):
            continue
        for size in "wl":
            value = re.search(rf"\b{size}=(\S+)", line).group(1)
            moved = f"{number(value) + spreads[kind.group(1), size]:.9g}"
            shift = offset(cells.replace(line, re.sub(rf"\b{size}=\S+", f"{size}={moved}", line), 1)) - base
            merged += shift ** 2
            fingers += shift ** 2 / int(count.group(1))
    return math.sqrt(merged), math.sqrt(fingers)


def main():
    variants = configs()
    kit_m = sim(variants["merged"], "int1_m", SAMPLES, CORES)
    kit_nominal = figures(next((sim(variants["merged"], "int1_m", 0, 1) / "spec" / "int1_m").glob("tt*/run.log")))
    device = {"merged": per_sample(kit_m, "int1_m", "id_merged_ua"),
              "fingers": per_sample(kit_m, "int1_m", "id_fingers_ua")}
    results = {}
    for variant, config in variants.items():
        offset = sim(config, "int1_offset", SAMPLES, CORES)
        nominal = sim(config, "int1_offset", 0, 1)
        clocked = sim(config, "int1_clocked", 0, 1)
        results[variant] = {
            "devices": devices(offset, "int1_offset"),
            "offset": statistics(per_sample(offset, "int1_offset", "offset_mv")),
            "current": statistics(per_sample(offset, "int1_offset", "ota1_ua")),
            "nominal": figures(next((nominal / "spec" / "int1_offset").glob("tt*/run.log"))),
            "id": statistics(device[variant]),
            "cost": cost(clocked),
        }
        if variant == "merged":
            results[variant]["sizes"] = size_spread(nominal)

    print(f"int1 at tt, {SAMPLES} fixed-seed mismatch samples (signoff sim --samples {SAMPLES})\n")
    print("| | merged (build/layout/int1_extracted.spice) | one device a finger (signoff's own) |")
    print("|---|---|---|")
    rows = [
        ("int1 PSP103 devices", lambda r: f"{r['devices']}"),
        ("OTA1 offset, mean and sigma (mV)", lambda r: f"{r['offset'][0]:+.3f}, {r['offset'][1]:.3f}"),
        ("OTA1 supply current, mean and sigma (uA)", lambda r: f"{r['current'][0]:.3f}, {r['current'][1]:.3f}"),
        ("nominal offset (mV), current (uA)",
         lambda r: f"{r['nominal']['offset_mv']:+.4f}, {r['nominal']['ota1_ua']:.4f}"),
        ("kit PMOS w=10u l=1u, as m=22 or as 22 fingers: drain current mean and sigma (uA)",
         lambda r: f"{r['id'][0]:.2f}, {r['id'][1]:.3f}"),
        ("clocked 50 us: CPU s (least of 3)", lambda r: f"{r['cost']['cpu_s']:.2f}"),
        ("Newton iterations, all and transient",
         lambda r: f"{r['cost']['iterations']}, {r['cost']['transient_iterations']}"),
        ("time points, rejected", lambda r: f"{r['cost']['timepoints']}, {r['cost']['rejected']}"),
        ("X1 peak to peak, at 49.9 us (mV)",
         lambda r: f"{r['cost']['x1_pp_mv']:.3f}, {r['cost']['x1_end_mv']:+.3f}"),
    ]
    for label, shown in rows:
        print(f"| {label} | {shown(results['merged'])} | {shown(results['fingers'])} |")
    print(f"\nNominal kit PMOS: m=22 against 22 fingers, drain current ratio {kit_nominal['id_ratio']:.6f}, "
          f"gate current ratio at 1 MHz {kit_nominal['cg_ratio']:.6f}.")
    merged, fingers = results["merged"]["sizes"]
    print(f"OTA1 offset from the kit's w and l draws of the merged devices, by perturbation of the nominal "
          f"run: {merged:.3f} mV rms as merged (one draw a device), {fingers:.3f} mV rms had each finger its own.")


if __name__ == "__main__":
    try:
        main()
    except (CheckError, OSError, KeyError, AttributeError, StopIteration) as error:
        sys.exit(f"int1_merge_check: {error}")
