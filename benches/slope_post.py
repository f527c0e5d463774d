import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from analysis import slope  # noqa: E402

sys.exit(slope.main())
