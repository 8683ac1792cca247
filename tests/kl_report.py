import json
import sys


def finish(main, out):
    """Run a KLayout test script's main, write its report (or the error) as JSON to out and exit
    1 on an error."""
    try:
        report, code = main(), 0
    except Exception as e:
        report, code = {"error": f"{type(e).__name__}: {e}"}, 1
    with open(out, "w") as fh:
        json.dump(report, fh, indent=1, default=str)
    sys.exit(code)
