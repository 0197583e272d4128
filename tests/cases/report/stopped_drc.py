# Stands in for the kit's DRC runner: it stops with exit 1 before any check,
# as the runner does on a bad argument, and writes no marker database.
import sys

print("ERROR | Layout has multiple topcells. Please specify one using --topcell.")
sys.exit(1)
