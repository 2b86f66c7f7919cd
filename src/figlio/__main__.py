# ============================================================================
# __main__.py   Entry point for python -m figlio
# ============================================================================

import sys

from figlio.cli import main

sys.exit(main())
