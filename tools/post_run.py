# ------------------------------------------------------------------------
# post_run.py    run-folder entry point of the bench scripts
# ------------------------------------------------------------------------
import os
import sys


def main(name, measure, error_type, argv=None):
    """Print measure(folder)'s (figure, text) pairs as 'figure = text'. The folder is the
    first argument or $SIGNOFF_DIR. Returns 2 without a folder, 1 when measure raises."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: no run folder (argument or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    return report(name, lambda: measure(folder), error_type)


def report(name, produce, error_type):
    """Print produce()'s (figure, text) pairs as 'figure = text'. Returns 1 when it raises."""
    try:
        figures = produce()
    except error_type as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, text in figures:
        print(f"{figure} = {text}")
    return 0
