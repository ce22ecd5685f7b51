"""Copy the PNG plots of the last bench runs at the typical corner into doc/plots."""

import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLOTS = {"tank": "tuning.png", "loop": "lock.png", "model": "phase_noise.png"}


def main():
    target = ROOT / "doc" / "plots"
    target.mkdir(parents=True, exist_ok=True)
    missing = []
    for bench, name in PLOTS.items():
        found = sorted((ROOT / "build" / "signoff").glob(f"wakto*/spec/{bench}/tt*/{name}"))
        if not found:
            missing.append(f"{bench}/{name}")
            continue
        shutil.copy(found[-1], target / f"{Path(name).stem}_tt.png")
        print(f"copied {found[-1].relative_to(ROOT)}")
    if missing:
        print(f"no plot from a run of: {', '.join(missing)} (run make {' '.join(m.split('/')[0] for m in missing)} first)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
