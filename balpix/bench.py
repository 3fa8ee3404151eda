# Sign-off environment and ngspice runs

import fcntl
import hashlib
import json
import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from balpix.errors import MeasurementError

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
TYPICAL = {"process": "tt", "vdd": 3.3, "vddd": 1.2, "temp": 27}


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    vddd: float
    temp: float
    seed: str


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set, so this is not a sign-off run")
    return value


def corner_from_environment():
    """The corner, header and cells that the sign-off tool hands a command bench."""
    corner = Corner(
        name=_environment("SIGNOFF_CORNER"),
        header=Path(_environment("SIGNOFF_HEADER")),
        netlist=Path(_environment("SIGNOFF_NETLIST")),
        folder=Path(_environment("SIGNOFF_DIR")),
        vdd=float(_environment("SIGNOFF_VDD")),
        vddd=float(_environment("SIGNOFF_VDDD")),
        temp=float(_environment("SIGNOFF_TEMP")),
        seed=os.environ.get("SIGNOFF_SEED", "none"),
    )
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise MeasurementError(f"missing sign-off file {path}")
    return corner


def typical_header(header_text):
    """The same header at typical: tt libraries, 27 C, 3.3 V and 1.2 V, same seed."""
    text = header_text
    replaced = 0
    for pattern, typical in [
        (r"(cornerMOS(?:lv|hv)\.lib\s+mos_)(ss|ff|sf|fs|tt)", r"\g<1>tt"),
        (r"(cornerRES\.lib\s+res_)(wcs|bcs|typ)", r"\g<1>typ"),
        (r"(cornerCAP\.lib\s+cap_)(wcs|bcs|typ)", r"\g<1>typ"),
        (r"(cornerHBT\.lib\s+hbt_)(wcs|bcs|typ)", r"\g<1>typ"),
        (r"(cornerDIO\.lib\s+dio_)(ss|ff|tt)", r"\g<1>tt"),
        (r"^\.temp\s+\S+", ".temp 27"),
        (r"^\.param vdd=\S+", ".param vdd=3.3"),
        (r"^\.param vddd=\S+", ".param vddd=1.2"),
    ]:
        text, count = re.subn(pattern, typical, text, flags=re.MULTILINE)
        if count == 0:
            raise MeasurementError(f"header has no line for {pattern}")
        replaced += count
    return text


def write_spiceinit(folder):
    """Kit device models and one thread for every ngspice run in folder."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise MeasurementError(f"missing kit model {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name, deck, limit=1800):
    """Run one deck in folder and return its log; any ngspice error raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"  ngspice {name}", flush=True)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=limit)
    log = result.stdout + result.stderr
    print(f"  ngspice {name} ended after {time.monotonic() - start:.1f} s", flush=True)
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines()
                if re.search(r"\berror\b|failed|timestep too small|singular matrix", line, re.I)]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or f"exit {result.returncode}"
        raise MeasurementError(f"ngspice {name} failed: {detail}")
    return log


def cached(key_parts, compute):
    """compute() once for the same key_parts (texts), kept as JSON under build/cache.

    A trim search at typical serves every corner of its sample, and a
    nominal target every sample. Runs of other corners and samples wait on
    a lock for a result that another run is computing. The key holds the
    package's sources, so a changed bench computes afresh.
    """
    folder = Path.cwd() / "build/cache"
    folder.mkdir(parents=True, exist_ok=True)
    digest = hashlib.sha256()
    sources = [path.read_text() for path in sorted(Path(__file__).parent.glob("*.py"))]
    for part in [*key_parts, *sources]:
        digest.update(part.encode())
        digest.update(b"\0")
    path = folder / f"{digest.hexdigest()}.json"
    with open(folder / f"{digest.hexdigest()}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.is_file():
            return json.loads(path.read_text())
        value = compute()
        temporary = path.with_suffix(".part")
        temporary.write_text(json.dumps(value))
        os.replace(temporary, path)
    return value


def model_lines(header_text):
    """The header without its comment lines, which name the corner and sample."""
    return "\n".join(line for line in header_text.splitlines() if not line.startswith("*"))


def without_seed(header_text):
    """The header's model and option lines without the mismatch seed, for a header
    without mismatch."""
    if "_mismatch" in header_text:
        raise MeasurementError("a header with mismatch keeps its seed")
    return re.sub(r"\bseed=\d+", "", model_lines(header_text))
