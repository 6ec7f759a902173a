import sys
from pathlib import Path

import numpy as np

FLO = 1.4e9
FBB = 8.75e6


class Missing(Exception):
    pass


def columns(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise Missing(f"cannot read {path}: {error}")
    if data.shape[1] != count or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise Missing(f"{path} is not {count} numeric columns")
    return data.T


def pyplot():
    # imported only once every run is found, so that a missing run fails before matplotlib is needed
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(figure, path, source):
    plt = pyplot()
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata={"Description": f"made by scripts/plots.py from {source}"})
    plt.close(figure)


# FILTER RESPONSE
def response(runs, out):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for setting in (7, 20, 50):
        files = sorted(Path(runs).glob(f"spec/response/*pole_mhz_{setting}*/response.txt"))
        if len(files) != 1:
            raise Missing(f"{runs} holds {len(files)} response runs at the {setting} MHz setting")
        frequency, gain = columns(files[0], 2)
        axis.semilogx(frequency / 1e6, gain - gain[0], label=f"{setting} MHz pole")
    axis.set_xlim(0.1, 1000)
    axis.set_ylim(-80, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain re DC (dB)")
    axis.set_title("DAC current to mixer input, typ, mixer load k = 1.15")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    save(figure, out, f"bench response at typ in {runs}")


# OUTPUT SPECTRUM
def spectrum(runs, out):
    files = sorted(Path(runs).glob("spec/power/*/power_rf.txt"))
    if len(files) != 1:
        raise Missing(f"{runs} holds {len(files)} power runs")
    time, rf, _ = columns(files[0], 3)
    step = np.median(np.diff(time))
    # a Hann window, so that the wanted line's skirt over the short read does not hide the others
    padded = 8 * len(rf)
    amplitude = np.abs(np.fft.rfft(rf * np.hanning(len(rf)), padded))
    frequency = np.fft.rfftfreq(padded, step)
    wanted = amplitude[np.argmin(np.abs(frequency - (FLO + FBB)))]
    level = 20 * np.log10(np.maximum(amplitude / wanted, 1e-9))
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(frequency / 1e9, level, linewidth=0.8)
    axis.set_xlim(0, 6)
    axis.set_ylim(-90, 5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("level re wanted sideband (dB)")
    axis.set_title(f"make sim at typ: RF output over {len(rf) * step * 1e9:.0f} ns, Hann window")
    axis.grid(True, alpha=0.3)
    save(figure, out, f"bench power at typ in {runs}")


# CALIBRATION
def calibration(runs, out):
    files = sorted(Path(runs).glob("spec/cal/*/cal_trace.txt"))
    if not files:
        raise Missing(f"{runs} holds no cal trace")
    time, vdi, vdq, code_i, code_q = columns(files[0], 5)
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.8), sharex=True)
    top.plot(time * 1e6, code_i, label="I code")
    top.plot(time * 1e6, code_q, label="Q code")
    top.set_ylabel("trim code")
    top.legend()
    top.grid(True, alpha=0.3)
    bottom.plot(time * 1e6, vdi * 1e3, label="I")
    bottom.plot(time * 1e6, vdq * 1e3, label="Q")
    bottom.set_ylim(-40, 40)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("mixer input (mV)")
    bottom.legend()
    bottom.grid(True, alpha=0.3)
    top.set_title(f"calibration from power-up, typ, {files[0].parent.name}")
    save(figure, out, f"bench cal at typ in {files[0].parent}")


def main(args):
    if len(args) != 2:
        print("plots: usage: plots.py RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 1
    runs, out = Path(args[0]), Path(args[1])
    try:
        for folder, pattern in (("response", "spec/response/*/response.txt"), ("power", "spec/power/*/power_rf.txt"),
                                ("cal", "spec/cal/*/cal_trace.txt")):
            if not list((runs / folder).glob(pattern)):
                raise Missing(f"{runs / folder} holds no {folder} run")
        out.mkdir(parents=True, exist_ok=True)
        response(runs / "response", out / "response.png")
        spectrum(runs / "power", out / "spectrum.png")
        calibration(runs / "cal", out / "calibration.png")
    except Missing as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
