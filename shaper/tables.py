import numpy as np


def text_lines(path, error):
    """The non-blank lines of a text file."""
    try:
        with open(path) as handle:
            return [line for line in handle.read().splitlines() if line.strip()]
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from None


def numeric_rows(path, lines, count, error, first_line=1):
    """At least two rows of count finite numbers; line numbers in messages start at first_line."""
    rows = []
    for number, line in enumerate(lines, start=first_line):
        fields = line.split()
        if len(fields) != count:
            raise error(f"{path}:{number}: {len(fields)} columns, expected {count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise error(f"{path}:{number}: unparsable line '{line.strip()}'") from None
    if len(rows) < 2:
        raise error(f"{path}: fewer than two rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad = int(np.argmax(~np.all(np.isfinite(data), axis=1))) + first_line
        raise error(f"{path}:{bad}: value is not finite")
    return data


def headed_rows(path, header, error):
    """The rows of a wrdata file written with wr_singlescale and wr_vecnames, under exactly this header."""
    lines = text_lines(path, error)
    if not lines:
        raise error(f"{path} is empty")
    if lines[0].split() != header:
        raise error(f"{path}: header is not '{' '.join(header)}' (wrdata needs wr_singlescale and wr_vecnames)")
    return numeric_rows(path, lines[1:], len(header), error, first_line=2)


def check_frequencies(path, frequency, error):
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise error(f"{path}: frequencies are not positive and increasing")


def complex_columns(data, count):
    """The count complex vectors of a wrdata AC table, each a real and an imaginary column after the frequency."""
    return [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]
