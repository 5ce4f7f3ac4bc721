"""Trim bench: the tester procedure on the real-number model picks the code. Neither is built yet."""

import sys

print("trim.py: the real-number model and the tester procedure are not built yet, so no code is picked",
      file=sys.stderr)
sys.exit(1)
