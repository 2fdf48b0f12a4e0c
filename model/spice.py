"""Runs the project's block decks on the corner and netlists that signoff hands a command bench."""

import os
import pathlib
import subprocess

from .column import ModelError
from .files import figures

ROOT = pathlib.Path(__file__).resolve().parent.parent


class Corner:
    """Header, netlist and folder of one command run, from signoff's environment."""

    def __init__(self, environ=os.environ):
        try:
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
            self.name = environ["SIGNOFF_CORNER"]
            self.temp_c = float(environ["SIGNOFF_TEMP"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            # A row with no range of its own runs the bench once, with no fast parameter set.
            fast = environ.get("SIGNOFF_FAST")
            self.fast = None if fast is None else float(fast) > 0.5
        except KeyError as error:
            raise ModelError(f"{error.args[0]} is not set; run this under signoff") from None
        except ValueError as error:
            raise ModelError(f"bad corner setting: {error}") from None
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise ModelError(f"no file {path}")

    def run(self, deck, label, fast=None, params=None, needed=()):
        """One ngspice run of benches/DECK at this corner, in the given range. Returns its figures."""
        source = ROOT / "benches" / deck
        body = source.read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT)).rstrip()
        if not body.lower().endswith(".end"):
            raise ModelError(f"{source} does not end with .end")
        settings = dict(params or {})
        if fast is not None:
            settings["fast"] = 1 if fast else 0

        # The last definition of a parameter wins, so the settings follow the deck's own defaults.
        lines = [f"{label} at {self.name}", f".include {self.header}", f".include {self.netlist}", body[:-4]]
        lines += [f".param {name}={value}" for name, value in settings.items()]
        lines += [".end"]
        path = self.folder / f"{label}.sp"
        path.write_text("\n".join(lines))
        log = self.folder / f"{label}.log"
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT, env=dict(os.environ, ROOT=str(ROOT)))
        text = log.read_text()
        if result.returncode != 0:
            raise ModelError(f"ngspice exited {result.returncode} on {label}; see {log}")
        for line in text.splitlines():
            if line.startswith("Error") or "fatal error" in line:
                raise ModelError(f"{label}: {line.strip()}; see {log}")
        try:
            return figures(text, needed)
        except ModelError as error:
            raise ModelError(f"{label}: {error}; see {log}") from None
