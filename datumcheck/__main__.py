import sys

from datumcheck.cli import main

sys.exit(main())
