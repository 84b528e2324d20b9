import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow  # noqa: E402

if __name__ == "__main__":
    # setup and hold slack (worst of slow and fast), DRC, LVS and power; a figure not produced exits 1
    sys.exit(flow.main(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="flow_bench_")))
