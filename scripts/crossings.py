"""Run each block's shortest bench at the crossings of the specification's ranges.

Writes a scratch configuration under build/crossings whose corners are the
crossings, runs `signoff sim` there, and prints one line a bench and corner.
"""
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "crossings"

# CROSSINGS
# process, temperature, input, passives
# ss at 125 C with wcs passives is the locked corner ss_hot, so it is not repeated here.
CROSSINGS = [
    ("ss_hot_bcs", "ss", 125, 2.5, "bcs"),
    ("ff_cold_bcs", "ff", -40, 3.6, "bcs"),
    ("ff_hot_low", "ff", 125, 2.5, "bcs"),
    ("ss_cold_bcs", "ss", -40, 2.5, "bcs"),
]

# bench and the grid point it runs at
BENCHES = [
    ("bias", []),
    ("buffer", []),
    ("open_loop", ["iload=1e-4", "iload=5e-2"]),
    ("dc", ["vdd=2.5", "vdd=3.6"]),
    ("startup", ["ramp=1e-6"]),
    ("startup_noload", ["ramp=1e-6"]),
    ("stability", ["vdd=2.5,iload=0,esr=0,cbyp=2.2e-6", "vdd=3.6,iload=1e-4,esr=0,cbyp=2.2e-6",
                   "vdd=2.5,iload=5e-2,esr=1,cbyp=2.2e-7"]),
    ("psrr", ["vdd=2.5,iload=5e-2"]),
    ("line_step", ["iload=5e-2"]),
    ("limit", ["vdd=3.6"]),
    ("short", ["vdd=2.0"]),
]


def corner_block(name, process, temp, vdd, passives):
    return (f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
            f'res = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\nparams = {{vref = 1.2}}\n')


def write_configuration():
    FOLDER.mkdir(parents=True, exist_ok=True)
    limits = (ROOT / "signoff" / "ldo.limits.toml").read_text()
    head, separator, rows = limits.partition("# STABILITY")
    if not separator:
        sys.exit("crossings: signoff/ldo.limits.toml has no '# STABILITY' section")
    head = re.sub(r"\[\[corner\]\].*", "", head, flags=re.S)
    corners = "\n".join(corner_block(*crossing) for crossing in CROSSINGS)
    (FOLDER / "crossings.limits.toml").write_text(head + corners + "\n" + separator + rows)
    configuration = (ROOT / "signoff" / "ldo.toml").read_text()
    configuration = configuration.replace('include = "signoff/ldo.limits.toml"',
                                          'include = "build/crossings/crossings.limits.toml"')
    (FOLDER / "crossings.toml").write_text(configuration)


def run(bench, corner, point):
    command = ["signoff", "sim", "build/crossings/crossings.toml", bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", f"build/crossings/{bench}.{corner}"]
    for setting in point.split(","):
        if setting:
            command += ["--at", setting]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith(bench + " ")]
    if result.returncode != 0 or not lines:
        output = (result.stdout + result.stderr).strip().splitlines() or ["no output"]
        return [f"{bench} {corner} {point}: failed to run (exit {result.returncode}): {output[-1]}"]
    return lines


def crossing_lines(name):
    return [line for bench, points in BENCHES for point in points or [""] for line in run(bench, name, point)]


def main():
    write_configuration()
    # One worker a crossing; each writes only its own run folders.
    with ThreadPoolExecutor(max_workers=len(CROSSINGS)) as pool:
        for lines in pool.map(crossing_lines, [name for name, *_ in CROSSINGS]):
            print("\n".join(lines), flush=True)


if __name__ == "__main__":
    main()
