"""The routed controller's layout, from the image that the flow's final report drew, into
doc/plots/controller_layout.png at a size for the docs."""

import sys
from pathlib import Path

from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
DRAWN = ROOT / "build" / "flow" / "reports" / "ihp-sg13g2" / "controller" / "base" / "final_routing.webp.png"
TARGET = ROOT / "doc" / "plots" / "controller_layout.png"
SIZE = 640


def main():
    if not DRAWN.is_file():
        print(f"no layout image at {DRAWN.relative_to(ROOT)}: run flow/run.sh first", file=sys.stderr)
        return 1
    image = Image.open(DRAWN).convert("RGB").resize((SIZE, SIZE), Image.LANCZOS)
    image.quantize(colors=64).save(TARGET, optimize=True)
    print(f"wrote {TARGET.relative_to(ROOT)} ({TARGET.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
