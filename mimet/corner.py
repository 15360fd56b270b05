import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

PARAMETERS = ("res_scale", "cap_scale", "wire_scale", "vref_scale", "rcal_scale")


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    @classmethod
    def from_env(cls, bench):
        try:
            name = os.environ["SIGNOFF_CORNER"]
            vdd = float(os.environ["SIGNOFF_VDD"])
            temp = float(os.environ["SIGNOFF_TEMP"])
            params = {key: float(os.environ["SIGNOFF_" + key.upper()]) for key in PARAMETERS}
        except KeyError as missing:
            raise SystemExit(f"{bench}: {missing.args[0]} is not set; run under signoff")
        return cls(name, vdd, temp, params)


def signoff_files(bench):
    """Corner header, emitted cells and run folder that signoff gives a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and workdir):
        raise SystemExit(f"{bench}: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    return header, netlist, Path(workdir)


def work_folder(argv, bench):
    """The folder named on the command line, else signoff's run folder; None, with a message, when neither is given."""
    workdir = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not workdir:
        print(f"{bench}: give a work folder or run under signoff (SIGNOFF_DIR)", file=sys.stderr)
    return workdir
