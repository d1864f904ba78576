import sys

from hgmeas.cli import main

sys.exit(main())
