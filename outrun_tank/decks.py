import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"\.include\s+(\S+)", re.IGNORECASE)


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


def run_template(setting, template, name, params=None):
    """Writes TEMPLATE as NAME.sp with the corner's header and cells, and any PARAMS, and runs it in the run folder."""
    lines = Path(template).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if match and not Path(match[1]).is_absolute():
            line = f".include {ROOT / match[1]}"
        body.append(line)
    settings = [f".param {key}={value}" for key, value in (params or {}).items()]
    deck = setting.folder / f"{name}.sp"
    deck.write_text("\n".join([lines[0], f'.include "{setting.header}"', f'.include "{setting.netlist}"',
                               *settings, *body, ""]))

    log = setting.folder / f"{name}.log"
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    trouble = [line for line in text.splitlines()
               if line.lstrip().lower().startswith(("error", "simulation interrupted", "doanalyses"))
               or "timestep too small" in line.lower()]
    if result.returncode or trouble:
        shown = "; ".join(trouble[:3]) or f"exit status {result.returncode}"
        raise MeasurementError(f"{name} deck failed ({shown}), see {log}")
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = finished.ru_utime + finished.ru_stime - started.ru_utime - started.ru_stime
    print(f"{name} deck: {seconds:.1f} s of CPU", file=sys.stderr)
    return text
