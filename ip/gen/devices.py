"""Kit device lines for the netlist scripts, with single-finger junction areas."""


def fmt(x):
    return ('%.3f' % x).rstrip('0').rstrip('.')


def mos(name, d, g, s, b, kind, w, l):
    a = 0.29 * w
    p = 2 * (w + 0.29)
    return 'X%s %s %s %s %s sky130_fd_pr__%sfet_01v8 w=%s l=%s ad=%s as=%s pd=%s ps=%s' % (
        name, d, g, s, b, kind, fmt(w), fmt(l), fmt(a), fmt(a), fmt(p), fmt(p))
