import argparse
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from porvane import ngspice
from porvane.amplifier import budget, cascade, opamp as opamps, schematic

TARGET_HZ = 265e6
LEVEL_OHM = 3000.0          # R2 = R3 at the typical code
LOAD_OHM = 3000.0           # rated load between the outputs, twice biquad 1's R1
GATE_BIAS = 0.75            # VG of AC-coupled inputs
BAND = (0.5, 1.5)           # fit band, in units of the target f0
BAND_POINTS = 41
FIT_POINTS = 10             # fewest points a fit takes
RESIDUAL_LIMIT = 0.02       # most rms relative error that a fit may leave
RPPD_WIDTH_UM = 2.0
CALIBRATION_LENGTHS_UM = (10.0, 50.0)
CALIBRATION_SIDES_UM = (8.0, 24.0)
TYPICAL_CODE = 3
CODES = range(8)
QS = (1.0, 1.6, 2.2)
STEPS = ((1.07, 1.07), (1.07, 1.12), (1.12, 1.12), (1.12, 1.18))
CHOICE_R = 1.12             # the step whose R4 step is chosen by the spread over the locked corners
LOCKED = ("typical", "slow_hot", "fast_cold")
R4_BOUND = 20.0             # R4 over its ideal value
PREDISTORT_ROUNDS = 20
RETUNE_ROUNDS = 10
TOLERANCE = 2e-4            # relative, on f0 and on Q
SETTLED_V = 1e-3            # output common mode change over the last OP
WORKERS = 3
OUT = Path("build/biquad")
SPICE = Path("build/spice")
TABLES = Path("doc/biquad_tables.rst")


class BiquadError(Exception):
    pass


def corner_names():
    return list(cascade.CORNERS)


# PASSIVES

@dataclass(frozen=True)
class Calibration:
    """rppd bars of one width and square cap_cmim units at typical, as the kit's models give them."""
    width_um: float
    ohm_per_um: float
    end_ohm: float          # both ends together
    farad_per_um2: float
    farad_per_um: float     # per um of perimeter

    def length_um(self, ohm):
        length = (ohm - self.end_ohm) / self.ohm_per_um
        if length <= 0:
            raise BiquadError(f"{ohm:.4g} ohm is below the ends of an rppd bar {self.width_um:g} um wide")
        return length

    def side_um(self, farad):
        a, b = self.farad_per_um2, 4 * self.farad_per_um
        return (-b + math.sqrt(b * b + 4 * a * farad)) / (2 * a)


def calibrate(folder, width_um=RPPD_WIDTH_UM, lengths_um=CALIBRATION_LENGTHS_UM, sides_um=CALIBRATION_SIDES_UM):
    """Resistance of rppd bars of two lengths at one width and capacitance of two square MIM units, at typical, fitted
    as a straight line in length and a quadratic in side."""
    lines = ["* passive calibration"]
    control = ["op"]
    for k, length in enumerate(lengths_um):
        lines += [f"Vr{k} r{k} 0 dc 0.1", f"XR{k} r{k} 0 0 rppd w={width_um:g}u l={length:g}u b=0"]
        control += [f"let rbar{k} = 0.1 / (-i(vr{k}))", f"print rbar{k}"]
    control.append("ac lin 1 1e7 1e7")
    for k, side in enumerate(sides_um):
        lines += [f"Vc{k} c{k} 0 dc 0 ac 1", f"XC{k} c{k} 0 cap_cmim w={side:g}u l={side:g}u"]
        control += [f"let cmim{k} = imag(-i(vc{k})) / (2 * pi * 1e7)", f"print cmim{k}"]
    deck = "\n".join(lines + [".control", ngspice.ONE_THREAD] + control + [".endc", ".end"]) + "\n"
    typical = cascade.CORNERS["typical"]
    figures = ngspice.run(deck, folder, process=typical.process, temp=typical.temp, vdd=typical.vdd,
                          res=typical.res, cap=typical.cap)
    ohms = [figures[f"rbar{k}"][0] for k in range(len(lengths_um))]
    farads = [figures[f"cmim{k}"][0] for k in range(len(sides_um))]
    slope, ends = np.polyfit(lengths_um, ohms, 1)
    area, perimeter = np.linalg.solve([[x * x, 4 * x] for x in sides_um], farads)
    return Calibration(width_um, float(slope), float(ends), float(area), float(perimeter))


# NETWORK

@dataclass(frozen=True)
class Biquad:
    """Passives of one side at the typical code, in ohm and F; C1 = C2 = c."""
    r1: float
    r2: float
    r3: float
    r4: float
    c: float

    def at_code(self, code, r, s, typical=TYPICAL_CODE):
        """R3 steps by r^2 and R4 by s per code, so f0 falls by about r per code."""
        steps = code - typical
        return replace(self, r3=self.r3 * r ** (2 * steps), r4=self.r4 * s ** steps)


def ideal(f0=TARGET_HZ, q=1.6, level=LEVEL_OHM, gain=1.0):
    return Biquad(r1=level / gain, r2=level, r3=level, r4=q * level, c=1 / (2 * math.pi * f0 * level))


def netlist(biquad, name, amplifier, calibration=None, ideal_opamp=False):
    """The test biquad as a deck body: two op-amps of the set name, both fed by bias_ref, the input from vd at the
    common mode of source Vcm, the rated load on op-amp B's outputs. Without a calibration the passives are plain R
    and C elements."""
    def resistor(label, a, b, ohm):
        if calibration is None:
            return f"R{label} {a} {b} {ohm:.6g}"
        return f"XR{label} {a} {b} 0 rppd w={calibration.width_um:g}u l={calibration.length_um(ohm):.6g}u b=0"

    # Bottom plate on the op-amp output, where its capacitance to the substrate is driven
    def capacitor(label, top, bottom, farad):
        if calibration is None:
            return f"C{label} {top} {bottom} {farad:.6g}"
        side = calibration.side_um(farad)
        return f"XC{label} {top} {bottom} cap_cmim w={side:.6g}u l={side:.6g}u"

    lines = [schematic.ideal_subckt(name, amplifier).rstrip()] if ideal_opamp else []
    lines += ["Vdd vdd 0 {vdd}", f"Xbias ib0 ib1 wellb vdd 0 {opamps.BIAS}", "Vcm cm 0 dc 0", "Vd vd 0 dc 0 ac 1",
              "Einp inp cm vd 0 0.5", "Einn inn cm vd 0 -0.5"]
    extra = ""
    if amplifier.load_bulk == "well":
        lines.append("Vwell well wellb 0")
        extra += " well"
    if amplifier.input == "ac":
        lines.append(f"Vvg vg 0 {GATE_BIAS}")
        extra += " vg"

    for side, other in (("p", "n"), ("n", "p")):
        lines += [resistor(f"1{side}", f"in{side}", f"sa{other}", biquad.r1),
                  resistor(f"2{side}", f"ob{side}", f"sa{side}", biquad.r2),
                  resistor(f"4{side}", f"oa{side}", f"sa{other}", biquad.r4),
                  capacitor(f"1{side}", f"sa{other}", f"oa{side}", biquad.c),
                  resistor(f"3{side}", f"oa{side}", f"sb{other}", biquad.r3),
                  capacitor(f"2{side}", f"sb{other}", f"ob{side}", biquad.c)]
    for k, half in enumerate("ab"):
        lines.append(f"X{half} s{half}p s{half}n o{half}p o{half}n x{half}p x{half}n ib{k} vdd 0{extra} {name}")
    lines += [f"Rload obp obn {LOAD_OHM:.6g}", f"Cloadp obp 0 {cascade.VSS_LOAD_PF}p",
              f"Cloadn obn 0 {cascade.VSS_LOAD_PF}p"]
    return "\n".join(lines) + "\n"


def includes(name, spice=SPICE, ideal_opamp=False):
    files = [Path(spice) / f"{opamps.BIAS}.spice"]
    if not ideal_opamp:
        files.insert(0, Path(spice) / f"{name}.spice")
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise BiquadError(f"no {', '.join(missing)}; run python -m porvane.amplifier.opamp first")
    return files


# MEASUREMENT

def band_of(f0=TARGET_HZ):
    return BAND[0] * f0, BAND[1] * f0


def ac(biquad, name, amplifier, folder, corner, calibration=None, ideal_opamp=False, f0=TARGET_HZ, spice=SPICE):
    """Frequencies and complex differential output over the fit band, and the operating point's figures: ocm_v, op-amp
    B's output common mode after each OP, ocm_a_v, op-amp A's, and idd_ma.

    The input source is set to op-amp B's output common mode by two OPs of the same deck, each moving Vcm to what the
    one before found, and a third OP under the AC analysis."""
    body = netlist(biquad, name, amplifier, calibration, ideal_opamp)
    measure = "let ocm = (v(obp) + v(obn)) / 2\nprint ocm\n"
    low, high = band_of(f0)
    control = ("op\n" + measure + "alter vcm dc = ocm\n") * 2 + "op\n" + measure + (
        "let ocm_a = (v(oap) + v(oan)) / 2\nprint ocm_a\nlet idd = -i(vdd)\nprint idd\n"
        f"ac lin {BAND_POINTS} {low:.6g} {high:.6g}\n"
        f"wrdata {Path(folder).resolve()}/ac.txt real(v(obp)-v(obn)) imag(v(obp)-v(obn))")
    deck = f"* test biquad\n{body}.option reltol=1e-4\n.control\n{ngspice.ONE_THREAD}\n{control}\n.endc\n.end\n"
    figures = ngspice.run(deck, folder, includes(name, spice, ideal_opamp), process=corner.process, temp=corner.temp,
                          vdd=corner.vdd, res=corner.res, cap=corner.cap)
    freq, columns = cascade.read_table(Path(folder) / "ac.txt")
    return freq, columns[:, 0] + 1j * columns[:, 1], {"ocm_v": figures["ocm"], "ocm_a_v": figures["ocm_a"][0],
                                                      "idd_ma": figures["idd"][0] * 1e3}


def settled(ocm, limit=SETTLED_V):
    """The last output common mode; a last OP that moved it by more than limit fails."""
    if len(ocm) < 2:
        raise BiquadError("fewer than two output common modes")
    if abs(ocm[-1] - ocm[-2]) > limit:
        raise BiquadError(f"the output common mode moved {abs(ocm[-1] - ocm[-2]) * 1e3:.2f} mV in the last OP, more "
                          f"than {limit * 1e3:g} mV")
    return ocm[-1]


def fit(freq, h, band):
    """f0_hz, q, k, the far pole's and the zero's time constants and residual (rms of the relative complex error) of the
    low-pass K w0^2 (1 + s tz) / ((s^2 + s w0/Q + w0^2)(1 + s tp)) that best fits h over band, a (low, high) pair in
    Hz. The op-amps add a far pole and a zero to the section, and a bare second-order fit leaves 12 to 20 % of error
    and moves with its band, so f0 and Q are those of the complex pair of this fuller model."""
    freq, h = np.asarray(freq, dtype=float), np.asarray(h, dtype=complex)
    keep = (freq >= band[0]) & (freq <= band[1])
    if keep.sum() < FIT_POINTS:
        raise BiquadError(f"{keep.sum()} points from {band[0] / 1e6:.4g} to {band[1] / 1e6:.4g} MHz, fewer than "
                          f"{FIT_POINTS}")
    s, hb = 2j * math.pi * freq[keep], h[keep]

    # START: h (s^2 + a1 s + a0) = b0, linear in b0, a1, a0
    matrix = np.column_stack([np.ones_like(s), -s * hb, -hb])
    rhs = s ** 2 * hb
    b0, a1, a0 = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]), np.concatenate([rhs.real, rhs.imag]),
                                 rcond=None)[0]
    if not a0 > 0:
        raise BiquadError("the response over the band is no second-order low-pass")
    w0 = math.sqrt(a0)

    # REFINE: on the relative error, with 1/Q free to pass zero; time constants in units of 1/w0
    def error(p):
        w, damping, k, tp, tz = math.exp(p[0]), p[1], p[2], p[3] / w0, p[4] / w0
        return (k * w ** 2 * (1 + s * tz) / ((s ** 2 + s * w * damping + w ** 2) * (1 + s * tp)) - hb) / np.abs(hb)

    def stacked(p):
        e = error(p)
        return np.concatenate([e.real, e.imag])

    p = optimize.least_squares(stacked, [math.log(w0), a1 / w0, b0 / a0, 0.0, 0.0], xtol=1e-12, ftol=1e-12).x
    residual = float(np.sqrt(np.mean(np.abs(error(p)) ** 2)))
    if not residual <= RESIDUAL_LIMIT:
        raise BiquadError(f"the section's model leaves {residual:.1%} of error over the band, more than "
                          f"{RESIDUAL_LIMIT:.0%}")
    return {"f0_hz": math.exp(p[0]) / (2 * math.pi), "q": 1 / p[1] if p[1] else math.inf, "inverse_q": p[1],
            "k": p[2], "tp_s": p[3] / w0, "tz_s": p[4] / w0, "residual": residual}


def measure(biquad, name, amplifier, folder, corner, calibration=None, ideal_opamp=False, f0=TARGET_HZ, spice=SPICE):
    """The fit of one AC run and its operating point."""
    freq, h, op = ac(biquad, name, amplifier, folder, corner, calibration, ideal_opamp, f0, spice)
    return {**fit(freq, h, band_of(f0)), "ocm_v": settled(op["ocm_v"]), "ocm_a_v": op["ocm_a_v"],
            "idd_ma": op["idd_ma"]}


# PRE-DISTORTION

def predistort(measure_at, f0, q, level=LEVEL_OHM, rounds=PREDISTORT_ROUNDS, bound=R4_BOUND):
    """C1 = C2 and R4 at which measure_at(c, r4) fits f0 and q within TOLERANCE, the fit there and the count of runs.

    Broyden steps on (ln C, level / R4) against (ln f0, 1/Q), from the ideal values and the ideal Jacobian; R4 is
    held at most bound times its ideal value."""
    start = ideal(f0, q, level)
    x = np.array([math.log(start.c), level / start.r4])
    floor = 1 / (bound * q)
    target = np.array([math.log(f0), 1 / q])
    jacobian = np.array([[-1.0, 0.0], [0.0, 1.0]])
    last = None
    for run in range(1, rounds + 1):
        found = measure_at(math.exp(x[0]), level / x[1])
        y = np.array([math.log(found["f0_hz"]), found["inverse_q"]])
        error = y - target
        if abs(error[0]) < TOLERANCE and abs(error[1]) < TOLERANCE * target[1]:
            return math.exp(x[0]), level / x[1], found, run
        if x[1] <= floor and error[1] > 0:
            raise BiquadError(f"Q of {q} not reached with R4 at {bound:g} times {q * level:.4g} ohm "
                              f"(Q {found['q']:.4g})")
        if last is not None:
            dx, dy = x - last[0], y - last[1]
            jacobian += np.outer(dy - jacobian @ dx, dx) / (dx @ dx)
        last = (x.copy(), y)
        x = x + np.linalg.solve(jacobian, -error)
        x[1] = max(x[1], floor)
    raise BiquadError(f"f0 of {f0 / 1e6:.4g} MHz and Q of {q} not reached in {rounds} runs")


# RE-TUNING

def continuous_code(f0_at, target, r, start=TYPICAL_CODE, rounds=RETUNE_ROUNDS):
    """The real code at which f0_at(code) is target within TOLERANCE, by secant steps on ln f0 from a slope of
    -ln r per code."""
    code, slope, last = start, -math.log(r), None
    for _ in range(rounds):
        error = math.log(f0_at(code) / target)
        if abs(error) < TOLERANCE:
            return code
        if last is not None:
            slope = (error - last[1]) / (code - last[0])
            if not slope < 0:
                raise BiquadError(f"f0 does not fall as the code rises from {last[0]:.4f} to {code:.4f}")
        last = (code, error)
        code -= error / slope
    raise BiquadError(f"no code put f0 at {target / 1e6:.4g} MHz in {rounds} runs")


def nearest_code(f0_by_code, target):
    """The code whose f0 is nearest target; of two equally near, the lower."""
    if not f0_by_code:
        raise BiquadError("no code to pick from")
    return min(sorted(f0_by_code), key=lambda code: abs(f0_by_code[code] - target))


def neighbours(code, codes=CODES):
    """The integer codes on either side of a real code, within codes."""
    return sorted({min(max(k, codes[0]), codes[-1]) for k in (math.floor(code), math.ceil(code))})


def spread(record, corners=LOCKED):
    """Largest less smallest 1/Q at the nearest code over corners of one case's record."""
    values = [1 / record["corners"][corner]["nearest"]["q"] for corner in corners]
    return max(values) - min(values)


def choose_s(spreads):
    """The R4 step with the least spread, from {s: [spread at each Q]}, judged by each step's largest spread."""
    if not spreads:
        raise BiquadError("no R4 step to choose from")
    return min(sorted(spreads), key=lambda s: max(spreads[s]))


# TABLE RUNS

def design_task(name, amplifier, q, calibration, folder, f0=TARGET_HZ, spice=SPICE):
    """The pre-distorted biquad of one op-amp set and Q at typical, or the error that stopped it."""
    typical = cascade.CORNERS["typical"]
    base = ideal(f0, q)
    runs = iter(range(PREDISTORT_ROUNDS))

    def measure_at(c, r4):
        return measure(replace(base, c=c, r4=r4), name, amplifier, Path(folder) / f"fit{next(runs)}", typical,
                       calibration, f0=f0, spice=spice)

    try:
        c, r4, found, count = predistort(measure_at, f0, q)
    except (BiquadError, ngspice.SimulationError) as error:
        return {"error": str(error)}
    return {"biquad": asdict(replace(base, c=c, r4=r4)), "fit": found, "runs": count}


def corner_task(name, amplifier, biquad, target, corner_name, calibration, folder, steps=STEPS, spice=SPICE):
    """At one corner, the fit at the typical code and, for each (r, s), the continuous code that puts f0 back at
    target and the nearest integer code, each with its fit."""
    corner = cascade.CORNERS[corner_name]
    biquad = Biquad(**biquad)
    cache = {}

    def at(code, r, s):
        key = TYPICAL_CODE if code == TYPICAL_CODE else (r, s, code)
        if key not in cache:
            label = f"code{TYPICAL_CODE}" if key == TYPICAL_CODE else f"r{r:g}_s{s:g}/code{code:.6f}"
            cache[key] = measure(biquad.at_code(code, r, s), name, amplifier, Path(folder) / label, corner,
                                 calibration, spice=spice)
        return cache[key]

    try:
        result = {"before": {"code": TYPICAL_CODE, **at(TYPICAL_CODE, 1.0, 1.0)}, "steps": {}}
        for r, s in steps:
            continuous = continuous_code(lambda code: at(code, r, s)["f0_hz"], target, r)
            nearest = nearest_code({k: at(k, r, s)["f0_hz"] for k in neighbours(continuous)}, target)
            result["steps"][step_key(r, s)] = {"continuous": {"code": continuous, **at(continuous, r, s)},
                                               "nearest": {"code": nearest, **at(nearest, r, s)}}
    except (BiquadError, ngspice.SimulationError) as error:
        return {"error": str(error)}
    return result


def step_key(r, s):
    return f"r{r:g}_s{s:g}"


def record_file(folder, name, q, r, s):
    return Path(folder) / f"{name}_q{q:g}_{step_key(r, s)}.json"


def with_shifts(point, typical_q):
    return {**point, "shift": 1 / point["q"] - 1 / typical_q}


def records(name, amplifier, q, design, corners, calibration, commit, steps=STEPS, f0=TARGET_HZ):
    """One record per (r, s) of an op-amp set and Q, each shift of 1/Q taken against typical at the typical code."""
    common = {"opamp_set": name, "opamp": asdict(amplifier), "commit": commit, "q_target": q, "f0_target_hz": f0,
              "typical_code": TYPICAL_CODE, "level_ohm": LEVEL_OHM, "gain": 1.0, "load_ohm": LOAD_OHM,
              "load_pf": cascade.VSS_LOAD_PF, "band_hz": list(band_of(f0)), "band_points": BAND_POINTS,
              "calibration": asdict(calibration), "design": design}
    typical = corners.get("typical", {})
    typical_q = typical.get("before", {}).get("q")
    found = {}
    for r, s in steps:
        table = {}
        for corner_name, result in corners.items():
            if "error" in result:
                table[corner_name] = {"error": result["error"]}
                continue
            if typical_q is None:
                table[corner_name] = {"error": "no fit at typical to take the shift against"}
                continue
            step = result["steps"][step_key(r, s)]
            table[corner_name] = {"before": with_shifts(result["before"], typical_q),
                                  "nearest": with_shifts(step["nearest"], typical_q),
                                  "continuous": with_shifts(step["continuous"], typical_q)}
        found[(r, s)] = {**common, "r": r, "s": s, "corners": table}
    return found


def geometry(design, calibration):
    """rppd lengths and the cap_cmim side of a design's passives, in um."""
    biquad = design["biquad"]
    return {**{f"{key}_length_um": calibration.length_um(biquad[key]) for key in ("r1", "r2", "r3", "r4")},
            "c_side_um": calibration.side_um(biquad["c"])}


def run_table(parameters=opamps.PARAMETERS, out=OUT, spice=SPICE, qs=QS, steps=STEPS, corners=None,
              workers=WORKERS):
    """Every op-amp set, Q and (r, s) at every corner, at most workers ngspice runs at once; one JSON per case."""
    corners = corners or corner_names()
    sets = opamps.read(parameters)
    for name in sets:
        includes(name, spice)
    out = Path(out)
    runs = out / "runs"
    calibration = calibrate(runs / "calibration")
    commit = budget.commit()
    case = lambda name, q: runs / name / f"q{q:g}"
    with ProcessPoolExecutor(workers) as pool:
        pending = {(name, q): pool.submit(design_task, name, amplifier, q, calibration, case(name, q) / "design",
                                          spice=spice)
                   for name, amplifier in sets.items() for q in qs}
        designs = {key: future.result() for key, future in pending.items()}
        pending = {(name, q, corner): pool.submit(corner_task, name, sets[name], design["biquad"],
                                                  design["fit"]["f0_hz"], corner, calibration,
                                                  case(name, q) / corner, steps, spice)
                   for (name, q), design in designs.items() if "error" not in design for corner in corners}
        results = {key: future.result() for key, future in pending.items()}

    written = []
    for (name, q), design in designs.items():
        if "error" not in design:
            design = {**design, "geometry": geometry(design, calibration)}
        found = {corner: results.get((name, q, corner), {"error": "no design at typical"}) for corner in corners}
        for (r, s), record in records(name, sets[name], q, design, found, calibration, commit, steps).items():
            path = record_file(out, name, q, r, s)
            path.write_text(json.dumps(record, indent=1, default=float))
            written.append(path)
    return written


# REPORT

def number(path, record, *keys):
    return budget.record_number(path, record, keys, BiquadError)


def load(path, amplifier, corners):
    """A case's record, checked for the op-amp set's parameters and for every corner."""
    record = budget.read_record(path, "no such record; run python -m porvane.amplifier.biquad run", BiquadError)
    for key in ("opamp", "design", "corners", "commit"):
        if key not in record:
            raise BiquadError(f"{path}: no {key}")
    if record["opamp"] != json.loads(json.dumps(asdict(amplifier))):
        raise BiquadError(f"{path}: made with other parameters of {record.get('opamp_set')}; run the table again")
    if not isinstance(record["corners"], dict):
        raise BiquadError(f"{path}: corners is not a table")
    missing = [corner for corner in corners if corner not in record["corners"]]
    if missing:
        raise BiquadError(f"{path}: no {', '.join(missing)}")
    for corner in corners:
        entry = record["corners"][corner]
        if isinstance(entry, dict) and "error" in entry:
            continue
        for point in ("before", "nearest", "continuous"):
            for key in ("code", "f0_hz", "q", "shift", "residual"):
                number(path, record, "corners", corner, point, key)
    if "error" not in record["design"]:
        for key in ("r4", "c"):
            number(path, record, "design", "biquad", key)
        for key in ("q", "k", "residual"):
            number(path, record, "design", "fit", key)
        number(path, record, "design", "runs")
        number(path, record, "design", "geometry", "r4_length_um")
        number(path, record, "design", "geometry", "c_side_um")
    return record


def point_cells(point, code=None):
    """f0, Q and shift of a fit, after its code in the format code when one is given."""
    cells = [f"{point['f0_hz'] / 1e6:.1f}", f"{point['q']:.3f}", f"{point['shift']:+.3f}"]
    return cells if code is None else [format(point["code"], code)] + cells


def report(opamp_sets, folder=OUT, out=TABLES, qs=QS, steps=STEPS, corners=None):
    """The table's reStructuredText from the records of every op-amp set, Q and (r, s)."""
    corners = corners or corner_names()
    found = {(name, q, r, s): load(record_file(folder, name, q, r, s), amplifier, corners)
             for name, amplifier in opamp_sets.items() for q in qs for r, s in steps}
    commits = sorted({str(record["commit"]) for record in found.values()})
    first = next(iter(found.values()))
    low, high = first["band_hz"]
    parts = [f".. generated by python -m porvane.amplifier.biquad report {out} from {folder}; do not edit\n\n",
             f"Runs of python -m porvane.amplifier.biquad run at commit {', '.join(commits)}. Each f0 and Q is fitted "
             f"over {low / 1e6:.1f} to {high / 1e6:.1f} MHz ({first['band_points']} points). A shift is 1/Q at the "
             f"corner less 1/Q at typical (code {first['typical_code']}). The corner is taken at code "
             f"{first['typical_code']} (before), at the integer code whose f0 is nearest the typical f0 (nearest) and "
             "at the real code that puts f0 back at the typical f0 (continuous).\n\n"]

    for name in opamp_sets:
        rows = []
        for q in qs:
            design = found[(name, q) + steps[0]]["design"]
            if "error" in design:
                rows.append([f"{q:g}", f"failed: {design['error']}"] + [""] * 8)
                continue
            biquad, fitted, shape = design["biquad"], design["fit"], design["geometry"]
            level = found[(name, q) + steps[0]]["level_ohm"]
            ideal_c = ideal(found[(name, q) + steps[0]]["f0_target_hz"], q, level).c
            rows.append([f"{q:g}", f"{biquad['r4'] / 1e3:.2f}", f"{biquad['r4'] / (q * level):.2f}",
                         f"{biquad['c'] * 1e15:.1f}", f"{biquad['c'] / ideal_c:.3f}", f"{shape['r4_length_um']:.1f}",
                         f"{shape['c_side_um']:.2f}", f"{fitted['k']:.3f}", f"{fitted['residual']:.1e}",
                         f"{design['runs']}"])
        parts.append(budget.table(f"{name}: pre-distortion at typical",
                                  ["Q", "R4 (kohm)", "R4 / ideal", "C (fF)", "C / ideal", "R4 length (um)",
                                   "C side (um)", "K", "residual", "runs"], rows))

        for q in qs:
            header = ["corner", "before"] + [f"nearest, r {r:g}, s {s:g}" for r, s in steps] + \
                     [f"continuous, r {r:g}, s {s:g}" for r, s in steps]
            rows = []
            for corner in corners:
                entries = [found[(name, q, r, s)]["corners"][corner] for r, s in steps]
                if "error" in entries[0]:
                    rows.append([corner, f"failed: {entries[0]['error']}"] + [""] * (2 * len(steps)))
                    continue
                nearest = [f"{entry['nearest']['shift']:+.3f} ({entry['nearest']['code']:.0f})" for entry in entries]
                continuous = [f"{entry['continuous']['shift']:+.3f} ({entry['continuous']['code']:.2f})"
                              for entry in entries]
                rows.append([corner, f"{entries[0]['before']['shift']:+.3f}"] + nearest + continuous)
            parts.append(budget.table(f"{name}, Q {q:g}: shift of 1/Q (code)", header, rows))

        choice = [(r, s) for r, s in steps if r == CHOICE_R]
        if len(choice) > 1:
            spreads = {s: [spread(found[(name, q, r, s)]) for q in qs] for r, s in choice
                       if all("error" not in found[(name, q, r, s)]["corners"][c] for q in qs for c in LOCKED)}
            if spreads:
                chosen = choose_s(spreads)
                rows = [[f"{s:g}"] + [f"{value:.3f}" for value in values] + ["yes" if s == chosen else "no"]
                        for s, values in spreads.items()]
                parts.append(budget.table(f"{name}: spread of 1/Q over the locked corners at the nearest code, "
                                          f"r {CHOICE_R:g}", ["s"] + [f"Q {q:g}" for q in qs] + ["chosen"], rows))

        for q in qs:
            for r, s in steps:
                record = found[(name, q, r, s)]
                rows = []
                for corner in corners:
                    entry = record["corners"][corner]
                    if "error" in entry:
                        rows.append([corner, f"failed: {entry['error']}"] + [""] * 10)
                        continue
                    rows.append([corner] + point_cells(entry["before"]) + point_cells(entry["nearest"], ".0f") +
                                point_cells(entry["continuous"], ".2f"))
                header = ["corner", "f0 (MHz)", "Q", "shift", "nearest code", "f0 (MHz)", "Q", "shift",
                          "continuous code", "f0 (MHz)", "Q", "shift"]
                parts.append(budget.table(f"{name}, Q {q:g}, r {r:g}, s {s:g}", header, rows))
    return "".join(parts).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m porvane.amplifier.biquad",
                                     description="The op-amp sets' test biquad at every corner.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("run", help=f"run the whole table into {OUT}")
    command.add_argument("--parameters", type=Path, default=opamps.PARAMETERS)
    command.add_argument("--out", type=Path, default=OUT)
    command.add_argument("--spice", type=Path, default=SPICE, help="the folder of the sets' netlists")
    command = commands.add_parser("report", help="write the tables from the records")
    command.add_argument("output", type=Path)
    command.add_argument("--parameters", type=Path, default=opamps.PARAMETERS)
    command.add_argument("--out", type=Path, default=OUT, help="the folder of the records")
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            args.out.mkdir(parents=True, exist_ok=True)
            for path in run_table(args.parameters, args.out, args.spice):
                record = json.loads(path.read_text())
                failures = [corner for corner, entry in record["corners"].items() if "error" in entry]
                state = record["design"].get("error") or (
                    f"failed at {', '.join(failures)}" if failures else "done")
                print(f"{path}: {state}", flush=True)
        else:
            args.output.write_text(report(opamps.read(args.parameters), args.out, out=args.output))
    except (BiquadError, opamps.OpampError, ngspice.SimulationError) as error:
        print(f"biquad: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
