import sys
import klayout.db as db
ly = db.Layout()
ly.dbu = 0.001
ly.write(sys.argv[1])
