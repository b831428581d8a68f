import json
import math
import sys
from pathlib import Path

logs = Path(sys.argv[1]) / "logs/sky130hd/ring/base"
names = {
    "route_violations": ("5_2_route.json", "detailedroute__route__drc_errors"),
    "antenna_nets": ("5_2_route.json", "detailedroute__antenna__violating__nets"),
    "setup_slack_ns": ("6_report.json", "finish__timing__setup__ws"),
    "hold_slack_ns": ("6_report.json", "finish__timing__hold__ws"),
}

failed = False
for name, (file, key) in names.items():
    try:
        value = float(json.loads((logs / file).read_text())[key])
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"cannot read {key} from {file}: {error}", file=sys.stderr)
        failed = True
        continue
    if not math.isfinite(value):
        print(f"{key} in {file} is {value}", file=sys.stderr)
        failed = True
        continue
    print(f"{name} = {value:g}")

sys.exit(1 if failed else 0)
