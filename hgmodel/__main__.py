import sys

from hgmodel.bench import main

sys.exit(main())
