# ----------------------------------------------------------------------------
# tool_figures.py : runs a measurement script and reads its figures
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

TOOLS = Path(__file__).resolve().parents[1] / "tools"


def run_tool(script, *args):
    """Exit status, the 'name = value' figures and the whole output of tools/script."""
    result = subprocess.run([sys.executable, str(TOOLS / script), *map(str, args)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures, result.stdout
