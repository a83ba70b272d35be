import sys

from obwire.cli import main

sys.exit(main())
