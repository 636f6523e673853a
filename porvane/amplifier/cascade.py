import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize, signal, special

from porvane import ngspice
from porvane.amplifier import schematic

EDGE_HZ = 264.6e6           # the window's geometric centre
VSS_LOAD_PF = 0.2           # rated load, each output to VSS


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str
    cap: str


CORNERS = {c.name: c for c in (
    Corner("typical", "tt", 27, 1.2, "typ", "typ"),
    Corner("slow_hot", "ss", 85, 1.2, "wcs", "wcs"),
    Corner("fast_cold", "ff", -40, 1.2, "bcs", "bcs"),
    Corner("ss_cold", "ss", -40, 1.2, "wcs", "wcs"),
    Corner("ss_cold_low", "ss", -40, 1.14, "wcs", "wcs"),
    Corner("ff_hot_low", "ff", 85, 1.14, "bcs", "bcs"),
    Corner("ff_cold_high", "ff", -40, 1.26, "bcs", "bcs"),
    Corner("ff_hot_high", "ff", 85, 1.26, "bcs", "bcs"),
    Corner("ss_bcs", "ss", 27, 1.2, "bcs", "bcs"),
    Corner("ff_wcs", "ff", 27, 1.2, "wcs", "wcs"),
)}


def chebyshev_sections(ripple_db=0.1, order=6, edge_hz=EDGE_HZ):
    """(f0, Q) of each pole pair of a Chebyshev low-pass whose gain is 1 dB below its 10 MHz gain at edge_hz, as
    response_figures reads the edge, lowest Q first."""
    _, poles, _ = signal.cheb1ap(order, ripple_db)
    epsilon = math.sqrt(10 ** (ripple_db / 10) - 1)

    # An even order starts a ripple below its peak, so the edge is found against the 10 MHz gain, not the peak
    loss = lambda w: 10 * math.log10(1 + epsilon ** 2 * special.eval_chebyt(order, w) ** 2)
    edge = optimize.brentq(lambda w: loss(w) - loss(w * 10e6 / edge_hz) - 1, 1, 10, xtol=1e-12)
    pairs = [p for p in poles if p.imag > 0]
    sections = [(abs(p) * edge_hz / edge, abs(p) / (-2 * p.real)) for p in pairs]
    return sorted(sections, key=lambda s: s[1])


@dataclass
class Section:
    f0: float               # target, Hz
    q: float
    gain: float
    level: float            # R2 = R3, ohm
    r1: float = 0.0
    r2: float = 0.0
    r3: float = 0.0
    r4: float = 0.0
    c: float = 0.0          # C1 = C2, F

    def ideal(self):
        self.r2 = self.r3 = self.level
        self.c = 1 / (2 * math.pi * self.f0 * self.level)
        self.r4 = self.q * self.level
        self.r1 = self.level / self.gain
        return self


@dataclass
class Filter:
    """Three fully differential Tow-Thomas sections with study op-amps, one constant-gm bias, the rated load."""
    sections: list
    opamps: list            # one schematic.Opamp per section, used by both of its op-amps
    bias: object = field(default_factory=schematic.Bias)   # schematic.Bias, or a bias.Generator
    vcm: float = 0.25       # input common mode; set to the filter's own output common mode
    well_drop: float = 0.3  # WELL below VDD, where the loads' wells are forward-biased
    gate_bias: float = 0.75  # VG of AC-coupled inputs
    ideal_bias: bool = False
    quiet_resistors: bool = False   # the filter's own resistors without thermal noise, for the split by source

    def copy(self):
        return replace(self, sections=[replace(s) for s in self.sections], opamps=list(self.opamps))


def opamp_names(count):
    return [f"x{k + 1}{half}" for k in range(count) for half in "ab"]


def netlist(lowpass, r_factor=1.0, c_factor=1.0, code=1.0, source="ac"):
    """The filter as a deck body (no title, no models). code scales every R3 by code^2 and R4 by code."""
    lines = []
    kinds = {}
    for k, opamp in enumerate(lowpass.opamps):
        kinds.setdefault(opamp, f"opamp{len(kinds)}")
    for opamp, name in kinds.items():
        lines.append(schematic.subckt(name, opamp))
    count = 2 * len(lowpass.sections)
    lines.append(lowpass.bias.subckt("bias", count))
    lines.append("Vdd vdd 0 {vdd}")
    lines.append(f"Vcm cm 0 {lowpass.vcm}")
    if source == "ac":
        lines.append("Vd vd 0 dc 0 ac 1")
    else:
        lines.append("Vt1 vd t1 dc 0 sin(0 0.075 30e6)")
        lines.append("Vt2 t1 0 dc 0 sin(0 0.075 40e6)")
    lines.append("Einp in0p cm vd 0 0.5")
    lines.append("Einn in0n cm vd 0 -0.5")
    if lowpass.ideal_bias:
        lines += [f"Iib{k} vdd ib{k} {lowpass.opamps[k // 2].bias_ua}u" for k in range(count)]
    elif lowpass.bias.makes_well:
        lines.append(f"Xbias {' '.join(f'ib{k}' for k in range(count))} wellb vdd 0 bias")
    else:
        lines.append(f"Xbias {' '.join(f'ib{k}' for k in range(count))} vdd 0 bias")
    if any(amplifier.load_bulk == "well" for amplifier in lowpass.opamps):
        # The wells' current reads as i(vwell) with the ideal source and with the bias block's own well bias
        if lowpass.bias.makes_well and not lowpass.ideal_bias:
            lines.append("Vwell well wellb 0")
        else:
            lines.append(f"Vwell well 0 {{vdd - {lowpass.well_drop}}}")
    if any(amplifier.input == "ac" for amplifier in lowpass.opamps):
        lines.append(f"Vvg vg 0 {lowpass.gate_bias}")

    quiet = " noisy=0" if lowpass.quiet_resistors else ""
    previous = "in0"
    for k, section in enumerate(lowpass.sections):
        b = k + 1
        opamp = lowpass.opamps[k]
        name = kinds[opamp]
        a, s = f"x{b}a", f"x{b}b"
        r3 = section.r3 * code ** 2 * r_factor
        r4 = section.r4 * code * r_factor
        c = section.c * c_factor
        for side, other in (("p", "n"), ("n", "p")):
            lines.append(f"Rb{b}r1{side} {previous}{side} s{b}a{other} {section.r1 * r_factor:.6g}{quiet}")
            lines.append(f"Rb{b}r2{side} o{b}b{side} s{b}a{side} {section.r2 * r_factor:.6g}{quiet}")
            lines.append(f"Rb{b}r4{side} o{b}a{side} s{b}a{other} {r4:.6g}{quiet}")
            lines.append(f"Cb{b}c1{side} o{b}a{side} s{b}a{other} {c:.6g}")
            lines.append(f"Rb{b}r3{side} o{b}a{side} s{b}b{other} {r3:.6g}{quiet}")
            lines.append(f"Cb{b}c2{side} o{b}b{side} s{b}b{other} {c:.6g}")
        for x, half in ((a, "a"), (s, "b")):
            extra = []
            if opamp.load_bulk == "well":
                extra.append("well")
            if opamp.input == "ac":
                extra.append("vg")
            ib = 2 * k + (half == "b")
            lines.append(f"{x} s{b}{half}p s{b}{half}n o{b}{half}p o{b}{half}n f{b}{half}p f{b}{half}n "
                         f"ib{ib} vdd 0 {' '.join(extra)} {name}".replace("  ", " "))
        previous = f"o{b}b"
    load = 2 * lowpass.sections[0].r1 * r_factor
    lines.append(f"Rload {previous}p {previous}n {load:.6g}")
    lines.append(f"Cloadp {previous}p 0 {VSS_LOAD_PF}p")
    lines.append(f"Cloadn {previous}n 0 {VSS_LOAD_PF}p")
    return "\n".join(lines) + "\n", previous


# ANALYSES

def _run(body, control, folder, corner):
    deck = f"* cascade study\n{body}.option reltol=1e-4\n.control\n{ngspice.ONE_THREAD}\n{control}\n.endc\n.end\n"
    return ngspice.run(deck, folder, process=corner.process, temp=corner.temp, vdd=corner.vdd,
                       res=corner.res, cap=corner.cap)


def read_table(path):
    """Columns of a wrdata file (x, y pairs), the x of the first pair and each y."""
    data = np.loadtxt(path, ndmin=2)
    return data[:, 0], data[:, 1::2]


def ac(lowpass, folder, corner, r_factor=1.0, c_factor=1.0, code=1.0, points=60):
    """Frequencies and the complex differential voltage at each section's output, and the supply current."""
    body, _ = netlist(lowpass, r_factor, c_factor, code)
    nodes = [f"o{k + 1}b" for k in range(len(lowpass.sections))]
    control = (f"op\nlet idd = -i(vdd)\nprint idd\nac dec {points} 1e6 1e9\n"
               f"wrdata {Path(folder).resolve()}/ac.txt " +
               " ".join(f"real(v({node}p)-v({node}n)) imag(v({node}p)-v({node}n))" for node in nodes))
    figures = _run(body, control, folder, corner)
    freq, columns = read_table(Path(folder) / "ac.txt")
    outputs = [columns[:, 2 * k] + 1j * columns[:, 2 * k + 1] for k in range(len(nodes))]
    return freq, outputs, figures["idd"][0]


def response_figures(freq, h):
    """edge_mhz (1 dB below the 10 MHz gain), ripple_db up to the edge, att528_db and att290_db (below the 10 MHz
    gain) and gain_db (at 10 MHz) of a differential response."""
    order = np.argsort(freq)
    freq, h = np.asarray(freq)[order], np.asarray(h)[order]
    if freq[0] > 1e6 or freq[-1] < 528e6:
        raise ngspice.SimulationError("the response does not cover 1 to 528 MHz")

    # A cubic through the points, with the ripple read on it up to the edge itself: on the points alone, at 60 a
    # decade, the ideal cascade's edge came out 0.3 % low and its ripple 0.4 dB low
    gain = 20 * np.log10(np.abs(h))
    spline = interpolate.CubicSpline(np.log(freq), gain)
    at = lambda f: float(spline(np.log(f)))
    reference = at(10e6)
    below = gain - (reference - 1)
    edge = None
    for k in range(len(freq) - 1):
        if freq[k] >= 528e6:
            break
        if below[k] >= 0 > below[k + 1]:
            crossing = math.exp(optimize.brentq(lambda x: spline(x) - (reference - 1), math.log(freq[k]),
                                                math.log(freq[k + 1])))
            if crossing < 528e6:
                edge = crossing
    if edge is None:
        raise ngspice.SimulationError("the response never crosses 1 dB below its 10 MHz gain under 528 MHz")
    band = spline(np.log(np.geomspace(1e6, edge, 2000)))
    return {"edge_mhz": edge / 1e6, "ripple_db": float(band.max() - band.min()),
            "att528_db": reference - at(528e6), "att290_db": reference - at(290e6), "gain_db": reference}


def fit_section(freq, h, f0):
    """f0, Q and DC gain of the second-order low-pass that best fits h from f0/10 to 1.2 f0."""
    band = (freq > f0 / 10) & (freq < 1.2 * f0)
    s = 2j * math.pi * freq[band]
    hb = h[band]
    # h (s^2 + a1 s + a0) = b0, linear in b0, a1, a0
    matrix = np.column_stack([np.ones_like(s), -s * hb, -hb])
    rhs = s ** 2 * hb
    stacked = np.vstack([matrix.real, matrix.imag])
    solution = np.linalg.lstsq(stacked, np.concatenate([rhs.real, rhs.imag]), rcond=None)[0]
    b0, a1, a0 = solution
    w0 = math.sqrt(a0)
    return w0 / (2 * math.pi), w0 / a1, b0 / a0


def target_db(freq, sections):
    """The ideal cascade's gain in dB at freq, relative to its gain at 10 MHz."""
    def gain(f):
        total = np.ones_like(f, dtype=complex)
        for section in sections:
            w0, s = 2 * math.pi * section.f0, 2j * math.pi * f
            total *= w0 ** 2 / (s ** 2 + s * w0 / section.q + w0 ** 2)
        return 20 * np.log10(np.abs(total))
    return gain(freq) - gain(np.array([10e6]))[0]


def predistort(lowpass, folder, corner, rounds=40, log=None):
    """Scale each section's R3 and R4 so that the cascade's shape, relative to its 10 MHz gain, fits the ideal
    cascade's from 5 to 700 MHz in dB (the passband weighted three times), then set each R1 for its section's gain."""
    base = [(s.r3, s.r4) for s in lowpass.sections]
    runs = [0]

    def response(x):
        for section, (r3, r4), (a, b) in zip(lowpass.sections, base, x.reshape(-1, 2)):
            section.r3, section.r4 = r3 * a, r4 * b
        runs[0] += 1
        return ac(lowpass, Path(folder) / "fit", corner, points=30)

    def residual(x):
        freq, outputs, _ = response(x)
        keep = (freq >= 5e6) & (freq <= 700e6)
        f, h = freq[keep], outputs[-1][keep]
        measured = 20 * np.log10(np.abs(h))
        measured -= np.interp(np.log(10e6), np.log(f), measured)
        weight = np.where(f <= EDGE_HZ * 1.05, 3.0, 1.0)
        return weight * (measured - target_db(f, lowpass.sections))

    # Factors start at one, so that the relative finite-difference step is never zero
    start = np.ones(2 * len(lowpass.sections))
    result = optimize.least_squares(residual, start, diff_step=1e-3, max_nfev=rounds * 8, bounds=(0.2 * start, 20 * start))
    freq, outputs, _ = response(result.x)
    previous = np.ones_like(outputs[0])
    for section, out in zip(lowpass.sections, outputs):
        low = np.interp(np.log(10e6), np.log(freq), np.abs(out / previous))
        section.r1 *= low / section.gain
        previous = out
    if log is not None:
        log.append({"status": result.message, "runs": runs[0], "cost": float(result.cost), "x": result.x.tolist(),
                    "rms_db": float(np.sqrt(np.mean(residual(result.x) ** 2)))})
    return lowpass


def retune(lowpass, folder, corner, r_factor, c_factor, target=EDGE_HZ, rounds=20):
    """The continuous code (R3 by code^2, R4 by code) that puts the edge at target, and the figures there."""
    tries = iter(range(rounds))

    def edge_at(code):
        freq, outputs, idd = ac(lowpass, Path(folder) / f"tune{next(tries)}", corner, r_factor, c_factor, code)
        figures = response_figures(freq, outputs[-1])
        figures["code"], figures["idd_ma"] = code, idd * 1e3
        return figures["edge_mhz"] * 1e6, figures

    return solve_code(edge_at, target, rounds)


def solve_code(edge_at, target, rounds, largest_step=0.15):
    """The code at which edge_at(code) returns an edge within 5e-4 of target, with edge_at's figures there.

    The edge falls as the code rises, but it jumps when a passband dip crosses the 1 dB line, so a secant step is
    limited to largest_step of the code, and once the target is bracketed a step bisects the bracket when the secant
    leaves it or when the last step did not halve the error."""
    code, last, low, high = 1.0, None, None, None
    for _ in range(rounds):
        edge, figures = edge_at(code)
        if abs(edge / target - 1) < 5e-4:
            return code, figures
        if edge > target:
            low = code
        else:
            high = code
        if last is None or edge == last[1]:
            step = code * edge / target
        else:
            step = code + (target - edge) * (code - last[0]) / (edge - last[1])
        step = min(max(step, code * (1 - largest_step)), code * (1 + largest_step))
        slow = last is not None and abs(edge - target) > abs(last[1] - target) / 2
        if low is not None and high is not None and (slow or not low < step < high):
            step = (low + high) / 2
        last = (code, edge)
        code = step
    raise ngspice.SimulationError(f"retuning did not reach {target / 1e6} MHz in {rounds} rounds")


NOISE_SUFFIXES = ("flicker", "ibd", "ibs", "idid", "ididedge", "igd", "igig", "igs", "rbulk", "rdrain", "rgate",
                  "rjund", "rjuns", "rsource", "rwell", "1overf", "thermal")


def read_raw(path):
    """Variables and values of an ASCII rawfile with one plot; complex values are reduced to magnitudes. A file whose
    header, names or values disagree, or that holds a value that is not a number, fails."""
    text = Path(path).read_text().splitlines()
    header = {}
    k = 0
    while k < len(text) and not text[k].startswith("Variables:"):
        key, _, value = text[k].partition(":")
        header[key.strip()] = value.strip()
        k += 1
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise ngspice.SimulationError(f"{path}: no variable or point count in the header") from None
    rows = [line.split() for line in text[k + 1:k + count + 1]]
    if k + count + 1 >= len(text) or text[k + count + 1].strip() != "Values:" or any(len(row) < 2 for row in rows):
        raise ngspice.SimulationError(f"{path}: not {count} variables before the values")
    names = [row[1] for row in rows]

    # VALUES: each point is its index and first value on one line, then one value a line
    tokens = [line.split() for line in text[k + count + 2:] if line.strip()]
    if len(tokens) != count * points:
        raise ngspice.SimulationError(f"{path}: {len(tokens)} values, not {count} variables of {points} points")
    values = [[] for _ in names]
    for index, parts in enumerate(tokens):
        point, column = divmod(index, count)
        if len(parts) != (2 if column == 0 else 1) or (column == 0 and parts[0] != str(point)):
            raise ngspice.SimulationError(f"{path}: point {point}, variable {names[column]} is garbled")
        try:
            numbers = [float(part) for part in parts[-1].split(",")]
            values[column].append(abs(complex(*numbers)) if len(numbers) == 2 else numbers[0])
        except (TypeError, ValueError):
            raise ngspice.SimulationError(f"{path}: point {point}, variable {names[column]} is not a number") from None
    return {name: np.array(v) for name, v in zip(names, values)}


def noise(lowpass, folder, corner, r_factor=1.0, c_factor=1.0, code=1.0, points=96):
    """vn_in_nv over 10 to 200 MHz, and each device's share of its power, input-referred."""
    body, out = netlist(lowpass, r_factor, c_factor, code)
    raw = Path(folder).resolve() / "noise.raw"
    control = (f"op\nlet idd = -i(vdd)\nprint idd\nnoise v({out}p,{out}n) vd lin {points} 10e6 200e6 1\n"
               f"setplot noise1\nset filetype=ascii\nwrite {raw} all")
    figures = _run(body, control, folder, corner)
    total, shares = device_shares(read_raw(raw))
    return {"vn_in_nv": total * 1e9, "idd_ma": figures["idd"][0] * 1e3, "shares": shares}


def device_shares(data):
    """The input-referred noise power-averaged over a noise run's rawfile, and each device's share of its power.
    Shares that do not sum to the total within 2 % fail."""
    inoise = data["inoise_spectrum"]
    gain2 = data["onoise_spectrum"] ** 2 / inoise ** 2
    total = float(np.sqrt(np.mean(inoise ** 2)))
    shares = {}
    for name, density in data.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        if device.rsplit("_", 1)[-1] in NOISE_SUFFIXES and "_" in device:
            continue
        shares[device] = float(np.mean(density ** 2 / gain2))
    summed = sum(shares.values())
    if not (total > 0 and abs(summed - total ** 2) <= 0.02 * total ** 2):
        raise ngspice.SimulationError(f"device shares sum to {summed:.4g} V^2/Hz, not {total ** 2:.4g}")
    return total, shares


def source_class(device):
    """The budget's name for the part a noisy device belongs to."""
    rules = [(r"^rb(\d)r(\d)", lambda match: f"biquad {match[1]} R{match[2]}"),
             (r"^rload", lambda match: "rated load"),
             (r"\.x(\d)([ab])\.xm(pair|diode|cross|shift|shsrc|tail|follow|sink|ref|pref_n|pref|pseudo)",
              lambda match: f"biquad {match[1]} {match[3]}"),
             (r"\.x(\d)([ab])\.x?rdeg", lambda match: f"biquad {match[1]} degeneration"),
             (r"\.x(\d)([ab])\.rpseudo", lambda match: f"biquad {match[1]} pseudo"),
             (r"\.xbias\.", lambda match: "bias generator")]
    for pattern, label in rules:
        match = re.search(pattern, device)
        if match:
            return label(match)
    raise ngspice.SimulationError(f"noise source {device} belongs to no part of the budget")


def tone_amplitudes(t, v):
    """Amplitude of v at 20, 30, 40 and 50 MHz, keyed by the frequency in MHz, of v sampled uniformly at t over whole
    periods of 10 MHz."""
    return {f: 2 * abs(np.mean(v * np.exp(-2j * math.pi * f * 1e6 * t))) for f in (20, 30, 40, 50)}


def two_tone_dbc(t, v):
    """The larger third-order product (20 or 50 MHz) over the smaller tone (30 or 40 MHz), in dB."""
    tones = tone_amplitudes(t, v)
    return 20 * math.log10(max(tones[20], tones[50]) / min(tones[30], tones[40]))


def least_margin(troughs, vdsat):
    """Index of the output with the least trough minus VDSAT, and that margin."""
    if not troughs or len(troughs) != len(vdsat):
        raise ngspice.SimulationError("troughs and VDSATs do not pair up")
    margins = [trough - sat for trough, sat in zip(troughs, vdsat)]
    k = min(range(len(margins)), key=margins.__getitem__)
    return k, margins[k]


def im3(lowpass, folder, corner, r_factor=1.0, c_factor=1.0, code=1.0, step_ps=20, settle_ns=100, window_ns=300):
    """im3_dbc at the output; for every op-amp output its trough in the window, its operating point and its sink's
    VDSAT from the operating point; margin_v, the least trough minus VDSAT of biquad 1's outputs."""
    body, out = netlist(lowpass, r_factor, c_factor, code, source="tran")
    stop = settle_ns + window_ns
    names = opamp_names(len(lowpass.sections))
    nodes = [f"o{name[1]}{name[2]}{side}" for name in names for side in "pn"]
    sinks = [f"@n.{name}.xmsink{side}.nsg13_lv_nmos[vdss]" for name in names for side in "pn"]
    path = Path(folder).resolve()
    control = ("op\n" + "".join(f"let vdsat{k} = {v}\nprint vdsat{k}\n" for k, v in enumerate(sinks)) +
               "".join(f"let vop{k} = v({n})\nprint vop{k}\n" for k, n in enumerate(nodes)) +
               f"tran {step_ps}p {stop}n 0 {step_ps}p\nlinearize\n"
               f"wrdata {path}/tran.txt v({out}p)-v({out}n) " + " ".join(f"v({n})" for n in nodes))
    figures = _run(body, control, folder, corner)
    time, columns = read_table(Path(folder) / "tran.txt")
    keep = time >= settle_ns * 1e-9
    t, v = time[keep], columns[keep, 0]
    tones = tone_amplitudes(t, v)
    im3_dbc = two_tone_dbc(t, v)
    by_output = {names[k // 2]: two_tone_dbc(t, columns[keep, 1 + k] - columns[keep, 2 + k])
                 for k in range(0, len(nodes), 2)}
    troughs = [float(columns[keep, 1 + k].min()) for k in range(len(nodes))]
    vdsat = [figures[f"vdsat{k}"][0] for k in range(len(sinks))]
    op = [figures[f"vop{k}"][0] for k in range(len(nodes))]
    return {"im3_dbc": im3_dbc, "tones": tones, "im3_by_output": by_output, "nodes": nodes, "troughs": troughs,
            "vdsat": vdsat, "ocm": op, "margins": [trough - sat for trough, sat in zip(troughs, vdsat)],
            "margin_v": least_margin(troughs[:4], vdsat[:4])[1], "least_margin_v": least_margin(troughs, vdsat)[1]}


def opamp_bench(opamp, ideal_bias=True, well_drop=0.3, load_ohm=1500.0, load_pf=0.6, gate_bias=0.75):
    """One op-amp driven differentially through 1 F from vd, its DC held by 1 Mohm feedback, loaded by load_ohm
    between the outputs and load_pf from each output to VSS."""
    extra = (["well"] if opamp.load_bulk == "well" else []) + (["vg"] if opamp.input == "ac" else [])
    body = schematic.subckt("opamp", opamp)
    body += "Vdd vdd 0 {vdd}\nVd vd 0 dc 0 ac 1\n"
    body += f"Iib vdd ib {opamp.bias_ua}u\n" if ideal_bias else schematic.bias_subckt("bias", 1) + "Xbias ib vdd 0 bias\n"
    if opamp.load_bulk == "well":
        body += f"Vwell well 0 {{vdd - {well_drop}}}\n"
    if opamp.input == "ac":
        body += f"Vvg vg 0 {gate_bias}\n"
    body += ("Ep dp 0 vd 0 0.5\nEn dn 0 vd 0 -0.5\nCip dp inp 1\nCin dn inn 1\n"
             "Rfp outp inn 1e6\nRfn outn inp 1e6\n"
             f"Rl outp outn {load_ohm}\nClp outp 0 {load_pf}p\nCln outn 0 {load_pf}p\n"
             f"Xa inp inn outp outn xp xn ib vdd 0 {' '.join(extra)} opamp\n".replace("  ", " "))
    return body


def opamp_ac(opamp, folder, corner, **bench):
    """Open-loop differential gain of one op-amp in opamp_bench: dc_gain_db, gbw_ghz, phase_margin_deg, ocm_v, xp_v,
    idd_ma."""
    body = opamp_bench(opamp, **bench)
    control = ("op\nlet idd = -i(vdd)\nprint idd\nlet ocm = (v(outp)+v(outn))/2\nprint ocm\n"
               "let xp = v(xp)\nprint xp\nlet icm = v(inp)\nprint icm\n"
               f"ac dec 40 1e5 2e10\nwrdata {Path(folder).resolve()}/ol.txt real(v(outp)-v(outn)) "
               "imag(v(outp)-v(outn))")
    figures = _run(body, control, folder, corner)
    freq, columns = read_table(Path(folder) / "ol.txt")
    a = columns[:, 0] + 1j * columns[:, 1]
    magnitude = np.abs(a)
    low = magnitude[freq <= 1e6]
    dc_gain_db = 20 * math.log10(low[-1])
    cross = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(cross) == 0:
        raise ngspice.SimulationError("the open-loop gain never falls through one")
    k = cross[0]
    t = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    ugf = math.exp(math.log(freq[k]) + t * (math.log(freq[k + 1]) - math.log(freq[k])))
    phase = np.unwrap(np.angle(a))
    phase_at = np.interp(math.log(ugf), np.log(freq), phase)
    return {"dc_gain_db": dc_gain_db, "gbw_ghz": ugf / 1e9, "phase_margin_deg": 180 + math.degrees(phase_at - phase[0]),
            "ocm_v": figures["ocm"][0], "xp_v": figures["xp"][0], "icm_v": figures["icm"][0],
            "idd_ma": figures["idd"][0] * 1e3}


def opamp_noise(opamp, folder, corner, points=96, **bench):
    """en_nv, the op-amp's input-referred differential noise power-averaged over 10 to 200 MHz in opamp_bench, and
    each device's share of its power."""
    body = opamp_bench(opamp, **bench)
    raw = Path(folder).resolve() / "noise.raw"
    control = (f"op\nnoise v(outp,outn) vd lin {points} 10e6 200e6 1\nsetplot noise1\nset filetype=ascii\n"
               f"write {raw} all")
    _run(body, control, folder, corner)
    total, shares = device_shares(read_raw(raw))
    return {"en_nv": total * 1e9, "shares": shares}


def passive_factors(corner, folder):
    """Resistance of an rppd bar and capacitance of a MIM unit at the corner, each over its value at typical, 27 C."""
    deck = ("* passive factors\nVr r 0 dc 0.1\nXr r 0 0 rppd w=1u l=10u b=0\nVc c 0 dc 0 ac 1\n"
            f"Xc c 0 cap_cmim w=10u l=10u\n.control\n{ngspice.ONE_THREAD}\nop\n"
            "let rbar = 0.1 / (-i(vr))\nprint rbar\nac lin 1 1e7 1e7\n"
            "let cmim = imag(-i(vc)) / (2 * pi * 1e7)\nprint cmim\n.endc\n.end\n")
    values = {}
    for name, c in (("typical", CORNERS["typical"]), (corner.name, corner)):
        figures = ngspice.run(deck, Path(folder) / name, process=c.process, temp=c.temp, vdd=c.vdd, res=c.res,
                              cap=c.cap)
        values[name] = (figures["rbar"][0], figures["cmim"][0])
    (r0, c0), (r1, c1) = values["typical"], values[corner.name]
    return r1 / r0, c1 / c0
