#!/usr/bin/env python3
"""Local-loop phase margins of kr_amp, each loop broken at its follower's drain."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "blocks" / "kr_amp_local.spice"
BREAKS = (("xmnsf", "nsf_drain"), ("xmpsf", "psf_drain"))
FOLLOWERS = {"mnsf": (1, (0.5, 1.2)), "mpsf": (2, (1.2, 1.5, 2.3))}   # number, set points served
SETPOINT_TOLERANCE = 0.02


class LocalError(Exception):
    pass


# NETLIST SPLIT
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_amp(text):
    """kr_amp with the drains of MNSF and MPSF taken out to ports, as kr_amp_open."""
    lines = logical_lines(text)
    start = [i for i, line in enumerate(lines) if re.match(r"\.subckt\s+kr_amp\s", line, re.I)]
    if len(start) != 1:
        raise LocalError(f"the netlist holds {len(start)} definitions of kr_amp")
    begin = start[0]
    end = next((i for i in range(begin, len(lines))
                if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise LocalError("kr_amp has no .ends")

    ports = []
    body = lines[begin + 1:end]
    for device, port in BREAKS:
        found = [i for i, line in enumerate(body) if line.split()[:1] == [device]]
        if len(found) != 1:
            raise LocalError(f"kr_amp holds {len(found)} devices named {device}")
        fields = body[found[0]].split()
        drain = fields[1]
        fields[1] = port
        body[found[0]] = " ".join(fields)
        ports += [port, drain]

    header = lines[begin].split()
    header[1] = "kr_amp_open"
    out = [" ".join(header + ports)] + body + [".ends kr_amp_open"]
    return "\n".join(lines[:begin] + out + lines[end + 1:]) + "\n"


# DECK
def write_deck(folder, header, loop):
    number, setpoints = FOLLOWERS[loop]
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    edits = ((r"^\.param follower=1 ", f".param follower={number} "),
             (r"^set follower = 1$", f"set follower = {number}"),
             (r"^foreach vs .*$", "foreach vs " + " ".join(f"{v:g}" for v in setpoints)))
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise LocalError(f"{DECK.name} holds {count} lines matching {pattern}")
    title, rest = text.split("\n", 1)
    deck = folder / f"local_{loop}.sp"
    deck.write_text(f"{title}\n.include {header}\n{rest}")
    return deck


# MARGINS
def read_gains(path):
    """Loop gain against frequency from one case's wrdata file."""
    frequencies, gains = [], []
    for number, line in enumerate(measure.read_lines(path), start=1):
        try:
            values = [float(field) for field in line.split()]
        except ValueError as error:
            raise LocalError(f"{path} line {number}: {error}") from error
        if len(values) != 3:
            raise LocalError(f"{path} line {number}: {len(values)} fields, 3 expected")
        frequencies.append(values[0])
        gains.append(complex(values[1], values[2]))
    if len(frequencies) < 10:
        raise LocalError(f"{path} holds {len(frequencies)} frequencies")
    return frequencies, gains


def read_operating_points(log):
    points = {}
    for line in log.splitlines():
        if line.startswith("operating_point"):
            fields = line.split()
            if len(fields) != 5:
                raise LocalError(f"unparsed line: {line}")
            vset, current, out_v, out_i = (float(field) for field in fields[1:])
            points[(vset, current)] = (out_v, out_i)
    return points


def margins(folder, loop, points):
    """Margin of one follower's loop at every case that its run printed."""
    figures = {}
    for (vset, current), levels in sorted(points.items()):
        for level in levels:
            if abs(level - vset) > SETPOINT_TOLERANCE * vset:
                raise LocalError(f"out sits at {level:.4f} V against {vset} V, "
                                 f"{current:g} mA: the amplifier does not hold its set point")
        frequencies, gains = read_gains(folder / loop / f"local_{vset:g}_{current:g}.txt")
        worst = measure.worst_margin(frequencies, gains)
        kind = "sink" if current < 0 else "source"
        tag = f"{loop}_v{round(10 * vset)}_{kind}{abs(current):g}"
        if worst is None:
            figures[f"peak_gain_{tag}"] = max(abs(g) for g in gains)
        else:
            figures[f"pm_deg_{tag}"], crossover = worst
            figures[f"fc_mhz_{tag}"] = crossover / 1e6
    return figures


def summary(figures, expected):
    """Worst margin over the cases. A case whose gain never reaches 1 prints its peak gain."""
    margins = [value for name, value in figures.items() if name.startswith("pm_deg_")]
    below = [name for name in figures if name.startswith("peak_gain_")]
    if len(margins) + len(below) != expected:
        raise LocalError(f"{len(margins) + len(below)} cases measured, {expected} expected")
    if not margins:
        raise LocalError("no loop gain reaches 1 in any case")
    return {**figures, "local_cases": expected, "local_pm_deg": min(margins)}


def run_loop(folder, header, loop, amp_open):
    work = folder / loop
    work.mkdir(exist_ok=True)
    (work / "kr_amp_open.spice").write_text(amp_open)
    deck = write_deck(work, header, loop)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    (work / "local.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error", run.stdout + run.stderr, re.M):
        raise LocalError(f"ngspice failed (exit {run.returncode}), see {work}/local.log")
    return margins(folder, loop, read_operating_points(run.stdout))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    args = parser.parse_args(argv)
    try:
        if not (args.folder and args.netlist and args.header):
            raise LocalError("needs a run folder, a netlist and a corner header")
        folder = Path(args.folder)
        try:
            netlist = Path(args.netlist).read_text()
        except OSError as error:
            raise LocalError(f"cannot read {args.netlist}: {error.strerror}") from error
        amp_open = split_amp(netlist)
        figures = {}
        for loop in FOLLOWERS:
            figures.update(run_loop(folder, args.header, loop, amp_open))
        currents = re.search(r"^\s*foreach ia (.+)$", DECK.read_text(), re.M)
        if not currents:
            raise LocalError(f"{DECK.name} has no list of load currents")
        expected = len(currents.group(1).split()) * sum(len(p) for _, p in FOLLOWERS.values())
        figures = summary(figures, expected)
    except (LocalError, measure.MeasureError) as error:
        print(f"amp_local: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
