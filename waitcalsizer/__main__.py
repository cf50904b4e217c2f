import sys

from waitcalsizer.cli import main

sys.exit(main())
