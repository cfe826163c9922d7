import re
import subprocess

FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")


def run_ngspice(deck, cwd):
    """(the finished process, {name: value} of every 'name = number' line it printed)."""
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=cwd, capture_output=True, text=True,
                          timeout=120)
    figures = {}
    for line in proc.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return proc, figures
