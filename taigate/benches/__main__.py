# ==============================================================================
# __main__.py
# Entry point: python3 -m taigate.benches NAME
# ==============================================================================

import sys

from taigate.errors import MeasurementError
from taigate.benches.fixture import SimulationError


def main():
    benches = ("rf", "tran", "iip3", "stress", "model", "production", "power")
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        print(f"usage: python3 -m taigate.benches {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    name = sys.argv[1]
    module = __import__(f"taigate.benches.{name}", fromlist=["main"])
    try:
        module.main()
    except (SimulationError, MeasurementError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
