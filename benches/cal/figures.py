import math
import re
import struct
import sys

# The dynamic latch's input-referred noise is not in .noise (it is a sampled, time-varying circuit).
# It is taken as 1 mV rms, above kT/C of its ~10 fF integration nodes (0.64 mV), and referred to the
# comparator's input through the preamplifier's gain.
LATCH_SIGMA_V = 1e-3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Missing(Exception):
    pass


def read(path, names):
    """The last 'name = number' line of each name in an ngspice log."""
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise Missing(f"cannot read {path}: {error.strerror}")
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if not lines:
            raise Missing(f"{path} has no {name}")
        if not re.fullmatch(NUMBER, lines[-1]) or not math.isfinite(float(lines[-1])):
            raise Missing(f"{path}: {name} = {lines[-1]} is not a number")
        found[name] = float(lines[-1])
    return found


def params(tran):
    found = read(tran, ["cal_err", "code_i", "code_q", "cm_i", "cm_q"])
    if found["cal_err"] != 0:
        raise Missing(f"{tran}: cal_err = {found['cal_err']:g}, so the codes are not a calibration's")
    for name in ("code_i", "code_q"):
        if found[name] != int(found[name]) or not 0 <= found[name] <= 255:
            raise Missing(f"{tran}: {name} = {found[name]:g} is not an 8-bit code")
    for name in ("cm_i", "cm_q"):
        if not 0.2 < found[name] < 0.8:
            raise Missing(f"{tran}: {name} = {found[name]:g} V is no common mode of the paths")
    return (f".param code_i={int(found['code_i'])} code_q={int(found['code_q'])} "
            f"cm_i={found['cm_i']:.6g} cm_q={found['cm_q']:.6g}")


# bench nodes of the transient that the noise deck does not have
TRAN_ONLY = {"clkc", "brk", "rst_n", "cal_start", "ti7r", "tq7r", "en", "cal_meas", "cal_done", "cal_err"}


def nodesets(raw):
    """.nodeset lines from the last point of an ngspice binary raw file: every node voltage but the
    transient bench's own and the devices' internal nodes."""
    try:
        with open(raw, "rb") as file:
            names, points, count = [], 0, 0
            while True:
                line = file.readline()
                if not line:
                    raise Missing(f"{raw} has no binary data")
                line = line.decode(errors="replace")
                if line.startswith("No. Variables:"):
                    count = int(line.split(":")[1])
                elif line.startswith("No. Points:"):
                    points = int(line.split(":")[1])
                elif line.startswith("Variables:"):
                    names = [file.readline().decode(errors="replace").split()[1] for _ in range(count)]
                elif line.startswith("Binary:"):
                    break
            if not names or points < 1:
                raise Missing(f"{raw} holds no point")
            file.seek((points - 1) * count * 8, 1)
            last = file.read(count * 8)
    except OSError as error:
        raise Missing(f"cannot read {raw}: {error.strerror}")
    except (ValueError, IndexError):
        raise Missing(f"{raw} is not an ngspice raw file")
    if len(last) != count * 8:
        raise Missing(f"{raw} is cut short")
    values = struct.unpack(f"<{count}d", last)
    lines = []
    for name, value in zip(names, values):
        node = re.fullmatch(r"v\(([^()#]+)\)", name, re.IGNORECASE)
        if node and node.group(1).lower() not in TRAN_ONLY and math.isfinite(value):
            lines.append(f".nodeset v({node.group(1)})={value:.9g}")
    if len(lines) < 100:
        raise Missing(f"{raw} holds only {len(lines)} node voltages")
    return lines


def spectrum(path):
    """Two columns of wrdata: frequency and one real value."""
    try:
        rows = [line.split() for line in open(path, errors="replace") if line.strip()]
    except OSError as error:
        raise Missing(f"cannot read {path}: {error.strerror}")
    try:
        data = [(float(row[0]), float(row[1])) for row in rows if len(row) == 2]
    except ValueError:
        data = []
    if len(data) < 20 or len(data) != len(rows) or not all(map(math.isfinite, sum(data, ()))):
        raise Missing(f"{path} is not a spectrum of two numeric columns")
    return data


def sigma(folder, path):
    """Decision noise of one path in V rms at the comparator's input: the path's noise through the
    preamplifier and the preamplifier's own, integrated over frequency, with the latch's share, all
    referred through the preamplifier's low-frequency gain."""
    source = spectrum(f"{folder}/path_{path}.txt")
    gain = spectrum(f"{folder}/gain_{path}.txt")
    own = spectrum(f"{folder}/preamp_{path}.txt")
    if not len(source) == len(gain) == len(own) or any(
            abs(a[0] - b[0]) > 1e-6 * a[0] or abs(a[0] - c[0]) > 1e-6 * a[0] for a, b, c in zip(source, gain, own)):
        raise Missing(f"{folder}: the spectra of path {path} are not on one frequency grid")
    if gain[0][1] <= 1:
        raise Missing(f"{folder}/gain_{path}.txt: a gain of {gain[0][1]:g} cannot be the preamplifier's")
    density = [(s[0], (s[1] * g[1]) ** 2 + o[1] ** 2) for s, g, o in zip(source, gain, own)]
    power = sum((f1 - f0) * (p0 + p1) / 2 for (f0, p0), (f1, p1) in zip(density, density[1:]))
    return math.sqrt(power + LATCH_SIGMA_V ** 2) / gain[0][1], gain[0][1]


def figures(tran, folder):
    found = read(tran, ["cal_err", "offset_i_mv", "offset_q_mv", "code_i", "code_q", "cal_time_us"])
    if found["cal_err"] != 0:
        raise Missing(f"{tran}: cal_err = {found['cal_err']:g}: a search pass ended at a range end")
    noise, gain = {}, {}
    for path in ("i", "q"):
        volts, gain[path] = sigma(folder, path)
        noise[path] = volts * 1e3
    # two passes averaged: 3 sigma / sqrt(2) on each path's residual
    offset = max(abs(found[f"offset_{path}_mv"]) + 3 * noise[path] / math.sqrt(2) for path in ("i", "q"))
    return [("cal_err", 0), ("offset_i_mv", found["offset_i_mv"]), ("offset_q_mv", found["offset_q_mv"]),
            ("preamp_gain_i", gain["i"]), ("preamp_gain_q", gain["q"]),
            ("noise_i_mv_rms", noise["i"]), ("noise_q_mv_rms", noise["q"]),
            ("noise_mv_rms", max(noise.values())), ("offset_mv", offset),
            ("code_i", found["code_i"]), ("code_q", found["code_q"]), ("cal_time_us", found["cal_time_us"])]


def main(args):
    try:
        if len(args) == 2 and args[0] == "--params":
            print(params(args[1]))
        elif len(args) == 2 and args[0] == "--nodesets":
            print("\n".join(nodesets(args[1])))
        elif len(args) == 2 and not args[0].startswith("-"):
            for name, value in figures(*args):
                print(f"{name} = {value:.6g}")
        else:
            raise Missing("usage: figures.py TRAN.log NOISE_FOLDER | --params TRAN.log | --nodesets STATE.raw")
    except Missing as error:
        print(f"cal: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
