"""Test setup: the benches' Python modules are imported from benches/, and no bytecode of them is written into
the tree (every file that a test writes goes into its tmp_path; `make test` also keeps pytest's cache out)."""

import pathlib
import sys

sys.dont_write_bytecode = True

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
