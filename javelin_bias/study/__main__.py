"""Sizing study entry point"""

import sys

from javelin_bias.study.run import main

sys.exit(main())
