import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

# UNIT TESTS BESIDE SIGN-OFF
# make test runs the unit tests beside sign-off, whose runs fill the machine's slot pool; the tests'
# own short runs take slots of a private pool that counts no outside simulation.
os.environ["WAKTO_SLOTS"] = tempfile.mkdtemp(prefix="wakto-test-slots-")
atexit.register(shutil.rmtree, os.environ["WAKTO_SLOTS"], True)
os.environ["WAKTO_UNMANAGED"] = ""
