"""Block benches that give the model its parameters, run in ngspice at the sign-off corner.

Each deck includes the corner's header and the cells' netlist from signoff (extracted where a
block is drawn) and one or more fixtures from benches/model/. The instance lines are typed out
here, because the mismatch decks repeat a fixture many times.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import bandgap, parameters

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
PNP_FIXTURE = [BENCHES / "model" / "pnp_fixture.sp"]
RES_FIXTURE = [BENCHES / "model" / "res_fixture.sp"]
AMPLIFIER_FIXTURE = [BENCHES / "model" / "amplifier_fixture.sp", BENCHES / "load.sp"]
DAC_FIXTURE = [BENCHES / "model" / "trim_dac_fixture.sp"]
TEMPERATURES = np.arange(-40.0, 126.0, 5.0)
# The mismatch decks sweep temperature from 27 C, where the trim is made, down to -40 C and up
# to 125 C in even steps that hold both ends (4.1875 and 6.125 C are exact in binary, so no end
# point is lost), and keep every fourth point. The PNP draws lose most of their correlation over
# 50 C or so, so the kept points are closer than that. With steps of 24.5 C one amplifier
# instance in 240 jumped off its branch at 125 C; the finer steps cost no time that shows
# beside the deck's set-up.
SWEEP_DOWN = np.linspace(27.0, -40.0, 17)
SWEEP_UP = np.linspace(27.0, 125.0, 17)
KEPT = slice(None, None, 4)
SIGMA_TEMPERATURES = np.concatenate([SWEEP_DOWN[KEPT][::-1], SWEEP_UP[KEPT][1:]])
NOISE_SWEEP = "dec 10 10 100k"
SINK_CURRENT = 0.25e-6          # res_fixture's sinks
DRIVE = 1.24                    # the resistor array's top, near VREF
# The DAC bench's codes: 8 k + (k mod 8) for k = 0 to 15 takes every coarse tap once and every
# fine tap twice. Each code has a held instance (every string's ends at one voltage) and a driven
# one (each string's top DAC_DRIVE above its bottom), so the difference is the resistors alone.
DAC_BENCH_CODES = [8 * k + k % 8 for k in range(16)]
DAC_DRIVE = 0.05
DAC_DECK = 2
# A tap off its place by one fine unit moves a gate by 1/128 of the A string; the units must
# give every measured tap and string to a hundredth of that.
DAC_TAP_TOLERANCE = 1e-4
INSTANCES = {"pnp": 64, "res": 64, "amplifier": 240}

# ngspice sets up a mismatch deck in a time that grows faster than the square of its devices,
# so the amplifier's instances are split over decks of this many, each with its own seed.
# Five a deck took 0.37 s an instance here, ten took 0.46 s.
AMPLIFIER_DECK = 5


class BenchError(Exception):
    pass


class Corner:
    """What signoff gives a command: the header, the cells and the corner's supply."""

    def __init__(self, folder, header, netlist, vdd, temp, seed=""):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = float(vdd)
        self.temp = float(temp)
        self.seed = seed
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
        return cls(*(os.environ[name] for name in names), seed=os.environ.get("SIGNOFF_SEED", ""))

    def mismatch(self):
        return bool(re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$", self.header.read_text(), re.M))

    def nominal_header(self):
        """The header with mismatch off, for the decks that give the mean values."""
        text = self.header.read_text()
        switched, count = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*[01]\s*$", ".param MC_MM_SWITCH=0",
                                  text, flags=re.M)
        if count != 1:
            raise BenchError(f"{self.header}: expected one '.param MC_MM_SWITCH' line, found {count}")
        path = self.folder / "header_nominal.spice"
        path.write_text(switched)
        return path


def pwl(temperatures, values):
    points = ", ".join(f"{t:g}, {v:.9g}" for t, v in zip(temperatures, values))
    return f"pwl(temper, {points})"


def run(corner, name, body, control, header=None, fixtures=(), seed=None):
    """Writes NAME.sp, runs ngspice on it in the corner's folder and returns its log.

    A seed line goes ahead of the header, because ngspice keeps the first seed it reads.
    """
    includes = [header or corner.header, corner.netlist] + list(fixtures)
    deck = "\n".join([f"* model block bench: {name}"]
                     + ([f".option seed={seed}"] if seed is not None else [])
                     + [f".include {path}" for path in includes]
                     + [body, ".control", "set wr_singlescale", "set wr_vecnames", control,
                        ".endc", ".end", ""])
    path = corner.folder / f"{name}.sp"
    path.write_text(deck)
    return _ngspice(path)


def _ngspice(path):
    name = path.stem
    folder = path.parent
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                    stdout=output, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise BenchError("ngspice is not installed")
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*Error|aborted|doAnalyses", text, re.M | re.I):
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}); see {log}\n{tail}")
    return text


def table(corner, filename, rows=None):
    """The columns of a wrdata file written with a single scale, under one line of names."""
    path = corner.folder / filename
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    data = np.atleast_2d(np.loadtxt(path, skiprows=1))
    if rows is not None and data.shape[0] != rows:
        raise BenchError(f"{path}: {data.shape[0]} rows, expected {rows}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not a number")
    return data


def dc_sweep(temperatures):
    step = temperatures[1] - temperatures[0]
    return f"dc temp {temperatures[0]:g} {temperatures[-1]:g} {step:g}"


def at_points(name, nodes):
    """Two DC sweeps of temperature from 27 C, where the nodesets hold, out to -40 and to 125 C,
    written to NAME_down.txt and NAME_up.txt. Operating points solved one by one from the
    nodesets left an amplifier instance off its branch at 125 C, and so did a sweep in four
    steps; a sweep in fine steps follows the branch."""
    return "\n".join([dc_sweep(SWEEP_DOWN), f"wrdata {name}_down.txt {nodes}",
                      dc_sweep(SWEEP_UP), f"wrdata {name}_up.txt {nodes}"])


def point_table(corner, name):
    """The rows of at_points' files, from -40 to 125 C, one a temperature of SIGMA_TEMPERATURES."""
    down = table(corner, f"{name}_down.txt", len(SWEEP_DOWN))[KEPT]
    up = table(corner, f"{name}_up.txt", len(SWEEP_UP))[KEPT]
    data = np.vstack([down[::-1], up[1:]])
    if np.max(np.abs(data[:, 0] - SIGMA_TEMPERATURES)) > 1e-6:
        raise BenchError(f"{name}: the sweeps' temperatures are not {SIGMA_TEMPERATURES.tolist()}")
    return data


# resistor array

def resistors(corner, header):
    body = "\n".join([f"Vref vref 0 {DRIVE}", "X1 vref va vb vc 0 res_fixture"])
    control = "\n".join(["save v(vref) v(va) v(vb) v(vc)", dc_sweep(TEMPERATURES),
                         "wrdata res.txt v(vref) v(va) v(vb) v(vc)"])
    run(corner, "res", body, control, header, RES_FIXTURE)
    data = table(corner, "res.txt", len(TEMPERATURES))
    vref, va, vb, vc = data[:, 1:5].T
    return {"r2a": (vref - va) / SINK_CURRENT,
            "r2b": (vref - vb) / SINK_CURRENT,
            "r1": (vb - vc) / SINK_CURRENT}


def resistor_mismatch(corner):
    """Sigma of one unit, from every string of every instance: n (ln R - mean)^2 has mean sigma^2."""
    count = INSTANCES["res"]
    body = [f"Vref vref 0 {DRIVE}"] + [f"X{k} vref va{k} vb{k} vc{k} 0 res_fixture" for k in range(count)]
    nodes = " ".join(f"v(va{k}) v(vb{k}) v(vc{k})" for k in range(count))
    control = "\n".join([f"save v(vref) {nodes}", "op", f"wrdata res_mismatch.txt {nodes}"])
    run(corner, "res_mismatch", "\n".join(body), control, fixtures=RES_FIXTURE)
    data = table(corner, "res_mismatch.txt", 1)
    va, vb, vc = data[0, 1:].reshape(count, 3).T
    strings = {"r2a": DRIVE - va, "r2b": DRIVE - vb, "r1": vb - vc}
    total = 0.0
    for name, drop in strings.items():
        logs = np.log(drop)
        total += bandgap.UNITS[name] * np.sum((logs - logs.mean()) ** 2)
    return float(np.sqrt(total / (len(strings) * (count - 1))))


# PNP array

def pnp(corner, header, bias):
    """Vbe of both emitters at the bias current and at twice it, and their noise."""
    body = "\n".join([f"Vsupply vdd 0 dc {corner.vdd} ac 1",
                      f"Bbias ibias 0 V = {pwl(TEMPERATURES, bias * 1e6)}",
                      "Bdouble idouble 0 V = 2*v(ibias)",
                      "X1 e1 e8 ibias vdd 0 pnp_fixture",
                      "X2 e1d e8d idouble vdd 0 pnp_fixture"])
    # a save line would leave .noise with nothing to keep, so it comes after the noise runs
    control = "\n".join([
        f"noise v(e1) vsupply {NOISE_SWEEP}", "setplot noise1", "wrdata pnp_noise1.txt onoise_spectrum",
        f"noise v(e8) vsupply {NOISE_SWEEP}", "setplot noise3", "wrdata pnp_noise8.txt onoise_spectrum",
        "save v(e1) v(e8) v(e1d) v(e8d)",
        dc_sweep(TEMPERATURES), "wrdata pnp.txt v(e1) v(e8) v(e1d) v(e8d)"])
    run(corner, "pnp", body, control, header, PNP_FIXTURE)
    data = table(corner, "pnp.txt", len(TEMPERATURES))
    e1, e8, e1d, e8d = data[:, 1:5].T
    vt = bandgap.thermal_voltage(TEMPERATURES)
    noise1 = table(corner, "pnp_noise1.txt")
    noise8 = table(corner, "pnp_noise8.txt")
    return {"vbe1": e1, "vbe8": e8,
            "ideality1": (e1d - e1) / (vt * np.log(2)), "ideality8": (e8d - e8) / (vt * np.log(2)),
            "noise_frequency": noise1[:, 0], "noise_vbe1": noise1[:, 1], "noise_vbe8": noise8[:, 1]}


def pnp_mismatch(corner, bias):
    count = INSTANCES["pnp"]
    current = np.interp(SIGMA_TEMPERATURES, TEMPERATURES, bias) * 1e6
    body = [f"Vsupply vdd 0 {corner.vdd}", f"Bbias ibias 0 V = {pwl(SIGMA_TEMPERATURES, current)}"]
    body += [f"X{k} e1_{k} e8_{k} ibias vdd 0 pnp_fixture" for k in range(count)]
    nodes = " ".join(f"v(e1_{k}) v(e8_{k})" for k in range(count))
    control = "\n".join([f"save {nodes}", at_points("pnp_mismatch", nodes)])
    run(corner, "pnp_mismatch", "\n".join(body), control, fixtures=PNP_FIXTURE)
    data = point_table(corner, "pnp_mismatch")
    pairs = data[:, 1:].reshape(len(SIGMA_TEMPERATURES), count, 2)
    return {"vbe_covariance": covariance(np.vstack([pairs[:, :, 0], pairs[:, :, 1]]))}


def covariance(rows):
    """Sample covariance of the rows (one variable a row, one instance a column), made exactly
    symmetric for the parameter file's check."""
    matrix = np.cov(rows, ddof=1)
    return ((matrix + matrix.T) / 2).ravel()


# amplifier with the input quad, its bias and its load

NODESET = ("v({x}.g)={g:g} v({x}.xamp.d2)={g:g} v({x}.dp)=0.35 v({x}.dn)=0.35 v({x}.tail)=0.2 "
           "v({x}.kick)=0 v({x}.kickb)={vdd:g} v({x}.nbias)=0.55 v({x}.xstart.k)={k:g} "
           "v({vref})={vref_value:.6g}")


def _amplifier_body(corner, point, count):
    """The fixture's va and vb are the pair's gates, the DAC's taps sa and sb."""
    body = [f"Vsupply vdd 0 dc {corner.vdd} ac 1", "Ren vdd en 1k",
            f"Bva va 0 V = {pwl(TEMPERATURES, point.sa)}",
            f"Bdrop drop 0 V = {pwl(TEMPERATURES, point.vref - point.sb)}",
            f"Bicore icore 0 V = {pwl(TEMPERATURES, (point.i2a + point.i2b) * 1e6)}"]
    for k in range(count):
        body.append(f"X{k} va vb{k} vref{k} drop icore iptat{k} en vdd 0 amplifier_fixture")
        nodeset = NODESET.format(x=f"x{k}", g=corner.vdd - 0.7, vdd=corner.vdd, k=corner.vdd - 0.3,
                                 vref=f"vref{k}", vref_value=float(np.mean(point.vref)))
        body.append(f".nodeset {nodeset}")
    return "\n".join(body)


def amplifier(corner, header, point):
    """Systematic offset over temperature and input noise at the corner's temperature.

    The fixture follows its input with a gain of one, so the noise at vref is the input noise.
    """
    body = _amplifier_body(corner, point, 1)
    control = "\n".join([
        f"noise v(vref0) vsupply {NOISE_SWEEP}", "setplot noise1", "wrdata amplifier_noise.txt onoise_spectrum",
        "save v(va) v(vb0) v(vref0)",
        dc_sweep(TEMPERATURES), "wrdata amplifier.txt v(va) v(vb0) v(vref0)"])
    run(corner, "amplifier", body, control, header, AMPLIFIER_FIXTURE)
    data = table(corner, "amplifier.txt", len(TEMPERATURES))
    va, vb, vref = data[:, 1:4].T
    _check_follows(vref, point.vref, "amplifier")
    noise = table(corner, "amplifier_noise.txt")
    return {"offset": va - vb, "noise_amplifier": noise[:, 1]}


def amplifier_mismatch(corner, point):
    offsets = []
    for deck in range(INSTANCES["amplifier"] // AMPLIFIER_DECK):
        name = f"amplifier_mismatch{deck}"
        body = _amplifier_body(corner, point, AMPLIFIER_DECK)
        nodes = " ".join(f"v(vb{k}) v(vref{k})" for k in range(AMPLIFIER_DECK))
        control = "\n".join([f"save v(va) {nodes}", at_points(name, f"v(va) {nodes}")])
        run(corner, name, body, control, fixtures=AMPLIFIER_FIXTURE, seed=deck_seed(corner, deck))
        data = point_table(corner, name)
        pairs = data[:, 2:].reshape(len(SIGMA_TEMPERATURES), AMPLIFIER_DECK, 2)
        expected = np.interp(SIGMA_TEMPERATURES, TEMPERATURES, point.vref)
        _check_follows(pairs[:, :, 1], expected[:, None], name)
        offsets.append(data[:, 1:2] - pairs[:, :, 0])
    if any(np.array_equal(first, second) for index, first in enumerate(offsets) for second in offsets[:index]):
        raise BenchError("two amplifier mismatch decks gave the same draws; their seeds did not take")
    return {"offset_covariance": covariance(np.hstack(offsets)),
            "offset_instances": INSTANCES["amplifier"]}


def deck_seed(corner, deck):
    """A seed for each mismatch deck, fixed by the sample's own seed."""
    return 1000 * int(corner.seed) + deck


def _check_follows(vref, expected, name):
    """A fixture that fell into its start-up state or rail sits far from the core's VREF."""
    if np.max(np.abs(vref - expected)) > 0.05:
        raise BenchError(f"{name}: the fixture's vref is more than 50 mV from the core's; "
                         "it is not on its operating point")


# the trim DAC

def _dac_instance(name, code, ends):
    """A trim_dac_fixture at code whose six string ends each hang from a node of ends through
    an ammeter, so i(v<name>at) is the current into the A string's top, and so on."""
    lines = []
    nodes = []
    for port, source in zip(("at", "ab", "bt", "bb", "ct", "cb"), ends):
        lines.append(f"V{name}{port} {source} {name}{port} 0")
        nodes.append(f"{name}{port}")
    lines.append(f"X{name} {' '.join(nodes)} {name}sa {name}sb vdd 0 trim_dac_fixture code={code}")
    return lines


def trim_dac(corner, header, point):
    """The DAC's units and its trees' leakage from -40 to 125 C, at the core's voltages.

    Each code of DAC_BENCH_CODES has two instances. The held one has each string's ends at the
    core's voltage there (the A string at the 1x emitter, the B string at R1's top, the R1 leg
    at the 8x emitters), so its currents and gate shifts are the leakage alone. The driven one
    has each string's top DAC_DRIVE higher, and its differences from the held one are the
    resistor divider's: each string's resistance and its gate's height. The units are then
    checked against every tap and string, so a leaf whose taps moved fails here. ngspice sets
    up a deck in a time that grows fast with its instances (two codes 1.2 s, eight 9.5 s), so
    each deck holds DAC_DECK codes.
    """
    rows = []
    for deck in range(0, len(DAC_BENCH_CODES), DAC_DECK):
        codes = DAC_BENCH_CODES[deck:deck + DAC_DECK]
        body = [f"Vsupply vdd 0 {corner.vdd}",
                f"Bea ea 0 V = {pwl(TEMPERATURES, point.e1)}",
                f"Beb eb 0 V = {pwl(TEMPERATURES, point.vr1)}",
                f"Bec ec 0 V = {pwl(TEMPERATURES, point.e8)}"]
        body += [f"Bu{end} u{end} 0 V = v(e{end}) + {DAC_DRIVE:g}" for end in "abc"]
        columns = ["v(ea)", "v(eb)"]
        for k, code in enumerate(codes):
            body += _dac_instance(f"h{k}", code, ("ea", "ea", "eb", "eb", "ec", "ec"))
            body += _dac_instance(f"d{k}", code, ("ua", "ea", "ub", "eb", "uc", "ec"))
            columns += [f"i(vh{k}{port})" for port in ("at", "ab", "bt", "bb", "ct", "cb")]
            columns += [f"v(h{k}sa)", f"v(h{k}sb)", f"i(vd{k}at)", f"i(vd{k}bt)", f"i(vd{k}ct)",
                        f"v(d{k}sa)", f"v(d{k}sb)"]
        names = " ".join(columns)
        name = f"trim_dac{deck // DAC_DECK}"
        control = "\n".join([f"save {names}", dc_sweep(TEMPERATURES), f"wrdata {name}.txt {names}"])
        run(corner, name, "\n".join(body), control, header, DAC_FIXTURE)
        data = table(corner, f"{name}.txt", len(TEMPERATURES))
        # wrdata with a single scale: the sweep, then one column a vector
        ea, eb = data[:, 1], data[:, 2]
        rows.append(data[:, 3:].reshape(len(TEMPERATURES), len(codes), 13).transpose(1, 2, 0))
    per_code = np.concatenate(rows)
    (held_at, held_ab, held_bt, held_bb, held_ct, held_cb, held_sa, held_sb,
     driven_at, driven_bt, driven_ct, driven_sa, driven_sb) = per_code.transpose(1, 0, 2)
    return dac_units(DAC_BENCH_CODES, ea, eb,
                     held=(held_at, held_ab, held_bt, held_bb, held_ct, held_cb, held_sa, held_sb),
                     driven=(driven_at, driven_bt, driven_ct, driven_sa, driven_sb))


def dac_units(codes, ea, eb, held, driven, drive=DAC_DRIVE, tolerance=DAC_TAP_TOLERANCE):
    """The DAC's parameters from its bench's readings, one row a code of codes and one column a
    temperature: the held instances' currents into each string's ends and gate voltages, and
    the driven instances' currents into each string's top and gate voltages."""
    held_at, held_ab, held_bt, held_bb, held_ct, held_cb, held_sa, held_sb = held
    driven_at, driven_bt, driven_ct, driven_sa, driven_sb = driven
    codes = np.asarray(codes)
    fine, coarse = bandgap.taps(codes)
    if sorted(set(coarse)) != list(range(bandgap.COARSE_TAPS)) or sorted(set(fine)) != list(range(bandgap.FINE_TAPS)):
        raise BenchError("the DAC bench's codes must take every fine and every coarse tap")

    a_string = drive / (driven_at - held_at)
    b_string = drive / (driven_bt - held_bt)
    r1_leg = drive / (driven_ct - held_ct)
    a_gate = a_string * (driven_sa - held_sa) / drive
    b_gate = b_string * (driven_sb - held_sb) / drive

    coarse_unit = np.mean(b_string, axis=0) / bandgap.B_COARSE
    fine_unit = np.mean([(a_gate[row] - bandgap.A_BELOW * coarse_unit) / fine[row]
                         for row in range(len(codes)) if fine[row] > 0], axis=0)
    expected = {
        "A string": (a_string, (bandgap.A_BELOW + bandgap.A_ABOVE) * coarse_unit + bandgap.A_FINE * fine_unit),
        "gate A": (a_gate, bandgap.A_BELOW * coarse_unit + fine[:, None] * fine_unit),
        "B string": (b_string, bandgap.B_COARSE * coarse_unit + 0 * fine[:, None]),
        "gate B": (b_gate, (bandgap.B_COARSE - coarse[:, None]) * coarse_unit),
    }
    scale = (bandgap.A_BELOW + bandgap.A_ABOVE) * coarse_unit + bandgap.A_FINE * fine_unit
    for what, (measured, model) in expected.items():
        worst = np.max(np.abs(measured - model) / scale)
        if worst > tolerance:
            row = int(np.argmax(np.max(np.abs(measured - model) / scale, axis=-1)))
            raise BenchError(f"trim_dac: {what} at code {codes[row]} is {worst:.2e} of the A string "
                             "from where the model's units put it; the leaf's strings or taps are "
                             "not as model/bandgap.py counts them")
    if np.max(np.abs(r1_leg - r1_leg.mean(axis=0)) / r1_leg.mean(axis=0)) > tolerance:
        raise BenchError("trim_dac: the R1 leg's resistance changes with the code")
    if np.max(np.abs(held_ct) + np.abs(held_cb)) > 1e-11:
        raise BenchError("trim_dac: the R1 leg leaks, and the model has no leakage there")

    by_fine = [int(np.flatnonzero(fine == tap)[0]) for tap in range(bandgap.FINE_TAPS)]
    by_coarse = [int(np.flatnonzero(coarse == tap)[0]) for tap in range(bandgap.COARSE_TAPS)]
    return {"dac_fine": fine_unit, "dac_coarse": coarse_unit, "dac_r1_leg": r1_leg.mean(axis=0),
            "dac_a_top_leak": held_at[by_fine].ravel(),
            "dac_a_bottom_leak": held_ab[by_fine].ravel(),
            "dac_a_gate_shift": (held_sa - ea)[by_fine].ravel(),
            "dac_b_top_leak": held_bt[by_coarse].ravel(),
            "dac_b_bottom_leak": held_bb[by_coarse].ravel(),
            "dac_b_gate_shift": (held_sb - eb)[by_coarse].ravel()}


# the whole circuit

def _bench_as_signoff_runs_it(corner, bench, name):
    """Runs benches/BENCH.sp in the corner's folder as NAME.sp, with the corner's header and
    cells, and its own includes taken from benches/."""
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    deck = [f"* model: {name}, from benches/{bench}.sp",
            f".include {corner.header}", f".include {corner.netlist}"]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f".include {(BENCHES / words[1]).resolve()}"
        deck.append(line)
    path = corner.folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    _ngspice(path)


def whole_circuit(corner):
    """VREF(T) of the transistors, from the tempco bench as signoff runs it, at the same corner."""
    _bench_as_signoff_runs_it(corner, "tempco", "whole_circuit")
    data = np.loadtxt(corner.folder / "vref_temp.txt")
    if data.ndim != 2 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{corner.folder / 'vref_temp.txt'} is not a temperature sweep")
    return data[:, 0], data[:, 1]


def every_code(corner):
    """VREF of the transistors at every trim code, at the corner's temperature and supply, from
    the trim_codes bench as signoff runs it. Its sweep steps the code from 0.25 to 127.25."""
    _bench_as_signoff_runs_it(corner, "trim_codes", "every_code")
    path = corner.folder / "trim_codes.txt"
    data = np.loadtxt(path) if path.is_file() else np.empty((0, 0))
    if data.ndim != 2 or data.shape[0] != bandgap.CODES or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} is not a sweep of the {bandgap.CODES} codes")
    codes = np.round(data[:, 0] - 0.25).astype(int)
    if not np.array_equal(codes, np.arange(bandgap.CODES)):
        raise BenchError(f"{path}: the sweep's codes are not 0 to {bandgap.CODES - 1}")
    return codes, data[:, 1]


# all of it

def parameters_for(corner, path, mismatch):
    """Runs the block benches in order and writes the parameter file.

    The resistors give the bias for the PNP bench (VT ln 8 / R1). A first pass of the model
    without the DAC and the offset gives the DAC bench the core's voltages at its strings' ends,
    and a second pass with the DAC gives the amplifier fixture its gates, VREF and core current.
    """
    header = corner.nominal_header()
    values = {"vdd": corner.vdd, "temperature": TEMPERATURES}
    values.update(resistors(corner, header))
    bias = bandgap.thermal_voltage(TEMPERATURES) * np.log(8) / values["r1"]
    values["bias_current"] = bias
    values.update(pnp(corner, header, bias))
    values["offset"] = np.zeros_like(TEMPERATURES)
    point = bandgap.solve(bandgap.Core.from_parameters(values, offset=False))
    values.update(trim_dac(corner, header, point))
    point = bandgap.solve(bandgap.Core.from_parameters(values, offset=False))
    values.update(amplifier(corner, header, point))

    if mismatch:
        if not corner.mismatch():
            raise BenchError("the yield needs mismatch, but the header has MC_MM_SWITCH off "
                             "(run it as a sample)")
        values["mismatch_instances"] = min(INSTANCES.values())
        values["sigma_temperature"] = SIGMA_TEMPERATURES
        values.update(pnp_mismatch(corner, bias))
        values["sigma_unit"] = resistor_mismatch(corner)
        values.update(amplifier_mismatch(corner, point))

    order = list(parameters.CORE) + list(parameters.DAC) + (list(parameters.MISMATCH) if mismatch else [])
    parameters.write(path, {name: values[name] for name in order},
                     comment=f"rein-centroid model parameters from the block benches in {corner.folder}")
    return path
