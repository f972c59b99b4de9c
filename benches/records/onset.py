#!/usr/bin/env python3
"""Record: the onset code at the Q = 30 and Q = 80 trims, and Q at the reset code.

At the corner the whole filter is trimmed to Q = 30 and to Q = 80 by trim.ctl (onset.sp). At
each trim's bank code the record reads Q at the reset code qc = 0 and the onset code (the lowest
Q code whose tank oscillates, onset.ctl, searched above the trimmed code), and prints the
margin of the trimmed code below it. Each trim runs again as on silicon, its first bank search
at the reset code (trim_from_code, trim_start_qc = 0) and then once more from the Q code found,
and the record prints the codes and Q of both passes beside.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common  # noqa: E402
from temperature import NO_ONSET, number, rows_text  # noqa: E402

DECK = common.RECORDS / "onset.sp"
ROWS = "onset_rows.txt"
TARGETS = (30, 80)
TRIMMED = re.compile(r"^trimmed (\S+) fc (\S+) qc (\S+) f0 (\S+) q (\S+)\s*$", re.M)
RESET = re.compile(r"^reset (\S+) fc (\S+) valid (\S+) stable (\S+) f0 (\S+) q (\S+)\s*$", re.M)
ONSET = re.compile(r"^onset (\S+) fc (\S+) onset (\S+) trials (\S+) unmeasured (\S+)\s*$", re.M)
FROM_RESET = re.compile(r"^from_reset (\S+) fc (\S+) qc (\S+) f0 (\S+) q (\S+)\s*$", re.M)
SECOND_PASS = re.compile(r"^second_pass (\S+) fc (\S+) qc (\S+) f0 (\S+) q (\S+)\s*$", re.M)


def one_each(pattern, text, what):
    """The lines of one kind, one for each Q target, keyed by the target."""
    out = {}
    for found in pattern.findall(text):
        target = common.whole(number(found[0], f"{what}'s target"), f"{what}'s target", 1, 1000)
        if target in out:
            raise common.BenchError(f"two {what} lines for Q = {target}")
        out[target] = found[1:]
    if sorted(out) != sorted(TARGETS):
        raise common.BenchError(f"{what} lines for Q = {sorted(out)}, not {list(TARGETS)}")
    return out


def read_log(text):
    """From the rows that the deck echoed, each target's codes, trimmed Q, Q at the reset code and onset code."""
    trimmed, reset, onset, from_reset, second = (one_each(p, text, w) for p, w in (
        (TRIMMED, "trimmed"), (RESET, "reset"), (ONSET, "onset"), (FROM_RESET, "from_reset"),
        (SECOND_PASS, "second_pass")))
    out = {}
    for target in TARGETS:
        fc = common.whole(number(trimmed[target][0], "fc"), "fc", 0, 31)
        qc = common.whole(number(trimmed[target][1], "qc"), "qc", 0, 127)
        if any(common.whole(number(lines[target][0], "fc"), "fc", 0, 31) != fc for lines in (reset, onset)):
            raise common.BenchError(f"the reset or onset line for Q = {target} is at another bank code than the trim's")
        valid, stable = (common.whole(number(v, w), w, 0, 1) for v, w in zip(reset[target][1:3], ("valid", "stable")))
        if not (valid and stable):
            raise common.BenchError(f"the reset code at fc {fc} reads no stable tank")
        code = common.whole(number(onset[target][1], "onset"), "onset", 0, NO_ONSET)
        if code <= qc:
            raise common.BenchError(f"onset code {code} at or below the trimmed code {qc}")
        out[target] = {"fc": fc, "qc": qc, "f0_mhz": number(trimmed[target][2], "f0") / 1e6,
                       "q": number(trimmed[target][3], "Q"), "q_reset": number(reset[target][4], "Q at reset"),
                       "f0_reset_mhz": number(reset[target][3], "f0 at reset") / 1e6, "onset": code,
                       "margin": code - qc, "unmeasured": number(onset[target][3], "unmeasured"),
                       "fc_from_reset": common.whole(number(from_reset[target][0], "fc"), "fc", 0, 31),
                       "qc_from_reset": common.whole(number(from_reset[target][1], "qc"), "qc", 0, 127),
                       "q_from_reset": number(from_reset[target][3], "Q from reset"),
                       "fc_second": common.whole(number(second[target][0], "fc"), "fc", 0, 31),
                       "qc_second": common.whole(number(second[target][1], "qc"), "qc", 0, 127),
                       "q_second": number(second[target][3], "Q of the second pass")}
    return out


def figures(corner):
    common.run_text("onset", common.bench.inline(DECK), corner.folder)
    return printed(read_log(rows_text(corner.folder / ROWS)))


def printed(read):
    out = {}
    for target, values in read.items():
        for name, value in values.items():
            out[f"{name}_q{target}"] = value
    return out


if __name__ == "__main__":
    sys.exit(common.main(figures))
