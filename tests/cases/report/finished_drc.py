# Stands in for the kit's DRC runner: it finishes, writes a marker database
# with two markers and exits 1 for the violations, as the runner does. With no
# --topcell it stops as the runner does on a GDS with several top cells.
import shutil
import sys
from pathlib import Path

if not any(arg.startswith("--topcell=") for arg in sys.argv):
    print("ERROR | Layout has multiple topcells. Please specify one using --topcell.")
    sys.exit(1)
run_dir = next(arg.split("=", 1)[1] for arg in sys.argv if arg.startswith("--run_dir="))
cases = Path(__file__).resolve().parent
shutil.copy(cases / "two_markers.lyrdb.xml", Path(run_dir) / "stub_full.lyrdb")
print("ERROR | --- KLayout DRC Check Failed: Violations were detected in the layout. ---")
sys.exit(1)
