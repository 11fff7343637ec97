import sys

from apvet.harden.deck import main

sys.exit(main())
