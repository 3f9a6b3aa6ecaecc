#!/usr/bin/env python3
"""make_cases.py  writes the ascii raw files that run.sh reads

Before 2.9e-7 s the nodes move far (the settling test must ignore that);
after it they move under the 20 mV limit, except in moving.raw.
"""

HEAD = """Title: test case of bench/start/state.awk
Date: Tue Dec 22 00:00:00  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 6
No. Points: {n}
Variables:
\t0\ttime\ttime
\t1\tv(xdut.a)\tvoltage
\t2\tv(xdut.samp_p)\tvoltage
\t3\tv(xdut.samp_n)\tvoltage
\t4\tv(xdut.xq1#b)\tvoltage
\t5\ti(vvcc)\tcurrent
Values:
"""


def write(name, rows, n=None):
    with open(name + ".raw", "w") as f:
        f.write(HEAD.format(n=len(rows) if n is None else n))
        for k, (t, vals) in enumerate(rows):
            f.write(f" {k}\t{t}\n")
            for v in vals:
                f.write(f"\t{v}\n")
            f.write("\n")


SETTLED = [("2.8e-07", ["0.9", "2.0", "2.0", "0.5", "-3e-3"]),
           ("2.95e-07", ["1.245", "2.405", "2.395", "0.81", "-4.1e-3"]),
           ("3e-07", ["1.251", "2.41", "2.39", "0.82", "-4.2e-3"])]

write("settled", SETTLED)
write("moving", SETTLED[:2] + [("3e-07", ["1.251", "2.46", "2.39", "0.82", "-4.2e-3"])])
write("garbled", SETTLED[:2] + [("3e-07", ["1.251", "2.4l", "2.39", "0.82", "-4.2e-3"])])
write("no_values", [], n=0)
