# ----------------------------------------------------------------------------
# runs.py  figures of a signoff run, for the datasheet scripts
# ----------------------------------------------------------------------------
# A run folder holds spec/BENCH/WHERE/ for every corner or mismatch sample
# of a bench, with the run's log, whose lines "name = number" are the figures
# the bench printed.

import re


class RunError(Exception):
    pass


def read_printed(run, bench, where, name, log="run.log"):
    """Last value that one bench printed under a name at one corner or sample of a run."""
    path = run / "spec" / bench / where / log
    if not path.is_file():
        raise RunError(f"{path} is missing")
    # ngspice prints a vector of another plot with the plot's name: tran4.gain_err_db
    found = re.findall(rf"^(?:\w+\.)?{re.escape(name)}\s*=\s*(\S+)", path.read_text(), re.MULTILINE)
    if not found:
        raise RunError(f"{path} prints no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise RunError(f"{path} prints {name} = {found[-1]}, not a number")


def samples(run, bench):
    """Folders of a bench's mismatch samples, in sample order."""
    folders = list((run / "spec" / bench).glob("*_sample_*"))
    if not folders:
        raise RunError(f"{run / 'spec' / bench} holds no sample run")
    return sorted((folder.name for folder in folders), key=lambda name: int(name.rsplit("_", 1)[1]))
