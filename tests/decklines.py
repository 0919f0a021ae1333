"""Lines cut from a project bench, for tests that run them over a stand-in circuit."""


def bench_lines(bench, first, last, through=False):
    """Lines of bench from the one starting with first up to the next one starting with last.

    That last line is left out, or kept with through, where it may be the first line itself.
    """
    lines = bench.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(first))
    if through:
        stop = next(k for k, line in enumerate(lines) if k >= start and line.startswith(last)) + 1
    else:
        stop = next(k for k, line in enumerate(lines) if k > start and line.startswith(last))
    return "\n".join(lines[start:stop])
