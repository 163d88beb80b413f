import sys
import klayout.db as db
w = 1 / 0
