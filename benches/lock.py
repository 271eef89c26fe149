"""The main job: the closed loop at tt through signoff, showing its progress. make lock

It starts `signoff sim signoff/koulock.toml loop --corner tt`, prints each stage line of the loop
bench's log as the bench writes it, with the minutes since the start, and ends with the loop's
figures, signoff's verdict on each loop row, and the job's time. Its exit status is signoff's, 0 when
every row of the loop bench is met.
"""

import pathlib
import re
import subprocess
import sys
import time

from benches.sim import FIGURE_LINE, ROOT

CONFIG = "signoff/koulock.toml"
OUT = pathlib.Path("build") / "signoff" / "lock"
LOG = OUT / "spec" / "loop" / "tt" / "command.log"
POLL_S = 2.0
# a line at least this often while a long run prints nothing
QUIET_S = 120.0
# figures of the summary, in the loop bench's names and units
SUMMARY = [("locked", "locked (1 = yes)", "{:.0f}"), ("handover_us", "handover, us", "{:.3f}"),
           ("static_phase_ps", "static phase error at rest, ps", "{:.1f}"),
           ("wide_duty_pct", "wide PFD duty in narrow lock, %", "{:.1f}"), ("power_mw", "power, mW", "{:.2f}"),
           ("band", "band", "{:.0f}"), ("pump_code", "pump code", "{:.0f}"), ("cpu_s", "bench CPU time, s", "{:.0f}")]
ROW_LINE = re.compile(r"^row \S+, ")


def stage_lines(text):
    """The log's stage lines, without the figures that the bench prints at its end."""
    return [line for line in text.splitlines() if line.strip() and not FIGURE_LINE.match(line)]


def figures(text):
    """The bench's figures by name, the last value of each."""
    out = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            out[match.group(1)] = float(match.group(2))
    return out


def summary(values):
    """The summary's lines from the bench's figures. A missing figure reads 'not printed'."""
    return [f"  {label}: {form.format(values[name]) if name in values else 'not printed'}"
            for name, label, form in SUMMARY]


def runs_started(folder):
    """The bench's ngspice run folders so far, one for each run."""
    return sum(1 for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else 0


def main():
    start = time.monotonic()
    log = ROOT / LOG
    log.unlink(missing_ok=True)
    print(f"lock: the closed loop at tt, {CONFIG} bench loop, runs in {OUT}; the rehearsal of 6134f43 took "
          "28 minutes of wall clock and 28 of CPU for this bench", flush=True)
    with open(ROOT / "build" / "lock.txt", "w") as report:
        job = subprocess.Popen(["signoff", "sim", CONFIG, "loop", "--corner", "tt", "--out", str(OUT)], cwd=ROOT,
                               stdout=report, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        shown, said = 0, time.monotonic()
        while True:
            finished = job.poll() is not None
            if log.is_file():
                lines = stage_lines(log.read_text(errors="replace"))
                for line in lines[shown:]:
                    print(f"[{(time.monotonic() - start) / 60:5.1f} min] {line}", flush=True)
                    said = time.monotonic()
                shown = max(shown, len(lines))
            if not finished and time.monotonic() - said > QUIET_S:
                print(f"[{(time.monotonic() - start) / 60:5.1f} min] still running, {runs_started(log.parent)} "
                      "ngspice runs started so far", flush=True)
                said = time.monotonic()
            if finished:
                break
            time.sleep(POLL_S)
    minutes = (time.monotonic() - start) / 60
    text = (ROOT / "build" / "lock.txt").read_text(errors="replace")
    rows = [line for line in text.splitlines() if ROW_LINE.match(line)]
    print("lock: the loop's figures at tt")
    print("\n".join(summary(figures(log.read_text(errors="replace")) if log.is_file() else {})))
    print("lock: signoff's rows")
    print("\n".join(f"  {line}" for line in rows) if rows else "  none printed; see build/lock.txt")
    verdict = "every loop row met" if job.returncode == 0 else f"failed, signoff exited {job.returncode}"
    print(f"lock: {verdict}, {minutes:.1f} minutes of wall clock")
    return job.returncode


if __name__ == "__main__":
    sys.exit(main())
