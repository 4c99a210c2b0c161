# ============================================================================
# cosim.py : d_cosim image paths and bounded ngspice runs
# ============================================================================
import re
import subprocess
from pathlib import Path

from meas.common import MeasError

SIM_ARGS = re.compile(r"sim_args\s*=\s*\[([^\]]*)\]", re.I)
QUOTED   = re.compile(r'"([^"]*)"')
INCLUDE  = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.I | re.M)
IMAGE    = ".vvp"


def image_paths(text):
    """Compiled Icarus images named in the sim_args of a deck's d_cosim models."""
    return [path for match in SIM_ARGS.finditer(text) for path in QUOTED.findall(match.group(1))
            if path.lower().endswith(IMAGE)]


# ----------------------------------------------------------------------------
# lower-case links
# ----------------------------------------------------------------------------

def link_images(text, folder, root):
    """The text with each image in sim_args reached through a lower-case link in folder.

    ngspice lowers the case of every path in sim_args, so an image under a folder whose name
    holds an upper-case letter is linked into the run folder under a lower-case name."""
    folder = Path(folder)

    def relink(match):
        arguments = match.group(0)
        for path in QUOTED.findall(match.group(1)):
            if not path.lower().endswith(IMAGE):
                continue
            image = Path(path.replace("$ROOT", str(root)))
            if not image.is_file():
                raise MeasError(f"the d_cosim image {image} is missing; build it with sim/build_seq.sh")
            link = folder / image.name.lower()
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to(image.absolute())
            arguments = arguments.replace(f'"{path}"', f'"./{link.name}"')
        return arguments

    return SIM_ARGS.sub(relink, text)


# ----------------------------------------------------------------------------
# checks before a run
# ----------------------------------------------------------------------------

def deck_files(deck):
    """The deck and every file that it includes, at any depth."""
    found, pending = [], [Path(deck)]
    while pending:
        path = pending.pop()
        if path in found:
            continue
        if not path.is_file():
            raise MeasError(f"{path} is missing (included by the deck {Path(deck).name})")
        found.append(path)
        for name in INCLUDE.findall(path.read_text(errors="replace")):
            child = Path(name)
            pending.append(child if child.is_absolute() else path.parent / child)
    return found


def check_images(deck):
    """Raise unless every image in the deck's sim_args opens as ngspice hands it to Icarus.

    Icarus cannot report a path that it fails to open back to ngspice, which then waits for the
    co-simulator for ever."""
    deck = Path(deck)
    for path in deck_files(deck):
        for named in image_paths(path.read_text(errors="replace")):
            handed = Path(named.lower())
            target = handed if handed.is_absolute() else deck.parent / handed
            try:
                target.open("rb").close()
            except OSError as error:
                raise MeasError(f"{path.name}: ngspice hands Icarus the d_cosim image '{handed}' "
                                f"in lower case, and it cannot be opened ({error.strerror}); reach "
                                f"the image through a link with a lower-case name") from None


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

def run_ngspice(folder, deck, timeout, log="ngspice.log"):
    """Exit status of ngspice on a deck in its run folder, checked first and bounded in time."""
    folder = Path(folder)
    check_images(folder / deck)
    log = folder / log
    try:
        with log.open("w") as handle:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise MeasError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise MeasError(f"ngspice did not finish {deck} within {timeout:.0f} s in {folder}, "
                        f"see {log}") from None
    return done.returncode
