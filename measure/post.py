import os
import sys
from pathlib import Path

from measure import MeasureError


def run(name, main):
    """Run a bench's post script on the run folder that signoff names, and exit 1 on any failure."""
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        main(Path(folder))
    except (MeasureError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
