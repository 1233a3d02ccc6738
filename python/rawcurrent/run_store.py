# ============================================================================
# run_store.py: simulation runs shared between benches
# ============================================================================
# Several benches at one corner simulate exactly the same deck: the start-up
# calibration run, the trim prediction's block runs, the ripple benches' quiet
# run and the model's block runs. A finished run is kept under the hash of all
# that it reads, so the next bench that asks for it copies the same record and
# log into its own folder instead of simulating it again. The hash covers the
# deck, every file it includes outside the kit (the corner header and cells
# that signoff writes, the project's decks and netlists), the logic image of
# the co-simulation, the folder's .spiceinit and the ngspice binary.

import fcntl
import hashlib
import os
import re
import shutil
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[2]
STORE = ROOT / "build" / "runs"

INCLUDE   = re.compile(r"^\s*\.(?:include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.IGNORECASE)
SIM_ARGS  = re.compile(r"sim_args\s*=\s*\[\s*\"([^\"]+)\"", re.IGNORECASE)
ROOT_NAME = re.compile(r"\$root", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Run key
# ----------------------------------------------------------------------------

def statements(text):
    """Lines that ngspice reads: no blank lines, no whole-line comments, no trailing blanks."""
    return [line.rstrip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def kit_path(path):
    kit = os.environ.get("PDK_ROOT")
    return bool(kit) and Path(path).resolve().is_relative_to(Path(kit).resolve())


def file_digest(path, seen):
    """Digest of a file that a deck reads: the path alone for the kit's files, else its statements."""
    path = Path(path).resolve()
    if kit_path(path):
        return f"kit {path}"
    if path in seen:
        return f"again {path.name}"
    seen.add(path)
    if not path.is_file():
        return f"missing {path}"
    if path.suffix in (".sp", ".spice", ".cir", ".lib", ".inc"):
        return text_digest(path.read_text(errors="replace"), path.parent, seen)
    return hashlib.sha256(path.read_bytes()).hexdigest()


def text_digest(text, base, seen, folder=None):
    """Digest of deck text with every include and logic image replaced by the digest of its file."""
    digest = hashlib.sha256()
    for line in statements(text):
        include = INCLUDE.match(line)
        if include:
            name = include.group(1).strip("\"'")
            line = f".include {file_digest(Path(base) / name, seen)}{include.group(2)}"
        for image in SIM_ARGS.findall(line):
            line = line.replace(image, file_digest(ROOT_NAME.sub(str(ROOT), image), seen))
        if folder is not None:
            line = line.replace(str(folder), "<run>")
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()


def simulator_identity():
    binary = shutil.which("ngspice")
    if not binary:
        return "no ngspice"
    status = os.stat(binary)
    return f"{os.path.realpath(binary)} {status.st_size} {status.st_mtime_ns}"


def run_key(deck):
    """Key of a deck already written in its run folder."""
    deck = Path(deck).resolve()
    folder = deck.parent
    digest = hashlib.sha256(f"{simulator_identity()}\n{deck.name}\n".encode())
    init = folder / ".spiceinit"
    if init.is_file():
        digest.update("\n".join(statements(init.read_text())).encode())
    digest.update(text_digest(deck.read_text(), folder, set(), folder).encode())
    return digest.hexdigest()


# ----------------------------------------------------------------------------
# Shared runs
# ----------------------------------------------------------------------------

def snapshot(folder):
    return {path.name: path.stat().st_mtime_ns for path in folder.iterdir() if path.is_file()}


def place(source, target):
    """Copy source to target; a link would let a later run rewriting either file change the other."""
    target.unlink(missing_ok=True)
    shutil.copy2(source, target)


def shared_run(deck, simulate):
    """Log text of deck, from the store when the same run was kept, else from simulate(deck).

    simulate runs the deck in its folder and returns its checked log text, or
    raises; only a run that passed is kept. A bench asking for a run that
    another bench is simulating waits for it. Returns the log text and the
    folder the run was first made in, or None when it was simulated here.
    """
    deck = Path(deck).resolve()
    folder = deck.parent
    key = run_key(deck)
    STORE.mkdir(parents=True, exist_ok=True)
    entry = STORE / key
    with open(STORE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "origin").is_file():
            outputs = [path for path in entry.iterdir() if path.name != "origin"]
            for path in outputs:
                place(path, folder / path.name)
            origin = (entry / "origin").read_text().strip()
            return (folder / deck.with_suffix(".log").name).read_text(errors="replace"), origin

        before = snapshot(folder)
        text = simulate(deck)
        after = snapshot(folder)
        # only the deck's own log and records, never a log that the bench itself is writing
        written = [name for name, stamp in after.items()
                   if before.get(name) != stamp and name != deck.name and name.startswith(f"{deck.stem}.")]

        partial = STORE / f".{key}.{os.getpid()}"
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        shutil.rmtree(entry, ignore_errors=True)
        for name in written:
            place(folder / name, partial / name)
        (partial / "origin").write_text(f"{folder}\n")
        os.replace(partial, entry)
        return text, None
