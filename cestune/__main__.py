import sys

from cestune.cli import main

sys.exit(main())
