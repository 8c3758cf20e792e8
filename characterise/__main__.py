import sys

from characterise.run import main

sys.exit(main())
