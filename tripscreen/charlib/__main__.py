"""python -m tripscreen.charlib: characterization of our Liberty."""

import sys

from .liberty import main

if __name__ == "__main__":
    sys.exit(main())
