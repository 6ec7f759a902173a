import math
import re
import sys
from pathlib import Path

NAMES = ["code_i", "code_q", "offset_i_mv", "offset_q_mv", "noise_i_mv_rms", "noise_q_mv_rms",
         "cal_err", "cal_time_us", "tran_retry"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Missing(Exception):
    pass


def figures(log):
    text = log.read_text(errors="replace")
    found = {}
    for name in NAMES:
        lines = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if not lines or not re.fullmatch(NUMBER, lines[-1]) or not math.isfinite(float(lines[-1])):
            raise Missing(f"{log} has no figure {name}")
        found[name] = float(lines[-1])
    return found


def table(folder):
    runs = sorted(Path(folder, "spec", "cal").glob("*/command.log"))
    if not runs:
        raise Missing(f"{folder} holds no cal run")
    rows = [("draw", "path", "code", "residual mV", "noise mV rms", "offset mV", "cal_err", "search us",
             "retries")]
    for log in runs:
        found = figures(log)
        for path in ("i", "q"):
            residual = found[f"offset_{path}_mv"]
            noise = found[f"noise_{path}_mv_rms"]
            rows.append((log.parent.name if path == "i" else "", path.upper(), f"{found['code_' + path]:.0f}",
                         f"{residual:+.3f}", f"{noise:.3f}", f"{abs(residual) + 3 * noise / math.sqrt(2):.3f}",
                         f"{found['cal_err']:.0f}", f"{found['cal_time_us']:.2f}", f"{found['tran_retry']:.0f}"))
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


def main(args):
    if len(args) != 1:
        print("cal_table: usage: cal_table.py RUN_FOLDER", file=sys.stderr)
        return 1
    try:
        print(table(args[0]))
    except Missing as error:
        print(f"cal_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
