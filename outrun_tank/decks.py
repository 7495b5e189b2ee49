import os
import re
import signal
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"\.include\s+(\S+)", re.IGNORECASE)
WRITE = re.compile(r"^(write\s+)(\S+)", re.IGNORECASE)


@dataclass
class Setting:
    folder: Path
    header: Path
    netlist: Path
    supply: float
    seed: int


def setting_from_environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set, the bench runs under signoff")
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD={os.environ['SIGNOFF_VDD']!r} is not a voltage") from None
    seed = os.environ.get("SIGNOFF_SEED") or "0"
    if not seed.isdigit():
        raise MeasurementError(f"SIGNOFF_SEED={seed!r} is not a count")
    return Setting(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), supply, int(seed))


def write_template(setting, template, name, params=None, raw=None):
    """Writes TEMPLATE as NAME.sp with the corner's header and cells, and any PARAMS.

    RAW, a pair of record names, renames the record that the template writes, so that runs of
    one template can share the run folder side by side.
    """
    lines = Path(template).read_text().splitlines()
    body = []
    renamed = False
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        written = WRITE.match(line.strip())
        if match and not Path(match[1]).is_absolute():
            line = f".include {ROOT / match[1]}"
        elif raw and written and written[2] == raw[0]:
            line = f"{written[1]}{raw[1]}{line.strip()[written.end():]}"
            renamed = True
        body.append(line)
    if raw and not renamed:
        raise MeasurementError(f"{Path(template).name} writes no {raw[0]}")
    settings = [f".param {key}={value}" for key, value in (params or {}).items()]
    deck = setting.folder / f"{name}.sp"
    deck.write_text("\n".join([lines[0], f'.include "{setting.header}"', f'.include "{setting.netlist}"',
                               *settings, *body, ""]))
    return deck


class DeckRun:
    """One ngspice run of a written deck in the run folder, with its own CPU time."""

    def __init__(self, setting, template, name, params=None, raw=None):
        self.name = name
        self.log = setting.folder / f"{name}.log"
        deck = write_template(setting, template, name, params, raw)
        self.seconds = 0.0
        self.stopped = False
        with self.log.open("w") as output:
            self.process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=setting.folder, stdout=output,
                                            stderr=subprocess.STDOUT)

    def _reap(self):
        # wait4 gives this child's own usage, which stays right while other decks run beside it
        if self.process.returncode is None:
            _, status, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
            self.seconds = usage.ru_utime + usage.ru_stime
        return self.process.returncode

    def stop(self):
        """Ends a run whose result is no longer wanted, from the thread that would wait for it."""
        if self.process.returncode is None:
            self.stopped = True
            os.kill(self.process.pid, signal.SIGKILL)
            self._reap()
            print(f"{self.name} deck: stopped after {self.seconds:.1f} s of CPU", file=sys.stderr)

    def wait(self):
        """Waits for the run and returns its log, or raises if ngspice failed or the run was stopped."""
        returncode = self._reap()
        if self.stopped:
            raise MeasurementError(f"{self.name} deck was stopped")
        text = self.log.read_text(errors="replace")
        trouble = [line for line in text.splitlines()
                   if line.lstrip().lower().startswith(("error", "simulation interrupted", "doanalyses"))
                   or "timestep too small" in line.lower()]
        if returncode or trouble:
            shown = "; ".join(trouble[:3]) or f"exit status {returncode}"
            raise MeasurementError(f"{self.name} deck failed ({shown}), see {self.log}")
        print(f"{self.name} deck: {self.seconds:.1f} s of CPU", file=sys.stderr)
        return text


def run_template(setting, template, name, params=None, raw=None):
    """Writes TEMPLATE as NAME.sp with the corner's header and cells, and any PARAMS, and runs it in the run folder."""
    return DeckRun(setting, template, name, params, raw).wait()


class PatternRun:
    """A long pattern run, started at each setting that goes to its converged reading.

    A run whose setting the search leaves is stopped, and a setting that wins after its run was
    stopped is run again once the tuning ends.
    """

    def __init__(self, setting, template, name, record, label):
        self.setting = setting
        self.template = template
        self.name = name
        self.path = setting.folder / record
        self.label = label
        self.run = None
        self.place = None
        self.reruns = 0

    def start(self, band, vtune):
        if self.place == (band, vtune) and not self.run.stopped:
            return
        self.stop()
        self.path.unlink(missing_ok=True)
        self.run = DeckRun(self.setting, self.template, self.name, {"band": band, "vtune_v": f"{vtune:.3f}"})
        self.place = (band, vtune)

    def stop(self):
        if self.run is not None:
            self.run.stop()

    def finish(self, band, vtune):
        """Waits for the run of BAND and VTUNE, running it again if it was stopped."""
        if self.place != (band, vtune) or self.run.stopped:
            if self.run is not None:
                print(f"{self.label} run at band {band}, vtune {vtune:.3f} V was stopped when the search moved on; "
                      "running it again", file=sys.stderr)
                self.reruns += 1
            self.start(band, vtune)
        self.run.wait()
        if not self.path.exists():
            raise MeasurementError(f"{self.name} deck wrote no {self.path.name}")
        return self.path
