"""Capacitor-array tables written for the tests of oxstep.caparray (plain data, no block named).

TEST_TABLE is the test table of the array conventions (N4 = 11 scale: 246 cells per half)."""

_HALF = [("CA", 28, "cat", "cal"), ("CB", 73, "g2", "out"), ("CC", 31, "cct", "ccl"),
         ("CD", 75, "g1", "v1"), ("CF", 6, "cft", "cfl"), ("CJ1", 4, "j1t", "j1l"),
         ("CJ2", 8, "j2t", "j2l"), ("CJ3", 10, "j3t", "j3l"), ("CJ4", 11, "j4t", "j4l")]


def table(half):
    """(groups, mirror) from [(stem, count, top stem, bottom stem)]: groups <stem>P / <stem>N
    with nets <top stem>p / <top stem>n ..."""
    groups = []
    for side in "PN":
        for stem, count, top, bot in half:
            groups.append({"name": stem + side, "count": count,
                           "top": top + side.lower(), "bot": bot + side.lower()})
    mirror = [(stem + "P", stem + "N") for stem, *_ in half]
    return groups, mirror


TEST_TABLE = table(_HALF)
ONE_ODD = table([("CX", 7, "xt", "xb"), ("CY", 6, "yt", "yb")])
ALL_EVEN = table([("CX", 8, "xt", "xb"), ("CY", 4, "yt", "yb"), ("CZ", 2, "zt", "zb")])
COUNT_ONE = table([("CX", 1, "xt", "xb"), ("CY", 6, "yt", "yb")])
SMALL = table([("CX", 5, "xt", "xb"), ("CY", 4, "yt", "yb"), ("CZ", 3, "zt", "zb")])
