# Command line of the characteriser

import sys

from clatchet.characterise.run import main

sys.exit(main())
