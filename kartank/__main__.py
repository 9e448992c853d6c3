import sys

from kartank.cli import main

sys.exit(main())
