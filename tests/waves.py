"""Breakpoint waveforms for the post-processing tests, written as ngspice's wrdata writes them."""


def at(points, moment):
    """The value of (s, value) breakpoints at a moment, linear between them and flat outside."""
    if moment <= points[0][0]:
        return points[0][1]
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= moment <= end:
            return low + (high - low) * (moment - start) / (end - start) if end > start else high
    return points[-1][1]


def wrdata(path, vectors, times):
    """Every vector on the given times, with a header of the vectors' names."""
    lines = [" ".join(["time"] + list(vectors))]
    lines += [" ".join(f"{value:.12e}" for value in [moment] + [at(points, moment) for points in vectors.values()])
              for moment in times]
    path.write_text("\n".join(lines) + "\n")
    return path
