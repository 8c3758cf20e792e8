"""Sizing study of schmittinv_1 on the schematic: python studies/schmitt_sizing.py > studies/schmitt_sizing.txt"""

import os
import re
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"

# finger counts of MN1 MN2 MN3 and MP1 MP2 MP3, nfet fingers 0.74 and pfet fingers 1.12
CHOSEN = (1, 3, 5, 2, 2, 4)
CANDIDATES = [
    (1, 1, 1, 1, 1, 1),
    (1, 2, 3, 1, 1, 2),
    (2, 4, 5, 3, 3, 4),
    (1, 3, 3, 2, 2, 3),
    (1, 3, 6, 2, 2, 5),
    CHOSEN,
]
SPREAD = [(1, 3, 3, 2, 2, 3), CHOSEN]
SAMPLES = 30
FIGURES = ("trip_rise", "trip_fall", "schmitt_fall", "inv_fall", "schmitt_rise", "inv_rise", "delay_fall", "delay_rise")


def cell(counts, feedback=True):
    n1, n2, n3, p1, p2, p3 = counts
    lines = [
        ".subckt schmitt A VGND VNB VPB VPWR Y",
        f"xn1 nmid A VGND VNB {NFET} w=0.74 l=0.15 m={n1}",
        f"xn2 Y A nmid VNB {NFET} w=0.74 l=0.15 m={n2}",
        f"xp1 pmid A VPWR VPB {PFET} w=1.12 l=0.15 m={p1}",
        f"xp2 Y A pmid VPB {PFET} w=1.12 l=0.15 m={p2}",
    ]
    if feedback:
        lines += [f"xn3 VPWR Y nmid VNB {NFET} w=0.74 l=0.15 m={n3}", f"xp3 VGND Y pmid VPB {PFET} w=1.12 l=0.15 m={p3}"]
    lines += [
        ".ends",
        ".subckt inverter A VGND VNB VPB VPWR Y",
        f"xn Y A VGND VNB {NFET} w=0.42 l=0.15",
        f"xp Y A VPWR VPB {PFET} w=0.67 l=0.15",
        ".ends",
    ]
    return "\n".join(lines)


def deck(counts, corner, feedback=True, edges=True):
    # trip points on a triangle of 20 s each way, slow enough to give the static trip points
    # within 0.1 mV; edges under a 2 us (20 to 80%) ramp with 2.321 fF; delays from a 1 ns
    # step into 0.5 fF
    lines = [
        "* schmitt sizing",
        f".lib {MODELS} {corner}",
        cell(counts, feedback),
        "vp vp 0 0.5",
        "va a 0 pwl(0 0 20 0.5 40 0)",
        "x0 a 0 0 vp vp y schmitt",
    ]
    if edges:
        lines += [
            "vr r 0 pwl(0 0 10u 0 13.333u 0.5 50u 0.5 53.333u 0)",
            "x1 r 0 0 vp vp ys schmitt",
            "x2 r 0 0 vp vp yi inverter",
            "cs ys 0 2.321f",
            "ci yi 0 2.321f",
            "vs s 0 pwl(0 0 10u 0 10.001u 0.5 30u 0.5 30.001u 0)",
            "x3 s 0 0 vp vp yd schmitt",
            "cd yd 0 0.5f",
        ]
    lines += [
        ".control",
        "tran 4m 40 0 4m",
        "meas tran trip_rise find v(a) when v(y)=0.25 fall=1",
        "meas tran trip_fall find v(a) when v(y)=0.25 rise=1",
    ]
    if edges:
        lines += [
            "tran 2n 60u",
            "meas tran schmitt_fall trig v(ys) val=0.4 fall=1 targ v(ys) val=0.1 fall=1",
            "meas tran inv_fall trig v(yi) val=0.4 fall=1 targ v(yi) val=0.1 fall=1",
            "meas tran schmitt_rise trig v(ys) val=0.1 rise=1 targ v(ys) val=0.4 rise=1",
            "meas tran inv_rise trig v(yi) val=0.1 rise=1 targ v(yi) val=0.4 rise=1",
            "meas tran delay_fall trig v(s) val=0.25 rise=1 targ v(yd) val=0.25 fall=1",
            "meas tran delay_rise trig v(s) val=0.25 fall=1 targ v(yd) val=0.25 rise=1",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(text, seed=None):
    # the mismatch draws happen while the netlist is read, before any control line runs
    if seed is not None:
        text = text.replace("\n", f"\n.option seed={seed}\n", 1)
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(SPICEINIT)
        Path(folder, "deck.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, check=False)
    found = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M))
    wanted = FIGURES if "schmitt_fall" in text else FIGURES[:2]
    missing = [name for name in wanted if name not in found]
    if result.returncode or missing:
        raise RuntimeError(f"ngspice failed or measured nothing for {', '.join(missing) or 'the deck'}")
    return {name: float(found[name]) for name in wanted}


def row(counts, corner, values):
    hysteresis = (values["trip_rise"] - values["trip_fall"]) * 1000
    return (f"{' '.join(map(str, counts)):12} {corner:3} {values['trip_rise'] * 1000:6.1f} {values['trip_fall'] * 1000:6.1f} "
            f"{hysteresis:6.1f} {values['schmitt_fall'] / values['inv_fall']:6.3f} {values['schmitt_rise'] / values['inv_rise']:6.3f} "
            f"{values['delay_rise'] * 1e9:7.1f} {values['delay_fall'] * 1e9:7.1f} "
            f"{max(values['delay_rise'], values['delay_fall']) / min(values['delay_rise'], values['delay_fall']):5.2f}")


def main():
    jobs = [(counts, corner, True) for counts in CANDIDATES for corner in ("tt", "ss")]
    jobs += [(CHOSEN, corner, False) for corner in ("tt", "ss")]
    with ThreadPoolExecutor(5) as pool:
        results = list(pool.map(lambda job: run(deck(job[0], job[1], job[2])), jobs))
        samples = {counts: list(pool.map(lambda seed: run(deck(counts, "tt_mm", edges=False), seed), range(1, SAMPLES + 1)))
                   for counts in SPREAD}

    print(__doc__.split(": ", 1)[1])
    print("fingers of MN1 MN2 MN3 MP1 MP2 MP3 (nfet 0.74, pfet 1.12); trips and hysteresis in mV; edge ratios against inv_1"
          " under a 2 us ramp with 2.321 fF; delays in ns from a 1 ns step into 0.5 fF")
    print(f"{'fingers':12} {'cor':3} {'rise':>6} {'fall':>6} {'hyst':>6} {'edge f':>6} {'edge r':>6} {'t rise':>7} {'t fall':>7} {'ratio':>5}")
    for (counts, corner, feedback), values in zip(jobs, results):
        print(row(counts, corner, values) + ("" if feedback else "  without MN3 and MP3"))
    for counts in SPREAD:
        spread = [(values["trip_rise"] - values["trip_fall"]) * 1000 for values in samples[counts]]
        sigma = statistics.stdev(spread)
        print(f"{' '.join(map(str, counts))}: {SAMPLES} mismatch samples at tt (seeds 1 to {SAMPLES}): mean {statistics.mean(spread):.1f} mV,"
              f" sigma {sigma:.1f} mV, least {min(spread):.1f} mV, 100 mV plus 4 sigma {100 + 4 * sigma:.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
