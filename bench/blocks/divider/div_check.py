#!/usr/bin/env python3
"""Divider count and reset checks"""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = {"tt": ("tt", 1.8, 27), "ss": ("ss", 1.71, 125), "ff": ("ff", 1.89, -40)}


def rising(t, v, level):
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def sample(t, v, when):
    return np.interp(when, t, v)


def make_deck(out_dir, corner, fin, netlist_dir, extra=None, bench="div_count.sp"):
    lib, vsup, temp = CORNERS[corner]
    text = open(os.path.join(HERE, bench)).read()
    # point the includes at an absolute folder, because the deck runs in its own output folder
    netlist_dir = os.path.abspath(netlist_dir or os.path.join(HERE, "../../../build/netlist"))
    text = text.replace("../../../build/netlist/", netlist_dir + "/")
    text = re.sub(r"(sky130\.lib\.spice) tt", rf"\1 {lib}", text)
    text = re.sub(r"\.param vsup=\S+", f".param vsup={vsup}", text)
    text = re.sub(r"\.temp \S+", f".temp {temp}", text)
    text = re.sub(r"\.param fin=\S+", f".param fin={fin:g}", text)
    for key, value in (extra or {}).items():
        text = re.sub(rf"\.param {key}=\S+", f".param {key}={value}", text)
    os.makedirs(out_dir, exist_ok=True)
    path = os.path.join(out_dir, "deck.sp")
    with open(path, "w") as f:
        f.write(text)
    return path


def run(out_dir, corner, fin, netlist_dir, extra=None):
    make_deck(out_dir, corner, fin, netlist_dir, extra)
    with open(os.path.join(out_dir, "log.txt"), "w") as log:
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=out_dir, stdout=log, stderr=subprocess.STDOUT)
    text = open(os.path.join(out_dir, "log.txt")).read()
    power = re.search(r"power prescaler (\S+) W, counters (\S+) W", text)
    return check(out_dir, CORNERS[corner][1], fin), power


def check(out_dir, vsup, fin):
    data = np.loadtxt(os.path.join(out_dir, "div_count.txt"))
    t = data[:, 0]
    names = ["clk", "div", "p0", "p1", "p2", "p3", "s", "rst", "mc", "pclk"]
    v = {name: data[:, 2 * i + 1] for i, name in enumerate(names)}
    half = vsup / 2
    clk_edges = rising(t, v["clk"], half)
    div_edges = rising(t, v["div"], half)
    rst_fall = t[np.nonzero((v["rst"][:-1] > half) & (v["rst"][1:] <= half))[0]]
    # count ring edges in every div period against the ratio latched at its start
    periods = []
    for k in range(len(div_edges) - 1):
        start, stop = div_edges[k], div_edges[k + 1]
        bits = [sample(t, v[n], start) > half for n in ("p0", "p1", "p2", "p3")]
        ratio = sum(b << i for i, b in enumerate(bits))
        swallow = int(sample(t, v["s"], start) > half)
        expected = 2 * ratio + swallow
        counted = int(np.sum((clk_edges > start) & (clk_edges <= stop)))
        fall = t[np.nonzero((t > start) & (v["div"] < half))[0]]
        duty = (fall[0] - start) / (stop - start) if len(fall) else float("nan")
        periods.append((start, expected, counted, duty))
    # ring edges from reset release to the first div rise
    first_delay = None
    if len(rst_fall) and len(div_edges):
        release = rst_fall[0]
        after = div_edges[div_edges > release]
        if len(after):
            first_delay = int(np.sum((clk_edges > release) & (clk_edges <= after[0])))
    return periods, first_delay, len(div_edges)


def reset_check(out_dir, corner, fin, netlist_dir):
    make_deck(out_dir, corner, fin, netlist_dir, bench="div_reset.sp")
    with open(os.path.join(out_dir, "log.txt"), "w") as log:
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=out_dir, stdout=log, stderr=subprocess.STDOUT)
    text = open(os.path.join(out_dir, "log.txt")).read()
    power = re.search(r"power prescaler (\S+) W, counters (\S+) W", text)
    data = np.loadtxt(os.path.join(out_dir, "div_reset.txt"))
    t = data[:, 0]
    clk, div, rst, pclk = (data[:, 2 * i + 1] for i in range(4))
    half = CORNERS[corner][1] / 2
    clk_edges, div_edges, pclk_edges = (rising(t, v, half) for v in (clk, div, pclk))
    falls = rising(t, -rst, -half)
    rises = rising(t, rst, half)
    print(f"div_reset: {corner} at {fin / 1e9:.2f} GHz")

    # latency from each release
    for release in falls:
        first = div_edges[div_edges > release][0]
        ring = int(np.sum((clk_edges > release) & (clk_edges <= first)))
        pre = int(np.sum((pclk_edges > release) & (pclk_edges <= first)))
        delay = first - clk_edges[clk_edges <= first][-1]
        print(f"  rst falls {release * 1e9:7.3f} ns, first div rise {first * 1e9:7.3f} ns: "
              f"{ring} ring edges, {pre} prescaler edges, {delay * 1e12:.0f} ps after its ring edge")

    # div must stay low while rst is high
    for start in rises:
        stop = falls[falls > start][0] if np.any(falls > start) else t[-1]
        window = (t > start + 0.5e-9) & (t < stop)
        print(f"  rst high {start * 1e9:7.3f} to {stop * 1e9:7.3f} ns: div at most {div[window].max():.3f} V")
    periods = np.diff(div_edges) * fin
    print(f"  div periods in ring cycles: {' '.join(f'{p:.2f}' for p in periods)}")
    if power:
        print(f"  power at N = 20: prescaler {float(power.group(1)) * 1e6:.0f} uW, "
              f"counters {float(power.group(2)) * 1e6:.0f} uW")


def summary(periods):
    bad = [p for p in periods if p[1] != p[2]]
    seen = sorted({p[1] for p in periods if p[1] == p[2]})
    return bad, seen


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--fin", type=float, nargs="+", default=[1.0e9])
    parser.add_argument("--netlist", default=None, help="folder holding prescaler.spice and counters.spice")
    parser.add_argument("--out", default="div_out")
    parser.add_argument("--search", type=float, nargs=3, metavar=("LOW", "HIGH", "STEP"),
                        help="bisect for the highest passing input frequency")
    parser.add_argument("--reset", action="store_true", help="run the reset and power bench instead")
    parser.add_argument("--verbose", action="store_true")
    args = parser.parse_args()

    if args.reset:
        for fin in args.fin:
            reset_check(os.path.join(args.out, f"reset_{args.corner}_{fin / 1e9:.2f}G"), args.corner, fin, args.netlist)
        return 0

    results = []

    def trial(fin):
        ok = one(args, fin)
        results.append((fin, ok))
        return ok

    # bisect between a passing and a failing input frequency
    if args.search:
        low, high, step = args.search
        if not trial(low):
            print(f"div_check: {args.corner} fails already at {low / 1e9:.2f} GHz")
            return 1
        if trial(high):
            print(f"div_check: {args.corner} passes at the top of the search, {high / 1e9:.2f} GHz")
            return 0
        while high - low > step:
            middle = round((low + high) / 2 / 1e7) * 1e7
            if trial(middle):
                low = middle
            else:
                high = middle
        print(f"div_check: {args.corner} highest input frequency with every N right: "
              f"{low / 1e9:.2f} GHz (fails at {high / 1e9:.2f} GHz)")
        return 0

    for fin in args.fin:
        results.append((fin, one(args, fin)))
    passing = [f for f, ok in results if ok]
    if len(args.fin) > 1:
        top = None
        for fin, ok in sorted(results):
            if not ok:
                break
            top = fin
        print(f"div_check: {args.corner} highest input frequency with every N right: "
              f"{top / 1e9 if top else 0:.2f} GHz")
    return 0 if passing else 1


def one(args, fin):
    out_dir = os.path.join(args.out, f"{args.corner}_{fin / 1e9:.2f}G")
    print(f"div_check: {args.corner} at {fin / 1e9:.2f} GHz ...", flush=True)
    (periods, first_delay, rises), power = run(out_dir, args.corner, fin, args.netlist)
    bad, seen = summary(periods)
    for start, expected, counted, duty in periods if args.verbose else []:
        print(f"  div rise {start * 1e9:8.3f} ns  N {expected:2d}  counted {counted:2d}  duty {duty * 100:5.1f} %")
    missing = sorted(set(range(12, 21)) - set(seen))
    ok = not bad and not missing
    line = f"div_check: {args.corner} {fin / 1e9:.2f} GHz  periods {len(periods)}  wrong {len(bad)}  " \
           f"N missing {missing}  first edge after rst {first_delay} ring cycles"
    if power:
        line += f"  power prescaler {float(power.group(1)) * 1e6:.0f} uW counters {float(power.group(2)) * 1e6:.0f} uW"
    print(line + ("  PASS" if ok else "  FAIL"), flush=True)
    return ok


if __name__ == "__main__":
    sys.exit(main())
