import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "rom"))

import gen_qualification  # noqa: E402

# The qualification pattern comes from its writer, not from rom/code.hex, because make core
# puts a product's code file there and every test must still pass.
QUALIFICATION_WORDS = gen_qualification.qualification_words()

