#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

from model_bench import setting, simulate
from modulator_bench import cpu_seconds, deck_figures, script, transient
from runlog import printed

PERIOD_NS = {0: 200.0, 1: 50.0}    # clock period at SPEED low and high
CODES = range(8)
FAILED = re.compile(r"(?m)^tuning failed: .*$")


def speed_of(text):
    """SPEED from the row's at, which signoff passes as SIGNOFF_SPEED."""
    try:
        speed = float(text)
    except ValueError:
        raise SystemExit(f"SIGNOFF_SPEED is {text!r}, not a number")
    if speed not in PERIOD_NS:
        raise SystemExit(f"SIGNOFF_SPEED is {text}, neither 0 nor 1")
    return int(speed)


def check_period(log, speed, deck):
    """Stop unless the deck ran at the clock of this speed, which shows that the header's speed reached it."""
    period = printed(log, "period_ns")
    if not math.isclose(period, PERIOD_NS[speed], rel_tol=1e-6):
        raise SystemExit(f"{deck} ran at a period of {period:g} ns, not the {PERIOD_NS[speed]:g} ns of speed {speed}")


def chosen_code(log):
    """The trim code that the modulator deck printed, or the deck's own reason that it printed none."""
    failed = FAILED.search(log)
    if failed:
        raise SystemExit(failed[0])
    code = printed(log, "code")
    if code not in CODES:
        raise SystemExit(f"the modulator deck printed code = {code:g}, not a code from 0 to 7")
    return int(code)


def main(arguments=None):
    post_arguments = sys.argv[1:] if arguments is None else arguments
    speed = speed_of(setting("SIGNOFF_SPEED"))
    out = Path(setting("SIGNOFF_DIR"))

    # WHOLE MODULATOR
    folder = out / "modulator"
    log = transient("tuning.sp", folder)
    for line in deck_figures(log):
        print(line)
    check_period(log, speed, "tuning.sp")
    code = chosen_code(log)
    modulator_cpu = cpu_seconds()
    print(f"note: the whole modulator took {modulator_cpu:.0f} s of CPU", flush=True)

    # INTEGRATOR 1 AT THE CODE
    folder = out / "k1"
    log = simulate("tuning_k1.sp", folder, {"code": code})
    check_period(log, speed, "tuning_k1.sp")
    if printed(log, "code") != code:
        raise SystemExit(f"tuning_k1.sp ran at code {printed(log, 'code'):g}, not the chosen {code}")
    sys.stdout.write(script(["benches/tuning_post.py", *post_arguments], folder, "post.log"))
    print(f"note: integrator 1 at the code and tuning_post.py took {cpu_seconds() - modulator_cpu:.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
