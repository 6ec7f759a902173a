import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "benches", "cal"))
import figures  # the cal bench's decision-noise integral

DAC_A_PER_V = 200e-6        # bench DAC: differential current per volt of control
F_LOW, F_HIGH = 1e5, 30e6   # magnitude fit band
F_SIGNAL = 15e6             # the model's signals and their adjacent channel lie below
WEIGHT_ABOVE = 0.3
F_TONE = 8.75e6
TOLERANCE_DB = 0.05         # fit against the sweep at the tone (review M2)


class Failed(Exception):
    pass


def read(path, names):
    """The last 'name = number' line of each name in an ngspice log, as the cal bench reads them."""
    try:
        return figures.read(path, names)
    except figures.Missing as error:
        raise Failed(str(error))


def sweep(path):
    """wrdata of four complex vectors: frequency, then a real and an imaginary column each."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise Failed(f"cannot read {path}: {error}")
    if data.shape[1] == 10:         # a complex frequency column
        data = np.delete(data, 1, axis=1)
    if data.shape[1] != 9 or not np.all(np.isfinite(data)):
        raise Failed(f"{path} is not a frequency and four complex columns")
    columns = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(4)]
    return data[:, 0], [column / DAC_A_PER_V for column in columns]


# PATH FILTER
# |H(f)| = R / |1 + j f/fp| x f0^2 / |f0^2 - f^2 + j f f0/Q|, fitted in dB over log parameters

def filter_db(p, f):
    with np.errstate(all="ignore"):
        r, fp, f0, q = np.exp(p)
        power = r * r / (1 + (f / fp) ** 2) * f0 ** 4 / ((f0 * f0 - f * f) ** 2 + (f * f0 / q) ** 2)
        return 10 * np.log10(power)


def levenberg_marquardt(residual, p):
    r = residual(p)
    cost = r @ r
    damping = 1e-3
    for _ in range(200):
        jacobian = np.empty((len(r), len(p)))
        for k in range(len(p)):
            step = np.zeros(len(p))
            step[k] = 1e-6
            jacobian[:, k] = (residual(p + step) - r) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            trial = p - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            r_trial = residual(trial)
            cost_trial = r_trial @ r_trial
            if np.isfinite(cost_trial) and cost_trial < cost:
                improvement = cost - cost_trial
                p, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
            if damping > 1e10:
                return p, cost
        if improvement < 1e-14 * max(cost, 1e-30):
            break
    return p, cost


def fit_filter(f, h):
    # Three poles cannot follow A3's roll-off above 20 MHz, where they would spend the fit (0.03 dB
    # at 8.75 MHz with equal weights, 0.014 dB with these), so the points above F_SIGNAL count less.
    band = (f >= F_LOW * 0.999) & (f <= F_HIGH * 1.001)
    target = 20 * np.log10(np.abs(h[band]))
    weight = np.where(f[band] <= F_SIGNAL, 1.0, WEIGHT_ABOVE)

    def residual(p):
        return (filter_db(p, f[band]) - target) * weight

    best = None
    # Several starts, because the real pole and the complex pair can trade places in magnitude.
    for fp in (5e6, 10e6, 20e6):
        for f0 in (7e6, 10e6, 14e6):
            for q in (0.7, 1.0, 1.4):
                p, cost = levenberg_marquardt(residual, np.log([abs(h[0]), fp, f0, q]))
                if best is None or cost < best[1]:
                    best = (p, cost)
    return best[0]


# LOADED POLE
# With upper-sideband drive v_Q = j v_I, so the model's pole gives per path
# a3 / v = 1 + R (j w C + k G (1 + j)), linear in R and R C.

def fit_pole(f, a3, mix, kg):
    band = (f >= F_LOW * 0.999) & (f <= F_HIGH * 1.001)
    y = a3[band] / mix[band] - 1
    w = 2 * np.pi * f[band]
    rows = np.concatenate([np.column_stack([np.full(len(w), kg), np.zeros(len(w))]),
                           np.column_stack([np.full(len(w), kg), w])])
    values = np.concatenate([y.real, y.imag])
    (r, rc), *_ = np.linalg.lstsq(rows, values, rcond=None)
    if r <= 0 or rc <= 0:
        raise Failed(f"the loaded pole's fit gives R = {r:g} ohm, RC = {rc:g} s")
    return r, rc / r


def pole_usb(f, r, c, kg):
    return 1 / (1 + r * (2j * np.pi * f * c + kg * (1 + 1j)))


def path(folder, kload, gload, log):
    f, (a3i, mixi, a3q, mixq) = sweep(f"{folder}/ac.txt")
    ft, (a3i_t, mixi_t, a3q_t, mixq_t) = sweep(f"{folder}/tone.txt")
    if abs(ft[0] - F_TONE) > 1:
        raise Failed(f"{folder}/tone.txt is not at {F_TONE:g} Hz")
    if f[0] > F_LOW * 1.001 or f[-1] < F_HIGH * 0.999:
        raise Failed(f"{folder}/ac.txt does not span {F_LOW:g} to {F_HIGH:g} Hz")

    p = fit_filter(f, a3i)
    r_tia, fp, f0, q = np.exp(p)
    sign = 1.0 if a3i[0].real > 0 else -1.0
    kg = kload * gload
    r_pole, c_pole = fit_pole(f, a3i, mixi, kg)

    # checks at the tone: the filter fit at A3, and filter and pole together at the mixer input
    a3_error = filter_db(p, np.array([F_TONE]))[0] - 20 * math.log10(abs(a3i_t[0]))
    model_mix = filter_db(p, np.array([F_TONE]))[0] + 20 * math.log10(abs(pole_usb(F_TONE, r_pole, c_pole, kg)))
    mix_error = model_mix - 20 * math.log10(abs(mixi_t[0]))
    sweep_error = filter_db(p, f) + 20 * np.log10(np.abs(pole_usb(f, r_pole, c_pole, kg))) - 20 * np.log10(np.abs(mixi))
    q_skew = 20 * math.log10(abs(mixq_t[0]) / abs(mixi_t[0]))
    log(f"path: R {r_tia:.2f} ohm, fp {fp / 1e6:.4f} MHz, f0 {f0 / 1e6:.4f} MHz, Q {q:.4f}, "
        f"pole R {r_pole:.3f} ohm, C {c_pole * 1e12:.2f} pF")
    log(f"path: fit error at {F_TONE / 1e6:g} MHz {a3_error:+.4f} dB at A3, {mix_error:+.4f} dB at the mixer "
        f"input; largest at the mixer input {np.max(np.abs(sweep_error[f <= F_SIGNAL])):.4f} dB to "
        f"{F_SIGNAL / 1e6:g} MHz and {np.max(np.abs(sweep_error)):.4f} dB to {F_HIGH / 1e6:g} MHz; "
        f"Q over I at the tone {q_skew:+.4f} dB")
    for name, error in (("A3", a3_error), ("the mixer input", mix_error)):
        if abs(error) > TOLERANCE_DB:
            raise Failed(f"the fitted response misses the sweep at {name} by {error:+.3f} dB at "
                         f"{F_TONE / 1e6:g} MHz (limit {TOLERANCE_DB} dB)")
    return [("rtia_ohm", sign * r_tia), ("fp_hz", fp), ("f0_hz", f0), ("q0", q),
            ("rpole_ohm", r_pole), ("cpole_f", c_pole)]


# TRIM DAC
# (code - 128) I_lsb per path: the slope from code 0 to 254, and code 128 on that line within half an LSB

def trim(log_path, log):
    values = read(log_path, [f"itrim_{p}_{c}" for p in "iq" for c in (0, 128, 254)])
    slopes = []
    for p in "iq":
        i0, i128, i254 = (values[f"itrim_{p}_{c}"] for c in (0, 128, 254))
        lsb = (i254 - i0) / 254
        midscale = i128 - (i0 + 128 * lsb)
        log(f"trim {p}: I_lsb {lsb * 1e9:.3f} nA, code 128 off the line by {midscale / lsb:+.3f} LSB")
        if lsb == 0 or abs(midscale) > 0.5 * abs(lsb):
            raise Failed(f"{log_path}: the {p} trim current is not linear in the code "
                         f"(code 128 off the line by {midscale:g} A, I_lsb {lsb:g} A)")
        slopes.append(lsb)
    return [("ilsb_a", sum(slopes) / 2)]


def transimpedance_dc(log_path, log):
    """DAC-input current to the mixer input at DC with the mixer off, from the trim's codes 0 and 254."""
    values = read(log_path, [f"{kind}_{p}_{c}" for kind in ("itrim", "vmix") for p in "iq" for c in (0, 254)])
    gains = []
    for p in "iq":
        current = values[f"itrim_{p}_254"] - values[f"itrim_{p}_0"]
        if current == 0:
            raise Failed(f"{log_path}: the {p} trim current does not move with the code")
        gains.append((values[f"vmix_{p}_254"] - values[f"vmix_{p}_0"]) / current)
    log(f"trim: DC transimpedance to the mixer input, mixer off: I {gains[0]:.2f} ohm, Q {gains[1]:.2f} ohm")
    return sum(gains) / 2


def noise(folder, log):
    try:
        volts = {p: figures.sigma(folder, p) for p in "iq"}
    except figures.Missing as error:
        raise Failed(str(error))
    for p in "iq":
        log(f"noise {p}: {volts[p][0] * 1e3:.4f} mV rms at the comparator input, preamplifier gain {volts[p][1]:.2f}")
    return [("sigma_n_v", max(v[0] for v in volts.values()))]


def odd_term(log_path, log):
    values = read(log_path, ["im3_ratio", "tone_v", "im3_lo_v", "im3_hi_v"])
    a3 = 4 / 3 * values["im3_ratio"] / values["tone_v"] ** 2
    log(f"im3: {20 * math.log10(values['im3_ratio']):.2f} dBc at {values['tone_v']:.4f} V a tone "
        f"(products {values['im3_lo_v'] * 1e3:.4f} and {values['im3_hi_v'] * 1e3:.4f} mV), a3 {a3:.5g} 1/V^2")
    return [("a3_per_v2", a3)]


def core(log_path, log):
    """The core run's figures (as bench ssb defines them) as amplitude ratios."""
    values = read(log_path, ["loss_db", "image_dbc", "k", "vin_vrms", "gload_s", "flo_hz"])
    log(f"core: wanted {-values['loss_db']:.3f} dB, image {values['image_dbc']:.2f} dBc, k {values['k']:.4f} "
        f"at {values['vin_vrms']:.4f} Vrms")
    if not 0.5 < values["k"] < 2:
        raise Failed(f"{log_path}: k = {values['k']:g} is no load factor of this mixer")
    return [("gm_wanted", 10 ** (-values["loss_db"] / 20)), ("image_ratio", 10 ** (values["image_dbc"] / 20)),
            ("kload", values["k"]), ("gload_s", values["gload_s"]), ("flo_hz", values["flo_hz"])]


def main(args):
    """params.txt lines on stdout from the block runs in FOLDER; the fit's record on stderr. With --range
    only the trim and noise runs are read, and rtia_ohm is their DC transimpedance with the mixer off."""
    if len(args) == 2 and args[0] == "--range":
        full = False
    elif len(args) == 1 and not args[0].startswith("-"):
        full = True
    else:
        print("usage: fit.py [--range] FOLDER", file=sys.stderr)
        return 2
    folder = args[-1]

    def log(text):
        print(text, file=sys.stderr)

    try:
        dc = transimpedance_dc(f"{folder}/trim_noise.log", log)
        if full:
            mixer = core(f"{folder}/core.log", log)
            kload, gload = dict(mixer)["kload"], dict(mixer)["gload_s"]
            found = path(folder, kload, gload, log) + mixer
            found += odd_term(f"{folder}/im3.log", log)
            log(f"path: fitted R against the DC transimpedance of the trim runs "
                f"{20 * math.log10(abs(found[0][1] / dc)):+.4f} dB")
            if found[0][1] * dc < 0:
                raise Failed("the .ac fit and the trim runs give the path opposite signs")
        else:
            found = [("rtia_ohm", dc)]
        found += trim(f"{folder}/trim_noise.log", log)
        found += noise(folder, log)
    except Failed as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    order = ["rtia_ohm", "fp_hz", "f0_hz", "q0", "rpole_ohm", "cpole_f", "kload", "gload_s", "a3_per_v2",
             "ilsb_a", "sigma_n_v", "gm_wanted", "image_ratio", "flo_hz"]
    values = dict(found)
    order = [name for name in order if name in values]
    for name in order:
        if not math.isfinite(values[name]):
            print(f"fit: {name} = {values[name]} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {values[name]:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
