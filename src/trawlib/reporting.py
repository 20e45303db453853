import subprocess
from pathlib import Path


def commit():
    """The short commit of the work tree, marked dirty when it has changes outside reports/."""
    try:
        head = subprocess.run(
            ["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True
        ).stdout.strip()
        changes = subprocess.run(
            # a report written earlier in the same run is not a change to what made the next
            ["git", "status", "--porcelain", "--", ".", ":(exclude)reports"], capture_output=True, text=True, check=True
        ).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git work tree)"
    return head + ("-dirty" if changes else "")


def provenance(command):
    return f"Made by `{command}` at commit {commit()}."


def write_report(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)


def new_figure(size):
    """A matplotlib figure on the Agg canvas, which needs no display."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    drawn = Figure(figsize=size)
    FigureCanvasAgg(drawn)
    return drawn


def save_figure(drawn, path):
    """A PNG written beside its target and renamed, so a failure leaves no partial file."""
    drawn.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    drawn.savefig(temporary, format="png", dpi=110)
    temporary.replace(path)
