import sys

from reversebiascells.__main__ import main

from . import CELLS

sys.exit(main(CELLS, "python -m channel"))
