# KLayout script for tests/cli/test_klayout_parallel.sh: prints the temporary
# folder and the KLAYOUT_PATH that a KLayout run sees, and whether the kit's
# PCell library SG13_dev was loaded at start-up.
import os
import tempfile

import pya

print("tmpdir " + tempfile.gettempdir())
print("klayout_path " + os.environ.get("KLAYOUT_PATH", ""))
print("sg13_dev " + ("loaded" if pya.Library.library_by_name("SG13_dev", "sg13g2") else "missing"))
