"""The controller's cold start in Icarus against the model, for the loop bench."""
import json
import sys
from pathlib import Path

TB = Path(__file__).resolve().parent
if str(TB) not in sys.path:
    sys.path.insert(0, str(TB))

import run  # noqa: E402

PERIODS = 100_000
SETTLE_PERIODS = 4000


def run_coldstart(params_path, workdir, seed=1):
    """Reset, then run until ready (or cal_fail, or 50 000 control cycles), then 2000 cycles more if ready."""
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise run.BenchError(f"no parameter file {params_path}")
    folder = Path(workdir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "coldstart.json"
    result.unlink(missing_ok=True)
    env = {"COLDSTART_PARAMS": str(params_path), "COLDSTART_RESULT": str(result),
           "COLDSTART_PERIODS": str(PERIODS), "COLDSTART_SETTLE": str(SETTLE_PERIODS)}
    outcome = run.run_bench(folder, module="test_coldstart", extra_env=env, seed=seed)
    if not outcome.get("coldstart") or not result.exists():
        raise run.BenchError(f"the cold start did not run ({folder / 'test_coldstart.log'})")
    return json.loads(result.read_text())
