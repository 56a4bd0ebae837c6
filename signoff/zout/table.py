#!/usr/bin/env python3
"""Prints the tables of `make zout` from the run logs that it leaves in build/zout/."""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")

# a filter counts as stable when the kick's ringing shrinks at least tenfold in 1 ms
DECAY_LIMIT = 0.1
PHASE_MARGIN_DEG = 45
GAIN_MARGIN_DB = 6

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class Missing(Exception):
    pass


def value_of(text):
    """A SPICE number such as 3n, 10k or 10.0."""
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise Missing(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1)


def figures(log):
    """The "name = number" lines of a run's log (meas may add "at= ..."), and every line."""
    if not log.is_file():
        raise Missing(f"{log} is missing")
    lines = log.read_text().splitlines()
    found = {}
    for line in lines:
        words = line.split()
        if len(words) >= 3 and words[1] == "=":
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise Missing(f"{log}: {line!r} is garbled")
    return found, lines


def need(found, log, name):
    if name not in found:
        raise Missing(f"{log} prints no {name}")
    return found[name]


def withheld(lines, bench, name):
    return any(line.startswith(f"{bench}:") and f"{name} withheld" in line for line in lines)


def runs(folder, bench, corner, parameter):
    """Each run of a bench at a corner, keyed by one swept parameter's value, in order."""
    found = {}
    for run in (folder / "spec" / bench).glob(f"{corner}_*"):
        match = re.search(rf"{parameter}_([^_]+)", run.name)
        if match:
            found[run] = value_of(match.group(1))
    if not found:
        raise Missing(f"no run of {bench} at {corner} in {folder}")
    return sorted(found.items(), key=lambda item: item[1])


def engineering(value, unit):
    for scale, prefix in ((1e6, "M"), (1e3, "k"), (1, ""), (1e-9, "n"), (1e-12, "p")):
        if abs(value) >= scale:
            return f"{value / scale:g}{prefix}{unit}"
    return f"{value:g}{unit}"


def impedance(folder):
    rows = [("corner", "vref_V", "re_min_kohm", "at_hz", "negative_from_hz", "negative_to_hz", "bands",
             "peak_kohm")]
    for corner in CORNERS:
        log = folder / "spec" / "zout" / corner / "run.log"
        found, lines = figures(log)
        row = [corner] + [f"{need(found, log, name):g}" for name in
                          ("vref", "zout_re_min_kohm", "zout_re_min_hz")]
        bands = need(found, log, "zout_negative_bands")
        if bands > 0:
            row += [f"{need(found, log, name):.4g}" for name in ("zout_neg_from_hz", "zout_neg_to_hz")]
        else:
            row += ["-", "-"]
        row += [f"{bands:g}", f"{need(found, log, 'zout_peak_kohm'):g}"]
        rows.append(row)
    return rows


def loop(folder):
    rows = [("corner", "filter", "ugb_hz", "pm_deg", "gm_db", "ring_decay", "verdict")]
    smallest = {}
    for corner in CORNERS:
        verdicts = []
        for run, ohms in runs(folder, "zout_loop", corner, "rc_ohms"):
            log = run / "run.log"
            found, lines = figures(log)
            decay = need(found, log, "ring_decay")
            phase_margin = need(found, log, "pm_deg")
            if need(found, log, "phase_crossings") > 0:
                gain_margin = need(found, log, "gm_db")
            elif withheld(lines, "zout_loop", "gain margin"):
                gain_margin = float("inf")
            else:
                raise Missing(f"{log} prints no gm_db")
            if decay >= DECAY_LIMIT:
                verdict = "unstable"
            elif phase_margin < PHASE_MARGIN_DEG or gain_margin < GAIN_MARGIN_DB:
                verdict = "stable, margins short"
            else:
                verdict = "stable"
            verdicts.append((ohms, verdict))
            rows.append((corner, f"3n behind {engineering(ohms, 'Ohm')}", f"{need(found, log, 'ugb_hz'):.4g}",
                         f"{phase_margin:.1f}", "-" if gain_margin == float("inf") else f"{gain_margin:.1f}",
                         f"{decay:.3g}", verdict))

        # the smallest resistance from which on every larger one in the list is stable with margin
        good = None
        for ohms, verdict in reversed(verdicts):
            if verdict != "stable":
                break
            good = ohms
        smallest[corner] = "none in the list" if good is None else engineering(good, "Ohm")
    return rows, smallest


def startup(folders):
    rows = [("corner", "filter", "vref_600us_V", "settle_us", "last_500us_V")]
    for corner in CORNERS:
        found_runs = []
        for run in (run for folder in folders for run in (folder / "spec" / "zout_startup").glob(f"{corner}_*")):
            match = re.search(r"rc_farads_([^_]+)_rc_ohms_([^_]+)$", run.name)
            if match:
                found_runs.append((value_of(match.group(1)), value_of(match.group(2)), run))
        if not found_runs:
            raise Missing(f"no run of zout_startup at {corner} in {', '.join(map(str, folders))}")
        for farads, ohms, run in sorted(found_runs, key=lambda item: (-item[0], item[1])):
            log = run / "run.log"
            found, lines = figures(log)
            if "settle_us" in found:
                settle = f"{found['settle_us']:.1f}"
            elif withheld(lines, "zout_startup", "settle_us"):
                settle = "not reached"
            else:
                raise Missing(f"{log} prints no settle_us")
            swing = f"{need(found, log, 'vref_late_min'):.4f}..{need(found, log, 'vref_late_max'):.4f}"
            rows.append((corner, f"{engineering(farads, 'F')} behind {engineering(ohms, 'Ohm')}",
                         f"{need(found, log, 'vref_600us'):.3f}", settle, swing))
    return rows


def aligned(rows):
    widths = [max(len(str(row[i])) for row in rows) for i in range(len(rows[0]))]
    return "\n".join("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
                     for row in rows)


def main(folder):
    folder = Path(folder)
    try:
        loop_rows, smallest = loop(folder / "loop")
        text = [aligned(impedance(folder / "impedance")), "", aligned(loop_rows), ""]
        text += [f"smallest series resistance with 3 nF, {corner}: {ohms}" for corner, ohms in smallest.items()]
        text += ["", aligned(startup([folder / "startup_3n", folder / "startup_small"]))]
    except Missing as problem:
        print(f"zout: {problem}", file=sys.stderr)
        return 1
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/zout"))
