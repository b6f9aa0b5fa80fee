"""Runs checks/*.py, or another KLayout script, on many GDS files in one KLayout process, as -r would, and stores status and output of each."""
import contextlib
import io
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = globals()["runs"]
OUT = globals()["out"]

# Each line: run name, check name (or a script path from the root, ending in .py), GDS path, then key=value options
with open(RUNS) as handle:
    lines = [line.split() for line in handle if line.strip()]
os.makedirs(OUT, exist_ok=True)

for name, check, path, *options in lines:
    script = os.path.join(ROOT, check) if check.endswith(".py") else os.path.join(ROOT, "checks", f"{check}.py")
    scope = {"__name__": "__main__", "__file__": script, "gds": path}
    scope.update(option.split("=", 1) for option in options)
    text = io.StringIO()
    status = 0
    with contextlib.redirect_stdout(text), contextlib.redirect_stderr(text):
        try:
            with open(script) as handle:
                exec(compile(handle.read(), script, "exec"), scope)
        except SystemExit as stop:
            status = stop.code if isinstance(stop.code, int) else 1
    with open(os.path.join(OUT, f"{name}.txt"), "w") as handle:
        handle.write(f"{status}\n{text.getvalue()}")
print(f"check_runs: {len(lines)} runs", file=sys.stderr)
