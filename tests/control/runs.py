# DCO control bench runs

import importlib.util
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/avdyn.toml"
BENCHES = ("dcoctl", "dcoclk4", "dcomode")
CORNERS = ("tt", "ss")

FIGURE = re.compile(r"(\w+) = (\S+)")


class CheckError(Exception):
    pass


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Take the measure reader of the bench scripts
GATES = load("gates_figures", ROOT / "benches" / "gates.py")


def run_benches(config, work, report, benches):
    """Run each bench on its own, so that one failed post leaves the others to be judged."""
    folders, errors = {}, {}
    for bench in benches:
        out = work / bench
        command = ["signoff", "sim", config, bench, "-j", "2", "--out", str(out)]
        report(f"running {' '.join(command)}")
        started = time.monotonic()
        try:
            result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        except FileNotFoundError:
            raise CheckError("signoff is not on PATH") from None
        if result.returncode != 0:
            errors[bench] = (f"signoff sim {bench} exited with status {result.returncode}:\n"
                             f"{(result.stdout + result.stderr)[-1500:]}")
            report(f"signoff sim {bench} FAILED after {time.monotonic() - started:.1f} s")
        else:
            report(f"signoff sim {bench} done in {time.monotonic() - started:.1f} s")
        folders[bench] = out / "spec" / bench
    return folders, errors


def recorded_benches(runs, benches):
    return {bench: Path(runs) / "spec" / bench for bench in benches}, {}


def add_selection(parser):
    parser.add_argument("--benches", nargs="+", choices=BENCHES, default=list(BENCHES),
                        help="judge only these benches (default: all three)")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS),
                        help="judge only these corners (default: tt and ss)")


def post_name(recorded):
    # Recorded runs keep post.log as post.txt, because the repository ignores *.log files
    return "post.txt" if recorded else "post.log"


def read_figures(folder, recorded):
    path = folder / post_name(recorded)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise CheckError(f"the bench wrote no {path}") from None
    figures = {}
    for line in lines:
        match = FIGURE.fullmatch(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise CheckError(f"{path}: {match[1]} is '{match[2]}', not a number") from None
    if not figures:
        raise CheckError(f"{path} holds no figures:\n" + "\n".join(lines[-5:]))
    return figures


def figure(figures, name, folder):
    if name not in figures:
        raise CheckError(f"{folder} printed no {name}")
    return figures[name]


def read_measures(path):
    try:
        return GATES.read_measures(path)
    except GATES.FigureError as error:
        raise CheckError(str(error)) from None


def listed_rows(path):
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise CheckError(f"cannot read {path}") from None
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}
