# ----------------------------------------------------------------------------
# __main__.py  Entry point for python -m judro
# ----------------------------------------------------------------------------

import sys

from judro.cli import main

sys.exit(main())
