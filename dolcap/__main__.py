import sys

from dolcap.cli import main

sys.exit(main())
