"""`python -m unleak ...`: see unleak/cli.py."""
import sys

from .cli import main

sys.exit(main())
