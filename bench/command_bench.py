import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


# ENVIRONMENT
def spiceinit():
    """The start-up file that signoff hands its commands."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if folder and Path(folder, ".spiceinit").is_file():
        return Path(folder, ".spiceinit")
    raise MeasureError("SPICE_USERINIT_DIR holds no .spiceinit")


def command_environment():
    """The run's header, netlist and folder that signoff hands a command, with the start-up file
    copied into the folder, where each deck runs."""
    try:
        paths = [Path(os.environ[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set")
    for path in paths:
        if not path.exists():
            raise MeasureError(f"{path} does not exist")
    start_file = spiceinit()
    if start_file.resolve() != (paths[2] / ".spiceinit").resolve():
        shutil.copyfile(start_file, paths[2] / ".spiceinit")
    return paths


# NGSPICE
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"unable to open|too (few|many) parameters for subcircuit|is not a valid .* line|^undefined parameter")


def run_ngspice(folder, deck_name, text):
    deck = folder / deck_name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT, env=environment)
    output = log.read_text()
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode} on {deck_name}, see {log}")
    problem = ERROR.search(output)
    if problem:
        line = output[output.rfind("\n", 0, problem.start()) + 1:].split("\n")[0].strip()
        raise MeasureError(f"ngspice reported '{line[:160]}' on {deck_name}, see {log}")
    if "Transient op finished" in output:
        raise MeasureError(f"the operating point of {deck_name} converged only through a transient")
    return output


# FIGURES
def report(tool, results, digits=6):
    """The figures on stdout and the CPU time of the command's simulations on stderr."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{tool}: {used.ru_utime + used.ru_stime:.1f} CPU s", file=sys.stderr)
    for name, value in results.items():
        print(f"{name} = {value:.{digits}g}")
