import os
import subprocess

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


class DeckError(RuntimeError):
    pass


def write(folder, name, title, body, control="", sparse=False, netlist=None):
    """A deck of the stage's cells as the sign-off run gives them, with the body and control appended."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as deck:
        deck.write(f"{title}\n")
        deck.write(f".include {os.environ['SIGNOFF_HEADER']}\n")
        deck.write(f".include {netlist or os.environ['SIGNOFF_NETLIST']}\n")
        deck.write(f".include {os.path.join(ROOT, 'spice', 'kirb.spice')}\n")
        if sparse:
            # ngspice has no noise analysis under KLU, which the header selects
            deck.write(".option sparse\n")
        deck.write(body)
        deck.write(control)
        deck.write(".end\n")
    return path


def run(folder, name, title, body, control="", sparse=False, netlist=None):
    """Write the deck, run ngspice in batch mode in folder, and return the log's path."""
    path = write(folder, name, title, body, control, sparse, netlist)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    with open(log) as handle:
        errors = [line for line in handle.read().splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise DeckError(f"{name}: ngspice failed ({errors[:1] or result.returncode}); see {log}")
    return log
