import sys
from pathlib import Path

# sign-off starts the script from the project's root, which is not on the import path of a script
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import twotone  # noqa: E402

sys.exit(twotone.main())
