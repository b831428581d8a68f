import re
import shutil
import subprocess
import sys
from pathlib import Path

WORK = Path("build/logic")
RING = "rtl/ring.sv"
MODEL = "model/secdl_model.sv"
CASES = ["tests/cases/model_nominal.txt", "tests/cases/model_spread.txt"]


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    # vvp reports some runtime faults on its output and still exits with 0
    if result.returncode != 0 or re.search(r"error|fatal", text, re.IGNORECASE):
        sys.stderr.write(text[-3000:])
        sys.exit(f"{' '.join(command)} failed, see {log}")
    return text


def figure(text, name, log):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        sys.exit(f"no single '{name} = N' line in {log}")
    return int(found[0])


shutil.rmtree(WORK, ignore_errors=True)
WORK.mkdir(parents=True)

# reset test
run(["iverilog", "-g2012", "-o", str(WORK / "reset.vvp"), "tests/logic/reset_tb.sv", RING],
    WORK / "reset_compile.log")
text = run(["vvp", "-n", str(WORK / "reset.vvp")], WORK / "reset.log")
reset_unknowns = figure(text, "reset_unknowns", WORK / "reset.log")
if figure(text, "checked_bits", WORK / "reset.log") == 0:
    sys.exit("the reset test checked no bit")

# self-checking bench, once for each parameter file
run(["iverilog", "-g2012", "-o", str(WORK / "model.vvp"), "tests/logic/model_tb.sv", MODEL, RING],
    WORK / "model_compile.log")
bench_failures = 0
for case in CASES:
    log = WORK / f"model_{Path(case).stem}.log"
    text = run(["vvp", "-n", str(WORK / "model.vvp"), f"+secdl_params={case}"], log)
    if figure(text, "checks", log) == 0:
        sys.exit(f"{log}: no check ran")
    failed = [line for line in text.splitlines() if line.startswith("FAIL")]
    failures = figure(text, "bench_failures", log)
    if failures != len(failed):
        sys.exit(f"{log}: {failures} failures counted, {len(failed)} printed")
    for line in failed[:10]:
        print(f"{Path(case).name}: {line}", file=sys.stderr)
    bench_failures += failures

print(f"bench_failures = {bench_failures}")
print(f"reset_unknowns = {reset_unknowns}")
